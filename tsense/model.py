"""The tsense model at one corner, from block benches: bias currents, ring power law, ratio, counting, trim.

Inside signoff (command bench "model"): python3 -m tsense.model
While designing: python3 -m tsense.model --corner typical --folder build/model/typical
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, reading
from .spice import CORNERS, Simulator
from .waveform import MeasurementError

KELVIN = 273.15
GRID = (-20.0, 25.0, 60.0, 100.0)
AGREEMENT = (-20.0, 25.0, 100.0)
SPAN = np.arange(-20.0, 100.5, 1.0)
SUPPLY_RANGE = (1.08, 1.32)
TRIM_POINTS = (0.0, 80.0)
CONVERSION_S = 250e-6
WINDOW = 12500
LONG_US = 5.5
SHORT_US = 0.8
TRIM = Path(__file__).with_name("typical_trim.json")


class Curve:
    """The polynomial in T through characterised points, of degree one less than their number."""

    def __init__(self, temps, values):
        temps = np.asarray(temps, dtype=float)
        values = np.asarray(values, dtype=float)
        if temps.shape != values.shape or len(temps) < 2 or len(set(temps)) != len(temps):
            raise MeasurementError("a curve needs two or more points at distinct temperatures")
        if not np.all(np.isfinite(values)):
            raise MeasurementError("a curve point is not finite")
        self.coefficients = np.polyfit(temps, values, len(temps) - 1)

    def __call__(self, temp):
        return np.polyval(self.coefficients, temp)


@dataclass
class Bias:
    """I_P = T_K * exp(p(T)) * (1 + s_P * (VDD - V0)) and I_F = exp(q(T)) * (1 + s_F * (VDD - V0)).

    Delta-VBE over R1 is proportional to absolute temperature over a resistor, so p(T) holds only the
    resistor's drift and the loop's errors, which a low-order curve follows closely.
    """

    ptat: Curve
    flat: Curve
    vdd: float
    supply_ptat: float = 0.0
    supply_flat: float = 0.0

    @classmethod
    def fit(cls, temps, i_ptat, i_flat, vdd):
        temps = np.asarray(temps, dtype=float)
        return cls(Curve(temps, np.log(np.asarray(i_ptat) / (temps + KELVIN))), Curve(temps, np.log(i_flat)), vdd)

    def currents(self, temp, vdd=None):
        shift = 0.0 if vdd is None else vdd - self.vdd
        i_ptat = (temp + KELVIN) * np.exp(self.ptat(temp)) * (1 + self.supply_ptat * shift)
        i_flat = np.exp(self.flat(temp)) * (1 + self.supply_flat * shift)
        return i_ptat, i_flat


@dataclass
class Ring:
    """f(I, T, VDD) = f_ref(T) * (I / I_ref(T))**k(T) * (1 + r * (VDD - V0)), one ring with its buffer."""

    log_frequency: Curve
    log_current: Curve
    exponent: Curve
    vdd: float
    supply: float = 0.0

    @classmethod
    def fit(cls, temps, points, vdd):
        """points: ((I_a, f_a, ...), (I_b, f_b, ...)) at each temperature, two currents of one ring."""
        exponents, log_f, log_i = [], [], []
        for (current_a, frequency_a, *_), (current_b, frequency_b, *_) in points:
            if min(current_a, current_b, frequency_a, frequency_b) <= 0 or current_a == current_b:
                raise MeasurementError("a ring point needs two distinct positive currents and frequencies")
            exponents.append(np.log(frequency_b / frequency_a) / np.log(current_b / current_a))
            log_f.append(np.log(frequency_a))
            log_i.append(np.log(current_a))
        return cls(Curve(temps, log_f), Curve(temps, log_i), Curve(temps, exponents), vdd)

    def frequency(self, current, temp, vdd=None):
        shift = 0.0 if vdd is None else vdd - self.vdd
        power = self.exponent(temp) * (np.log(current) - self.log_current(temp))
        return np.exp(self.log_frequency(temp) + power) * (1 + self.supply * shift)


@dataclass
class Sensor:
    """X = f_P(I_P) / f_F(I_F), each ring with its own fit, counted over a window of flat cycles."""

    bias: Bias
    ring_ptat: Ring
    ring_flat: Ring

    def frequencies(self, temp, vdd=None):
        i_ptat, i_flat = self.bias.currents(temp, vdd)
        return self.ring_ptat.frequency(i_ptat, temp, vdd), self.ring_flat.frequency(i_flat, temp, vdd)

    def ratio(self, temp, vdd=None):
        f_ptat, f_flat = self.frequencies(temp, vdd)
        return f_ptat / f_flat

    def slope(self, temp, vdd=None, step=0.5):
        """d(ln X)/dT in 1/K."""
        return (np.log(self.ratio(temp + step, vdd)) - np.log(self.ratio(temp - step, vdd))) / (2 * step)

    def lsb(self, temp, vdd=None, conversion=CONVERSION_S):
        """Temperature step of one PTAT count in a conversion of the given length."""
        f_ptat, _ = self.frequencies(temp, vdd)
        return 1.0 / (f_ptat * conversion * self.slope(temp, vdd))

    def code(self, temp, vdd=None, window=WINDOW):
        return np.round(self.ratio(temp, vdd) * window)


def readings_trimmed(sensor, trim, temps=SPAN, window=WINDOW, points=TRIM_POINTS):
    """Readings from codes after a two-point trim at the trim temperatures, with the design's shape."""
    low, high = (sensor.code(temp, window=window) / window for temp in points)
    part = reading.two_point(trim, low, high, *points)
    return reading.temperature(sensor.code(temps, window=window) / window, part)


