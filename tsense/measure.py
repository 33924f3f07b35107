"""Figures of the whole-circuit benches, from the clock edges and window means that their decks write.

Run by signoff after a deck, in the deck's run folder: python3 -m tsense.measure BENCH
"""

import math
import os
import sys
from pathlib import Path

from . import reading
from .waveform import MeasurementError, ratio, read_table, read_values

TRIM = Path(__file__).with_name("typical_trim.json")


def bench_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: {text!r}") from error


def runs(folder, bench):
    """Each transient of a bench: its values and its X, f_ptat and f_flat over the 5 us window."""
    values = read_values(folder / f"{bench}.values")
    count = int(values.get("runs", 0))
    if count < 1:
        raise MeasurementError(f"{bench}.values names no run")
    found = []
    for index in range(1, count + 1):
        keys = [f"{key}{index}" for key in ("vdd", "start", "stop")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise MeasurementError(f"{bench}.values lacks {', '.join(missing)}")
        supply, start, stop = (values[key] for key in keys)
        table = read_table(folder / f"{bench}{index}.dat")
        x, f_ptat, f_flat = ratio(table, "v(clk_ptat)", "v(clk_flat)", supply / 2, start, stop)
        found.append({"vdd": supply, "x": x, "f_ptat": f_ptat, "f_flat": f_flat})
    return values, found


def conversion(values, found, trim, temp):
    (run,) = found
    if values.get("done") != 1 or values.get("timeout") != 0:
        raise MeasurementError(f"the conversion did not end cleanly (done {values.get('done')}, timeout {values.get('timeout')})")
    for key in ("code", "window"):
        if key not in values:
            raise MeasurementError(f"conversion.values lacks {key}")
    window = max(values["window"], 2)
    celsius = reading.temperature(run["x"], trim)
    return {
        "x_ratio": run["x"],
        "code_ratio": values["code"] / window,
        "reading_c": celsius,
        "error_c": abs(celsius - temp),
        "count_error": abs(values["code"] - run["x"] * window),
    }


def supply(values, found, trim, temp):
    celsius = [reading.temperature(run["x"], trim) for run in found]
    figures = {f"reading_{run['vdd']:.2f}v_c".replace(".", "p", 1): value for run, value in zip(found, celsius)}
    figures["shift_c"] = max(celsius) - min(celsius)
    figures["ptat_min_mhz"] = min(run["f_ptat"] for run in found) / 1e6
    return figures


def ripple(values, found, trim, temp):
    if len(found) != 2:
        raise MeasurementError("the ripple bench needs a quiet run and a rippled run")
    quiet, rippled = (reading.temperature(run["x"], trim) for run in found)
    return {"reading_quiet_c": quiet, "reading_ripple_c": rippled, "shift_c": abs(rippled - quiet)}


def macro(values, found, trim, temp):
    if len(found) != 1:
        raise MeasurementError("the macro bench makes exactly one run")
    (run,) = found
    celsius = reading.temperature(run["x"], trim)
    return {"x_ratio": run["x"], "reading_c": celsius, "error_c": abs(celsius - temp)}


FIGURES = {"conversion": conversion, "supply": supply, "ripple": ripple, "macro": macro}

# DC supply rejection from two settled states
AGREEMENT = 1e-4
RINGS = ("ptat", "flat")
SUPPLY_ENDS = ("low", "high")


def read_means(path):
    """Lines of 'name = value', as ngspice's print writes them, every value finite."""
    means = read_values(path, "=")
    for name, value in means.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: non-finite value of {name}")
    if not means:
        raise MeasurementError(f"{path} holds no means")
    return means


def _mean(means, name):
    if name not in means:
        raise MeasurementError(f"psrr.values lacks {name}")
    return means[name]


def settled_currents(means):
    """Each ring's copy current at each supply end, once both windows and both meters agree.

    Returns ({ring: {end: current}}, notes). The copy's mean over the second window is the current.
    """
    currents = {ring: {} for ring in RINGS}
    notes = []
    for ring in RINGS:
        for end in SUPPLY_ENDS:
            copy = [_mean(means, f"{end}_{ring}_copy_{window}") for window in "ab"]
            meter = [_mean(means, f"{end}_{ring}_meter_{window}") for window in "ab"]
            if min(copy + meter) <= 0:
                raise MeasurementError(f"the {ring} current at the {end} supply end is not positive")
            windows = {"the copy's two windows": copy[1] / copy[0] - 1,
                       "the meter's two windows": meter[1] / meter[0] - 1}
            meters = {"meter and copy in the first window": meter[0] / copy[0] - 1,
                      "meter and copy in the second window": meter[1] / copy[1] - 1}
            for what, spread in (windows | meters).items():
                if not abs(spread) <= AGREEMENT:
                    raise MeasurementError(f"{ring} at the {end} supply end: {what} differ by {100 * spread:+.4f}%, "
                                           f"more than {100 * AGREEMENT:g}%")
            notes.append(f"{ring} at {_mean(means, f'{end}_vdd'):.3f} V: windows agree to "
                         f"{100 * max(map(abs, windows.values())):.4f}%, meter and copy to "
                         f"{100 * max(map(abs, meters.values())):.4f}%")
            currents[ring][end] = copy[1]
    return currents, notes


def psrr(means):
    """Fractional DC supply rejection of i_ptat and i_flat between the two supply ends."""
    low, high = (_mean(means, f"{end}_vdd") for end in SUPPLY_ENDS)
    if not 0 < low < high:
        raise MeasurementError(f"the supply ends are {low:g} V and {high:g} V, not a low and a high end")
    supply_move = (high - low) / ((high + low) / 2)
    currents, notes = settled_currents(means)
    figures, moves = {}, {}
    for ring in RINGS:
        current_low, current_high = (currents[ring][end] for end in SUPPLY_ENDS)
        moves[ring] = (current_high - current_low) / ((current_high + current_low) / 2)
        if moves[ring] == 0:
            raise MeasurementError(f"the {ring} current did not move at all, which no settled run gives")
        figures[f"{ring}_dc_db"] = 20 * math.log10(supply_move / abs(moves[ring]))
    for ring in RINGS:
        figures[f"{ring}_move_pct"] = 100 * moves[ring]
    figures["move_difference_pct"] = 100 * (moves["ptat"] - moves["flat"])
    return figures, notes


def main(argv):
    if len(argv) != 1 or argv[0] not in (*FIGURES, "psrr"):
        print(f"usage: python3 -m tsense.measure {{{'|'.join((*FIGURES, 'psrr'))}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench == "psrr":
        try:
            figures, notes = psrr(read_means(folder / "psrr.values"))
        except MeasurementError as error:
            print(f"measure psrr: {error}", file=sys.stderr)
            return 1
        for note in notes:
            print(f"# {note}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    try:
        trim = reading.load(TRIM)
        temp = bench_temperature()
        values, found = runs(folder, bench)
        figures = FIGURES[bench](values, found, trim, temp)
    except MeasurementError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for run in found:
        print(f"# vdd {run['vdd']:.3f} V: f_ptat {run['f_ptat'] / 1e6:.3f} MHz, f_flat {run['f_flat'] / 1e6:.3f} MHz, X {run['x']:.6f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
