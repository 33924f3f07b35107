"""Typical trim: a, b and the shape g of T = a + b*g(X) from block benches at the typical corner.

python3 -m tsense.trim [--folder build/trim] writes tsense/typical_trim.json.
"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, reading
from .spice import CORNERS, Simulator
from .waveform import MeasurementError

TEMPERATURES = (-20, 0, 20, 40, 60, 80, 100)
OUTPUT = Path(__file__).with_name("typical_trim.json")


def point(folder, temp, vdd):
    """X(T) = f(i_ptat(T), T) / f(i_flat(T), T) of one ring, with both currents from the bias bench."""
    simulator = Simulator.at_corner(Path(folder) / f"temp{temp}", "typical")
    i_ptat, i_flat = blocks.bias_currents(simulator, temp, vdd)
    f_ptat = blocks.ring_frequency(simulator, i_ptat, temp, vdd)
    f_flat = blocks.ring_frequency(simulator, i_flat, temp, vdd)
    return {"temp": temp, "i_ptat": i_ptat, "i_flat": i_flat, "f_ptat": f_ptat, "f_flat": f_flat, "x": f_ptat / f_flat}


def ratio_against_temperature(folder, vdd, temperatures=TEMPERATURES, workers=3):
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda temp: point(folder, temp, vdd), temperatures))


def make(folder, vdd):
    rows = ratio_against_temperature(folder, vdd)
    trim = reading.fit([row["temp"] for row in rows], [row["x"] for row in rows])
    residual = max(abs(reading.temperature(row["x"], trim) - row["temp"]) for row in rows)
    return trim, rows, residual


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/trim", help="run folder for the block decks")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        trim, rows, residual = make(args.folder, CORNERS["typical"]["vdd"])
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    record = {
        "generated": "by python3 -m tsense.trim from block benches (bias currents against temperature, "
                     "one ring's frequency against current and temperature) at the typical corner, with the rings running; "
                     "T = a + b*(u + g2*u**2 + g3*u**3), u = ln X; do not edit",
        **trim,
        "fit_residual_c": round(residual, 4),
        "points": [{key: float(f"{value:.7g}") for key, value in row.items()} for row in rows],
    }
    Path(args.output).write_text(json.dumps(record, indent=2) + "\n")
    for row in rows:
        print(f"{row['temp']:5.0f} C  i_ptat {row['i_ptat'] * 1e6:.4f} uA  i_flat {row['i_flat'] * 1e6:.4f} uA  "
              f"f_ptat {row['f_ptat'] / 1e6:.3f} MHz  f_flat {row['f_flat'] / 1e6:.3f} MHz  X {row['x']:.5f}")
    print(f"a = {trim['a']:.6g}\nb = {trim['b']:.6g}\ng2 = {trim['g2']:.6g}\ng3 = {trim['g3']:.6g}")
    print(f"fit residual {residual:.3f} C")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