def error_trimmed(sensor, trim, temps=SPAN, window=WINDOW):
    return float(np.max(np.abs(readings_trimmed(sensor, trim, temps, window) - temps)))


def readings_untrimmed(sensor, trim, temps=SPAN, window=WINDOW):
    """Readings from codes with the typical trim as it is."""
    return reading.temperature(sensor.code(temps, window=window) / window, trim)


def error_untrimmed(sensor, trim, temps=SPAN, window=WINDOW):
    return float(np.max(np.abs(readings_untrimmed(sensor, trim, temps, window) - temps)))


def agreement(sensor, trim, transistor_ratios):
    """Largest difference between the model's and the transistors' readings, same typical trim."""
    if not transistor_ratios:
        raise MeasurementError("no transistor reading to compare with")
    return max(abs(reading.temperature(sensor.ratio(temp), trim) - reading.temperature(x, trim))
               for temp, x in transistor_ratios.items())


def window_noise(frequencies, density, conversion=CONVERSION_S):
    """RMS of a noise density averaged over one conversion: the integral of S(f) * sinc(f * t)**2."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("a noise spectrum needs rising frequencies and one density each")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("a noise density is negative or not finite")
    # interpolate on a log grid fine enough for the sinc's lobes at the upper end
    grid = np.geomspace(frequencies[0], frequencies[-1], 200000)
    power = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, 1e-300) ** 2)))
    weight = np.sinc(grid * conversion) ** 2
    return float(np.sqrt(np.trapezoid(power * weight, grid)))


def supply_sensitivity(values_by_vdd):
    """Fractional change per volt, from the ends of the supply points given."""
    supplies = sorted(values_by_vdd)
    if len(supplies) < 2:
        raise MeasurementError("a supply sensitivity needs two supplies")
    low, high = supplies[0], supplies[-1]
    middle = np.mean(list(values_by_vdd.values()))
    return (values_by_vdd[high] - values_by_vdd[low]) / (middle * (high - low))


def point(simulator, temp, vdd, stop_us, tag):
    """One temperature: the operating point, both rings near its currents, then the running frame.

    The decks run in a folder of their own, so that points can run side by side.
    """
    simulator = Simulator(simulator.folder / tag, simulator.header, simulator.netlist)
    start = blocks.operating_point(simulator, temp, vdd)
    currents = (start["i_ptat"], start["i_flat"])
    points = blocks.rings(simulator, temp, vdd, currents, tag)
    rails = tuple(blocks.running_rail(points[name], current) for name, current in zip(("ptat", "flat"), currents))
    frame = blocks.frame(simulator, temp, vdd, stop_us, tag, rails, (start["drop_ptat"], start["drop_flat"]))
    return frame, points


def side_by_side(jobs):
    """Runs point() for each (simulator, temp, vdd, stop_us, tag), one ngspice thread each."""
    with ThreadPoolExecutor(max(1, len(jobs))) as pool:
        return list(pool.map(lambda job: point(*job), jobs))


def characterise(simulator, vdd, whole=True):
    """Block benches at the simulator's corner; returns the sensor and what else the figures need.

    whole=False leaves out the transistor readings, the supply ends and the noise, which only the
    unseeded run's figures use.
    """
    jobs = [(simulator, temp, vdd, LONG_US if whole and temp in AGREEMENT else SHORT_US, f"t{temp:g}") for temp in GRID]
    results = side_by_side(jobs)
    frames = {temp: frame for temp, (frame, _) in zip(GRID, results)}
    points = {temp: rings for temp, (_, rings) in zip(GRID, results)}
    bias = Bias.fit(GRID, [frames[t]["i_ptat"] for t in GRID], [frames[t]["i_flat"] for t in GRID], vdd)
    ring_ptat = Ring.fit(GRID, [points[t]["ptat"] for t in GRID], vdd)
    ring_flat = Ring.fit(GRID, [points[t]["flat"] for t in GRID], vdd)
    sensor = Sensor(bias, ring_ptat, ring_flat)
    found = {"frames": frames, "points": points, "transistor": {}, "supplies": [vdd]}
    if not whole:
        return sensor, found

    for temp in AGREEMENT:
        found["transistor"][temp] = blocks.transistor_ratio(frames[temp], vdd)

    # supply ends at the cold end, where the PTAT ring is slowest
    cold = GRID[0]
    currents = {vdd: (frames[cold]["i_ptat"], frames[cold]["i_flat"])}
    measured = {}
    ends = [supply for supply in SUPPLY_RANGE if abs(supply - vdd) > 1e-6]
    results = side_by_side([(simulator, cold, supply, SHORT_US, f"t{cold:g}_{supply:g}v") for supply in ends])
    for supply, (end, rings) in zip(ends, results):
        measured[supply] = rings
        currents[supply] = (end["i_ptat"], end["i_flat"])
        found["supplies"].append(supply)
    bias.supply_ptat = supply_sensitivity({supply: pair[0] for supply, pair in currents.items()})
    bias.supply_flat = supply_sensitivity({supply: pair[1] for supply, pair in currents.items()})
    for ring, name in ((ring_ptat, "ptat"), (ring_flat, "flat")):
        # what the supply does to a ring at a fixed current, beyond the power law
        excess = {vdd: 1.0}
        for supply, pair in measured.items():
            current, frequency, _ = pair[name][0]
            excess[supply] = frequency / ring.frequency(current, cold)
        ring.supply = supply_sensitivity(excess)

    found["noise"] = {}
    for temp in AGREEMENT:
        frame = frames[temp]
        found["noise"][temp] = blocks.noise(simulator, temp, vdd, (frame["i_ptat"], frame["i_flat"]),
                                            (frame["rail_ptat"], frame["rail_flat"]), f"{temp:g}")
    return sensor, found


def figures(sensor, found, trim, seeded):
    """The model's figures at this corner, and lines that explain them."""
    lines = []
    for temp in GRID:
        frame, points = found["frames"][temp], found["points"][temp]
        k_ptat = sensor.ring_ptat.exponent(temp)
        k_flat = sensor.ring_flat.exponent(temp)
        lines.append(f"# {temp:5.0f} C: i_ptat {frame['i_ptat'] * 1e6:.4f} uA, i_flat {frame['i_flat'] * 1e6:.4f} uA, "
                     f"ring bench f_ptat {points['ptat'][0][1] / 1e6:.3f} MHz, f_flat {points['flat'][0][1] / 1e6:.3f} MHz, "
                     f"k {k_ptat:.3f} and {k_flat:.3f}, model X {sensor.ratio(temp):.5f}")
    result = {
        "error_trimmed_c": error_trimmed(sensor, trim),
        "error_untrimmed_c": error_untrimmed(sensor, trim),
        "trim_fit_residual_c": float(trim["fit_residual_c"]),
    }
    if seeded:
        return result, lines

    for temp, x in found["transistor"].items():
        lines.append(f"# {temp:5.0f} C: transistor X {x:.5f} reads {reading.temperature(x, trim):.2f} C, "
                     f"model X {sensor.ratio(temp):.5f} reads {reading.temperature(sensor.ratio(temp), trim):.2f} C")
    result["agreement_c"] = agreement(sensor, trim, found["transistor"])

    supplies = sorted(found["supplies"])
    f_ptat = np.array([sensor.frequencies(SPAN, supply)[0] for supply in supplies])
    lsb = np.array([sensor.lsb(SPAN, supply) for supply in supplies])
    result["ptat_min_mhz"] = float(f_ptat.min() / 1e6)
    result["lsb_c"] = float(lsb.max())
    lines.append(f"# supplies {', '.join(f'{supply:.2f} V' for supply in supplies)}: fractional current change per volt "
                 f"{sensor.bias.supply_ptat:+.4f} (PTAT) and {sensor.bias.supply_flat:+.4f} (flat), ring frequency at a "
                 f"fixed current {sensor.ring_ptat.supply:+.4f} and {sensor.ring_flat.supply:+.4f}")

    # The rings are silent in transient and ngspice has no periodic noise analysis, so this is the
    # bias currents' noise alone, carried to the reading as k times the ratio's fractional noise.
    spread = []
    for temp, (frequencies, density) in found["noise"].items():
        fraction = window_noise(frequencies, density)
        exponent = 0.5 * (sensor.ring_ptat.exponent(temp) + sensor.ring_flat.exponent(temp))
        spread.append(exponent * fraction / sensor.slope(temp))
        lines.append(f"# {temp:5.0f} C: bias-current noise over {CONVERSION_S * 1e6:.0f} us, "
                     f"{fraction * 1e6:.2f} ppm of the current ratio, {spread[-1]:.4f} C rms (estimate)")
    result["noise_estimate_c"] = float(max(spread))
    return result, lines


