"""Running-start study: X of the whole-circuit frame over its window when the rails start off their running level.

python3 -m tsense.frame_start [--folder build/frame_start] prints X over 0.5 us to 5.5 us for each start at
typical, 100 C and slow, -20 C, and its change from the running start, and writes frame_start.csv.
"""

import argparse
import csv
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .spice import CORNERS, ROOT, Simulator
from .waveform import MeasurementError, ratio, read_table

DECKS = ("conversion", "supply", "ripple")
FIRST = "* running rails"
LAST = 'echo "rail_flat_v = $&level_flat"'
WINDOW = (0.5e-6, 5.5e-6)
LIMIT_PCT = 0.01
STOP = "while moved > 2e-3"
TIGHTER = "while moved > 2e-5"
LIMIT = "if held_runs >= 6"
POINTS = (("typical", 100.0), ("slow", -20.0))

# name, what the start is, the shift of the PTAT and flat rails from it, whether the change of X is judged
STARTS = (
    ("running", "running rails as the benches find them", (0.0, 0.0), False),
    ("tighter", "held runs until no step moves a rail by 20 uV", (0.0, 0.0), True),
    ("ptat_up", "running rails, PTAT +0.5 mV and flat -0.5 mV", (0.5e-3, -0.5e-3), False),
    ("former", "both rails at 0.5 V and let go at once, as the benches started before", (0.0, 0.0), False),
)

# the state that every bench sets before its first running start
INITIAL = """let level_ptat = 0.47
let level_flat = 0.47
let prior_level_ptat = level_ptat
let prior_level_flat = level_flat
let prior_current_ptat = 0
let prior_current_flat = 0
let power_ptat = 4
let power_flat = 4
"""

DECK = """
{frame}
Vsupply supply 0 {vdd}
.temp {temp}
.control
option reltol={reltol} method={method}
set wr_singlescale
set wr_vecnames
save v(clk_ptat) v(clk_flat) i(vmeter_ptat) i(vmeter_flat) i(vhold_ptat) i(vhold_flat)
let half = {half}
{initial}{start}
echo "start_ptat_v = $&level_ptat"
echo "start_flat_v = $&level_flat"
tran 50p 5.5u 0 {step}
wrdata clocks.dat v(clk_ptat) v(clk_flat)
.endc
"""


def frame():
    """The whole-circuit frame, without its include of the top level that the simulator already has."""
    text = (ROOT / "benches" / "frame.inc").read_text()
    return "\n".join(line for line in text.splitlines() if not line.startswith(".include"))


