"""One ring with its buffer against its fed current at three temperatures, typical corner, schematic.

python3 scripts/ring_sweep.py [--folder build/ring_sweep] [--workers 3]
"""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import blocks  # noqa: E402
from tsense.spice import CORNERS, Simulator  # noqa: E402
from tsense.waveform import MeasurementError  # noqa: E402

TEMPERATURES = (-20, 25, 100)
CURRENTS_UA = tuple(round(value, 3) for value in np.geomspace(1.0, 3.6, 8))
REFERENCE = 2e-6
SETTLE_NS = 1200
PERIODS = 30
COMMAND = "python3 scripts/ring_sweep.py"


def point(folder, temp, current_ua, vdd):
    """One point of blocks.RING, keeping the current that the ring really drew."""
    # We plot against the metered current because the leak correction is taken at the operating
    # point, where the rail sits higher than when the ring runs, so the ring draws about 10 nA more
    # than asked.
    simulator = Simulator.at_corner(Path(folder) / f"temp{temp}_{current_ua:.3f}ua", "typical")
    body = blocks.RING.format(current_ua=current_ua, vdd=vdd, temp=temp, half=vdd / 2, periods=PERIODS,
                              last=1 + PERIODS, settle=SETTLE_NS, stop=SETTLE_NS + PERIODS * 30)
    figures = simulator.run(f"ring at {current_ua:.3f} uA, {temp} C", body)
    missing = [name for name in ("f_mhz", "i_ua") if name not in figures]
    if missing:
        raise MeasurementError(f"the ring bench printed no {', '.join(missing)} at {current_ua:.3f} uA, {temp} C")
    return {"temp": temp, "asked": current_ua * 1e-6, "current": figures["i_ua"] * 1e-6,
            "frequency": figures["f_mhz"] * 1e6}


def fit(points):
    """f = f0*(I/2uA)^k by least squares in log-log."""
    currents = np.array([row["current"] for row in points])
    frequencies = np.array([row["frequency"] for row in points])
    k, log_f0 = np.polyfit(np.log(currents / REFERENCE), np.log(frequencies), 1)
    residual = np.log(frequencies) - (log_f0 + k * np.log(currents / REFERENCE))
    return {"k": float(k), "f0": float(np.exp(log_f0)), "worst_residual": float(np.max(np.abs(np.expm1(residual))))}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/ring_sweep", help="run folder for the ring decks and the JSON")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs side by side, one thread each")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 3:
        parser.error("--workers must be 1 to 3")
    vdd = CORNERS["typical"]["vdd"]
    jobs = [(temp, current) for temp in TEMPERATURES for current in CURRENTS_UA]

    start = time.monotonic()
    try:
        with ThreadPoolExecutor(args.workers) as pool:
            points = list(pool.map(lambda job: point(args.folder, job[0], job[1], vdd), jobs))
    except MeasurementError as error:
        print(f"ring_sweep: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    fits = {str(temp): fit([row for row in points if row["temp"] == temp]) for temp in TEMPERATURES}
    record = {
        "generated": f"by {COMMAND}: blocks.RING (one ring with its buffer, fed from the bench), "
                     "schematic, typical corner. current is what the ring drew and asked is what the bench set",
        "corner": "typical",
        "netlist": "schematic",
        "vdd": vdd,
        "reference_current": REFERENCE,
        "command": COMMAND,
        "wall_seconds": round(wall, 1),
        "workers": args.workers,
        "points": [{key: float(f"{value:.7g}") for key, value in row.items()} for row in points],
        "fits": fits,
    }
    output = Path(args.folder) / "ring_sweep.json"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record, indent=2) + "\n")

    for row in points:
        print(f"{row['temp']:5.0f} C  asked {row['asked'] * 1e6:6.3f} uA  drew {row['current'] * 1e6:7.4f} uA  "
              f"{row['frequency'] / 1e6:8.3f} MHz")
    for temp, result in fits.items():
        print(f"{float(temp):5.0f} C  k = {result['k']:.4f}  f(2 uA) = {result['f0'] / 1e6:.3f} MHz  "
              f"worst fit residual {result['worst_residual'] * 100:.2f}%")
    print(f"{len(points)} runs in {wall:.0f} s with {args.workers} workers, written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
