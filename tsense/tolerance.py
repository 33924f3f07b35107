"""Tolerance study: X of the whole circuit at the fast corner under looser solver settings.

python3 -m tsense.tolerance [--folder build/tolerance] prints, for each setting, X, its difference
from the tightest run and the run time, and writes build/tolerance/tolerance.csv.
"""

import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import frame_start
from .spice import CORNERS, Simulator
from .waveform import MeasurementError, ratio, read_table

# (reltol, maximum step, integration method); the first is the reference, the last the benches' own
SETTINGS = (("1e-5", "20p", "gear"), ("1e-4", "100p", "gear"), ("1e-4", "200p", "gear"),
            ("1e-3", "100p", "gear"), ("1e-3", "200p", "gear"), ("1e-3", "500p", "gear"),
            ("1e-3", "100p", "trap"), ("1e-3", "200p", "trap"))


def one(folder, running, reltol, step, method):
    simulator = Simulator.at_corner(Path(folder) / f"reltol{reltol}_step{step}_{method}", "fast")
    started = time.time()
    simulator.run(f"tolerance {reltol} {step} {method}",
                  frame_start.deck("running", running, "fast", CORNERS["fast"]["temp"], reltol, step, method))
    vdd = CORNERS["fast"]["vdd"]
    table = read_table(simulator.folder / "clocks.dat")
    x, f_ptat, f_flat = ratio(table, "v(clk_ptat)", "v(clk_flat)", vdd / 2, 0.5e-6, 5.5e-6)
    return {"reltol": reltol, "step": step, "method": method, "x": x, "f_ptat_mhz": f_ptat / 1e6, "f_flat_mhz": f_flat / 1e6,
            "seconds": time.time() - started}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/tolerance")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        running = frame_start.running_start()
        with ThreadPoolExecutor(args.workers) as pool:
            rows = list(pool.map(lambda setting: one(args.folder, running, *setting), SETTINGS))
    except MeasurementError as error:
        print(f"tolerance: {error}", file=sys.stderr)
        return 1
    reference = rows[0]["x"]
    for row in rows:
        row["x_error_pct"] = 100 * (row["x"] / reference - 1)
        print(f"reltol {row['reltol']:>5} step {row['step']:>5} {row['method']}: X {row['x']:.6f} ({row['x_error_pct']:+.4f}%), "
              f"f_ptat {row['f_ptat_mhz']:.3f} MHz, f_flat {row['f_flat_mhz']:.3f} MHz, {row['seconds']:.0f} s")
    with open(Path(args.folder) / "tolerance.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