def block(text, name="deck"):
    """The running-start lines of a deck's control section, unindented."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(FIRST) != 1 or lines.count(LAST) != 1:
        raise MeasurementError(f"{name} holds no single running-start block from {FIRST!r} to {LAST!r}")
    first, last = lines.index(FIRST), lines.index(LAST)
    if last < first:
        raise MeasurementError(f"{name}: the running-start block ends before it begins")
    return "\n".join(lines[first:last + 1]) + "\n"


def running_start(folder=ROOT / "benches"):
    """The block that every whole-circuit bench runs before each transient; they must all hold the same one."""
    found = {}
    for name in DECKS:
        path = Path(folder) / f"{name}.sp"
        try:
            found[name] = block(path.read_text(), path.name)
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(set(found.values())) != 1:
        raise MeasurementError(f"the running-start blocks of {', '.join(f'{name}.sp' for name in DECKS)} differ")
    return found[DECKS[0]]


def start_lines(name, running, step="200p"):
    """Control lines that leave the hold levels set for the main run, for one start of STARTS."""
    shifts = {start: shift for start, _, shift, _ in STARTS}
    if name not in shifts:
        raise MeasurementError(f"no start {name!r}")
    for line in (STOP, LIMIT):
        if running.count(line) != 1:
            raise MeasurementError(f"the running-start block has no single {line!r}")
    running = re.sub(r"^(tran 50p \S+ 0) \S+$", rf"\1 {step}", running, flags=re.M)
    if name == "former":
        return ("let level_ptat = 0.5\nlet level_flat = 0.5\nalter vhold_ptat dc = 0.5\nalter vhold_flat dc = 0.5\n"
                "alter @vhold_gate[pwl] = [ 0 1 1p 0 ]\n")
    if name == "tighter":
        running = running.replace(STOP, TIGHTER).replace(LIMIT, "if held_runs >= 10")
    ptat, flat = shifts[name]
    if ptat or flat:
        running += (f"let level_ptat = level_ptat + {ptat:g}\nlet level_flat = level_flat + {flat:g}\n"
                    "alter vhold_ptat dc = $&level_ptat\nalter vhold_flat dc = $&level_flat\n")
    return running


def deck(name, running, corner, temp, reltol="1e-3", step="200p", method="trap"):
    vdd = CORNERS[corner]["vdd"]
    return DECK.format(frame=frame(), vdd=vdd, temp=temp, reltol=reltol, method=method, half=vdd / 2,
                       initial=INITIAL, start=start_lines(name, running, step), step=step)


def one(simulator, running, corner, temp, name):
    """X over the window and the hold levels of one start, from a simulator with its own run folder."""
    started = time.time()
    figures = simulator.run(f"frame start {name} at {corner}, {temp:g} C", deck(name, running, corner, temp))
    vdd = CORNERS[corner]["vdd"]
    x, f_ptat, f_flat = ratio(read_table(simulator.folder / "clocks.dat"), "v(clk_ptat)", "v(clk_flat)", vdd / 2, *WINDOW)
    rails = []
    for key in ("start_ptat_v", "start_flat_v"):
        if key not in figures:
            raise MeasurementError(f"the {name} run at {corner}, {temp:g} C printed no {key}")
        rails.append(figures[key])
    return {"corner": corner, "temp": temp, "start": name, "rail_ptat_v": rails[0], "rail_flat_v": rails[1],
            "x": x, "f_ptat_mhz": f_ptat / 1e6, "f_flat_mhz": f_flat / 1e6, "seconds": time.time() - started}


def changes(rows):
    """Each row's change of X from the running start at its corner and temperature, in percent."""
    reference = {}
    for row in rows:
        if row["start"] == "running":
            key = (row["corner"], row["temp"])
            if key in reference:
                raise MeasurementError(f"two running starts at {key[0]}, {key[1]:g} C")
            reference[key] = row["x"]
    for row in rows:
        key = (row["corner"], row["temp"])
        if key not in reference:
            raise MeasurementError(f"no running start at {key[0]}, {key[1]:g} C")
        row["change_pct"] = 100 * (row["x"] / reference[key] - 1)
    return rows


def worst(rows):
    """The judged row that moves X most."""
    judged = {name for name, _, _, counted in STARTS if counted}
    candidates = [row for row in rows if row["start"] in judged]
    if not candidates:
        raise MeasurementError("no judged start among the rows")
    return max(candidates, key=lambda row: abs(row["change_pct"]))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/frame_start")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    jobs = [(corner, temp, name) for corner, temp in POINTS for name, _, _, _ in STARTS]
    try:
        running = running_start()
        simulators = [Simulator.at_corner(Path(args.folder) / f"{corner}_{temp:g}" / name, corner) for corner, temp, name in jobs]
        with ThreadPoolExecutor(args.workers) as pool:
            rows = changes(list(pool.map(lambda pair: one(pair[0], running, *pair[1]), zip(simulators, jobs))))
        largest = worst(rows)
    except MeasurementError as error:
        print(f"frame_start: {error}", file=sys.stderr)
        return 1
    described = {name: text for name, text, _, _ in STARTS}
    for row in rows:
        print(f"{row['corner']:>7} {row['temp']:5.0f} C  {row['start']:<18} rails {row['rail_ptat_v']:.5f} V and "
              f"{row['rail_flat_v']:.5f} V: X {row['x']:.6f} ({row['change_pct']:+.4f}%), {row['seconds']:.0f} s  "
              f"({described[row['start']]})")
    with open(Path(args.folder) / "frame_start.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    verdict = "within" if abs(largest["change_pct"]) < LIMIT_PCT else "outside"
    print(f"largest change {largest['change_pct']:+.4f}% ({largest['start']} at {largest['corner']}, "
          f"{largest['temp']:g} C), {verdict} {LIMIT_PCT}%")
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