def save(path, sensor, found, result, trim):
    """The characterisation and the figures, for the datasheet's plots."""
    trimmed = readings_trimmed(sensor, trim) - SPAN
    untrimmed = readings_untrimmed(sensor, trim) - SPAN
    f_ptat, f_flat = sensor.frequencies(SPAN)
    record = {
        "figures": result,
        "span": SPAN.tolist(),
        "error_trimmed": [float(value) for value in trimmed],
        "error_untrimmed": [float(value) for value in untrimmed],
        "ratio": [float(value) for value in f_ptat / f_flat],
        "f_ptat": [float(value) for value in f_ptat],
        "f_flat": [float(value) for value in f_flat],
        "points": {f"{temp:g}": {name: [list(pair) for pair in found["points"][temp][name]] for name in ("ptat", "flat")}
                   for temp in GRID},
        "transistor": {f"{temp:g}": x for temp, x in found["transistor"].items()},
        "vdd": sensor.bias.vdd,
        "currents": {f"{temp:g}": [found["frames"][temp]["i_ptat"], found["frames"][temp]["i_flat"]] for temp in GRID},
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), help="our own header at this corner, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR/model)")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            folder = Path(args.folder or f"build/model/{args.corner}")
            simulator = Simulator.at_corner(folder, args.corner)
            vdd, seeded = CORNERS[args.corner]["vdd"], False
        else:
            if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
                raise MeasurementError("SIGNOFF_DIR and SIGNOFF_VDD must be set, or --corner given")
            folder = Path(args.folder or Path(os.environ["SIGNOFF_DIR"]) / "model")
            simulator = Simulator.from_signoff(folder)
            vdd = float(os.environ["SIGNOFF_VDD"])
            seeded = bool(os.environ.get("SIGNOFF_SEED", "").strip())
        trim = reading.load(TRIM)
        if not isinstance(trim.get("fit_residual_c"), (int, float)):
            raise MeasurementError(f"the trim {TRIM} has no fit residual")
        sensor, found = characterise(simulator, vdd, whole=not seeded)
        result, lines = figures(sensor, found, trim, seeded)
        save(folder / "model.json", sensor, found, result, trim)
    except (MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
