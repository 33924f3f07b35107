"""Error budget after trim: the model's worst sample at each corner with one error source switched off at a time.

python3 -m tsense.budget [--run build/signoff/tsense] reads the model.json that each model run of a sign-off
run saved and prints the budget as a table.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import model, reading
from .waveform import MeasurementError

# what each row switches off, in the order printed
TERMS = (
    ("full", "nothing switched off"),
    ("quantisation", "codes not rounded"),
    ("ring_mismatch", "both rings from the corner's unseeded run"),
    ("bias_mismatch", "bias currents from the corner's unseeded run"),
    ("exponent_spread", "X read through the typical corner's exponent k(T)"),
)


def sensor_from(record):
    """The model's sensor, rebuilt from what model.save() wrote."""
    try:
        temps = np.array(model.GRID)
        currents = [record["currents"][f"{temp:g}"] for temp in model.GRID]
        points = [record["points"][f"{temp:g}"] for temp in model.GRID]
        vdd = float(record["vdd"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"a model record lacks its currents, points or supply ({error})") from error
    bias = model.Bias.fit(temps, [pair[0] for pair in currents], [pair[1] for pair in currents], vdd)
    rings = [model.Ring.fit(temps, [point[name] for point in points], vdd) for name in ("ptat", "flat")]
    return model.Sensor(bias, *rings)


def error_exact(sensor, trim, temps=model.SPAN):
    """Error after the two-point trim with X taken exactly, without counting."""
    low, high = (sensor.ratio(temp) for temp in model.TRIM_POINTS)
    part = reading.two_point(trim, low, high, *model.TRIM_POINTS)
    return float(np.max(np.abs(reading.temperature(sensor.ratio(temps), part) - temps)))


class TypicalExponent:
    """A sample's X with its current ratio read through the typical rings' exponent: X**(k_typical / k)."""

    def __init__(self, sample, typical):
        self.sample = sample
        self.typical = typical

    @staticmethod
    def exponent(sensor, temp):
        return 0.5 * (sensor.ring_ptat.exponent(temp) + sensor.ring_flat.exponent(temp))

    def ratio(self, temp, vdd=None):
        power = self.exponent(self.typical, temp) / self.exponent(self.sample, temp)
        return np.exp(np.log(self.sample.ratio(temp, vdd)) * power)

    def code(self, temps, vdd=None, window=model.WINDOW):
        return np.round(self.ratio(temps, vdd) * window)


def terms(sample, unseeded, typical, trim):
    """Error after trim of one sample, in full and with each source switched off."""
    return {
        "full": model.error_trimmed(sample, trim),
        "quantisation": error_exact(sample, trim),
        "ring_mismatch": model.error_trimmed(model.Sensor(sample.bias, unseeded.ring_ptat, unseeded.ring_flat), trim),
        "bias_mismatch": model.error_trimmed(model.Sensor(unseeded.bias, sample.ring_ptat, sample.ring_flat), trim),
        "exponent_spread": model.error_trimmed(TypicalExponent(sample, typical), trim),
    }


def worst(samples, unseeded, typical, trim):
    """The sample with the largest error after trim, and its terms."""
    if not samples:
        raise MeasurementError("no seeded sample to take the worst of")
    found = {name: terms(sample, unseeded, typical, trim) for name, sample in samples.items()}
    name = max(found, key=lambda key: found[key]["full"])
    return name, found[name]


FOLDER = re.compile(r"^(?P<corner>typical|slow|fast)(?:_sample_(?P<seed>\d+))?$")


def records(run):
    """{corner: {"unseeded": record, "samples": {seed: record}}} from a sign-off run's model runs."""
    found = {}
    for path in sorted(Path(run).glob("spec/model/*/model/model.json")):
        match = FOLDER.match(path.parent.parent.name)
        if not match:
            raise MeasurementError(f"cannot tell the corner and sample of {path}")
        entry = found.setdefault(match["corner"], {"unseeded": None, "samples": {}})
        record = json.loads(path.read_text())
        if match["seed"] is None:
            entry["unseeded"] = record
        else:
            entry["samples"][f"sample {match['seed']}"] = record
    for corner in ("typical", "slow", "fast"):
        entry = found.get(corner)
        if entry is None or entry["unseeded"] is None or not entry["samples"]:
            raise MeasurementError(f"the run {run} holds no unseeded model run and samples at the {corner} corner")
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/tsense")
    args = parser.parse_args(argv)
    try:
        trim = reading.load(model.TRIM)
        found = records(args.run)
        typical = sensor_from(found["typical"]["unseeded"])
        rows = {}
        for corner in ("typical", "slow", "fast"):
            unseeded = sensor_from(found[corner]["unseeded"])
            samples = {name: sensor_from(record) for name, record in found[corner]["samples"].items()}
            rows[corner] = worst(samples, unseeded, typical, trim)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print("| Switched off | " + " | ".join(f"{corner} ({rows[corner][0]})" for corner in rows) + " |")
    print("|---|" + "---|" * len(rows))
    for key, label in TERMS:
        print(f"| {label} | " + " | ".join(f"{rows[corner][1][key]:.2f} C" for corner in rows) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
