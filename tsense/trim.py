"""Typical trim: a, b and the shape g of T = a + b*g(X), fitted to the model's X(T) at the typical corner.

python3 -m tsense.trim [--folder build/trim] writes tsense/typical_trim.json.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import model, reading
from .spice import CORNERS, Simulator
from .waveform import MeasurementError

OUTPUT = Path(__file__).with_name("typical_trim.json")


def make(folder, cells=None):
    """The cubic in ln X through the model's X(T) over the range, and its worst residual."""
    simulator = Simulator.at_corner(folder, "typical", cells)
    sensor, found = model.characterise(simulator, CORNERS["typical"]["vdd"], whole=False)
    ratios = sensor.ratio(model.SPAN)
    trim = reading.fit(model.SPAN, ratios)
    residual = float(np.max(np.abs(reading.temperature(ratios, trim) - model.SPAN)))
    return trim, sensor, found, residual


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/trim", help="run folder for the block decks")
    parser.add_argument("--cells", help="netlist of the six blocks, such as signoff's cells.spice with the drawn blocks extracted")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        trim, sensor, found, residual = make(args.folder, args.cells)
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    points = []
    for temp in model.GRID:
        frame = found["frames"][temp]
        f_ptat, f_flat = sensor.frequencies(temp)
        points.append({"temp": temp, "i_ptat": frame["i_ptat"], "i_flat": frame["i_flat"],
                       "f_ptat": float(f_ptat), "f_flat": float(f_flat),
                       "k_ptat": float(sensor.ring_ptat.exponent(temp)), "k_flat": float(sensor.ring_flat.exponent(temp)),
                       "x": float(f_ptat / f_flat)})
    record = {
        "generated": "by python3 -m tsense.trim (make trim) from the model at the typical corner (block benches: "
                     "the bias generator with both rings running, and both ring instances fed from the bench), "
                     + ("with every leaf extracted by signoff" if args.cells else "on the schematics")
                     + "; T = a + b*(u + g2*u**2 + g3*u**3), u = ln X, fitted over -20 C to 100 C; do not edit",
        **trim,
        "fit_residual_c": round(residual, 4),
        "points": [{key: float(f"{value:.7g}") for key, value in point.items()} for point in points],
    }
    Path(args.output).write_text(json.dumps(record, indent=2) + "\n")
    for point in points:
        print(f"{point['temp']:5.0f} C  i_ptat {point['i_ptat'] * 1e6:.4f} uA  i_flat {point['i_flat'] * 1e6:.4f} uA  "
              f"f_ptat {point['f_ptat'] / 1e6:.3f} MHz  f_flat {point['f_flat'] / 1e6:.3f} MHz  "
              f"k {point['k_ptat']:.3f} {point['k_flat']:.3f}  X {point['x']:.5f}")
    print(f"a = {trim['a']:.6g}\nb = {trim['b']:.6g}\ng2 = {trim['g2']:.6g}\ng3 = {trim['g3']:.6g}")
    print(f"fit residual {residual:.3f} C")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
