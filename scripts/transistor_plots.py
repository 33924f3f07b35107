"""Datasheet curves from transistor runs: python3 scripts/transistor_plots.py {ring,supply,startup} [FILE]."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
DEFAULTS = {
    "ring": "build/ring_sweep/ring_sweep.json",
    "supply": "build/signoff/tsense/spec/values.csv",
    "startup": "build/sim_startup_plot/spec/startup/slow_temp_-20.0/startup_currents.dat",
}

CELL_WORDS = {"dvbe_core": "core", "vbe_converter": "converter", "startup": "start-up",
              "bias_mirror": "mirror", "starved_ring": "rings", "ring_buffer": "buffers"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+)(?: sample (\d+))?$")
SUPPLY_LEVELS = ((1.08, "reading_1p08v_c"), (1.20, "reading_1p20v_c"), (1.32, "reading_1p32v_c"))
CORNER_COLOURS = {"typical": "black", "slow": "tab:blue", "fast": "tab:red"}
STARTUP_COLUMNS = ("charge_area_ptat", "charge_area_flat", "gate_ptat", "gate_ctat")
STARTUP_WIDTH = 20
STARTUP_LIMIT_US = 20.0


class PlotError(RuntimeError):
    """A data file that is missing or lacks a column or figure."""


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file ({what})")
    return path


def printed_figures(path, names, what):
    """The 'name = number' lines of an ngspice or post-script log; every name asked for must be there."""
    figures = {}
    for line in existing(path, what).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)} ({what})")
    return figures


def netlist_words(cells):
    """'the core, converter and start-up extracted and ...' from the header lines of a run's cells.spice."""
    extracted, schematic = [], []
    for line in existing(cells, "the run's cells").read_text().splitlines():
        match = re.match(r"^\* (\w+)(, extracted by \w+)?\s*$", line)
        if match and match.group(1) in CELL_WORDS:
            (extracted if match.group(2) else schematic).append(CELL_WORDS[match.group(1)])
    if not extracted and not schematic:
        raise PlotError(f"{cells}: no cell header lines")

    def joined(words):
        return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]

    order = list(CELL_WORDS.values())
    extracted.sort(key=order.index)
    schematic.sort(key=order.index)
    if not extracted:
        return "all from schematics"
    if not schematic:
        return f"the {joined(extracted)} extracted"
    return f"the {joined(extracted)} extracted and the {joined(schematic)} from schematics"


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


def run_name(output, config="signoff/tsense.toml"):
    """A run folder with a report.json was made by signoff run, any other by signoff sim."""
    if (output / "report.json").is_file():
        return f"signoff run {config}, {shown(output)}"
    return f"signoff sim {config}, {shown(output)}"


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / name
    figure.savefig(path, dpi=90, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)")


def ring_f_against_i(path):
    record = json.loads(existing(path, "run python3 scripts/ring_sweep.py first").read_text())
    missing = [key for key in ("points", "fits", "corner", "netlist", "vdd", "command", "reference_current") if key not in record]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    points = record["points"]
    temperatures = sorted({point["temp"] for point in points})
    if not temperatures:
        raise PlotError(f"{path}: no points")

    figure, axis = plt.subplots(figsize=(8, 3.2))
    for temp, colour in zip(temperatures, ("tab:blue", "black", "tab:red")):
        key = f"{temp:g}"
        if key not in record["fits"]:
            raise PlotError(f"{path}: no fit at {temp:g} C")
        fit = record["fits"][key]
        rows = sorted((point["current"], point["frequency"]) for point in points if point["temp"] == temp)
        currents, frequencies = (np.array(column) for column in zip(*rows))
        smooth = np.geomspace(currents[0], currents[-1], 50)
        axis.plot(currents * 1e6, frequencies / 1e6, "o", color=colour, markersize=4,
                  label=f"{temp:g} C, k = {fit['k']:.3f}")
        axis.plot(smooth * 1e6, fit["f0"] * (smooth / record["reference_current"]) ** fit["k"] / 1e6,
                  "-", color=colour, linewidth=0.8)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.xaxis.set_major_locator(FixedLocator([1.0, 1.5, 2.0, 2.5, 3.0, 3.5]))
    axis.yaxis.set_major_locator(FixedLocator([40, 50, 60, 70, 80, 100]))
    for ticks in (axis.xaxis, axis.yaxis):
        ticks.set_major_formatter(ScalarFormatter())
        ticks.set_minor_formatter(NullFormatter())
    axis.set_xlabel("current drawn by the ring, I (µA)")
    axis.set_ylabel("ring frequency f (MHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(title="f = f0·(I/2 µA)^k", fontsize=8, title_fontsize=8)
    figure.suptitle(f"Ring block bench (blocks.RING), one ring with its buffer fed from the bench, {record['netlist']}, "
                    f"{record['corner']} corner, {record['vdd']:g} V\nfrom {record['command']}, {shown(Path(path).parent)}", fontsize=9)
    figure.tight_layout()
    save(figure, "ring_f_against_i.png")


def reading_against_supply(path):
    path = existing(path, "the values.csv of a sign-off run")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in ("row", "where", "value") if column not in (reader.fieldnames or ())]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    points = [row for row in rows if row["row"] == "supply_shift"]
    samples = [row for row in rows if row["row"] == "supply_shift_mismatch"]
    if not points:
        raise PlotError(f"{path}: no supply_shift rows")

    # The readings at each supply level are printed by the supply bench's post script into the point's
    # own run folder, and values.csv keeps only the row's figure, shift_c. We read post.log and check
    # its shift_c against values.csv, so a log from another run cannot slip in.
    curves, described = [], set()
    for row in points:
        match = WHERE.match(row["where"])
        if not match or match.group(3):
            raise PlotError(f"{path}: unexpected point {row['where']!r}")
        folder = path.parent / "supply" / row["where"].replace(" ", "_").replace("=", "_")
        names = [name for _, name in SUPPLY_LEVELS] + ["shift_c"]
        figures = printed_figures(folder / "post.log", names, f"supply bench at {row['where']}")
        if not np.isclose(figures["shift_c"], float(row["value"]), rtol=1e-4, atol=1e-6):
            raise PlotError(f"{folder / 'post.log'}: shift_c {figures['shift_c']:g} is not the "
                            f"{float(row['value']):g} of {path}")
        described.add(netlist_words(folder / "cells.spice"))
        middle = figures["reading_1p20v_c"]
        print(f"{row['where']}: " + ", ".join(f"{level:.2f} V {figures[name]:.3f} C" for level, name in SUPPLY_LEVELS)
              + f", spread {figures['shift_c']:.3f} C")
        curves.append((match.group(1), float(match.group(2)),
                       [figures[name] - middle for _, name in SUPPLY_LEVELS], figures["shift_c"]))
    if len(described) != 1:
        raise PlotError(f"the supply points of {path} ran on different netlists: {sorted(described)}")

    figure, axis = plt.subplots(figsize=(8, 3.2))
    levels = [level for level, _ in SUPPLY_LEVELS]
    for corner, temp, shifts, spread in curves:
        axis.plot(levels, shifts, "o-" if temp < 25 else "s--", color=CORNER_COLOURS.get(corner, "grey"),
                  markersize=4, label=f"{corner}, {temp:g} C ({spread:.2f} C)")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xticks(levels)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("reading minus reading at 1.20 V (C)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, title="corner point (spread)", title_fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    note = f" ({len(samples)} mismatch samples not shown)" if samples else ""
    figure.suptitle(f"Reading against supply, typical trim, supply bench at the unseeded corner points{note}\n"
                    f"transistors with {described.pop()}\nfrom {run_name(path.parent.parent)}", fontsize=8)
    figure.tight_layout()
    save(figure, "reading_against_supply.png")


def startup_table(path):
    """Time and the four vectors of startup_currents.dat, with or without wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in existing(path, "the startup bench's wrdata table").read_text().splitlines()
             if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header, lines = lines[0], lines[1:]
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise PlotError(f"{path}: ragged or unparsed rows ({error})") from error
    if data.ndim != 2 or len(data) < 4 * STARTUP_WIDTH:
        raise PlotError(f"{path}: too few rows")

    if header is not None:
        missing = [name for name in ("time",) + STARTUP_COLUMNS if name not in header]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        return data[:, header.index("time")], {name: data[:, header.index(name)] for name in STARTUP_COLUMNS}
    if data.shape[1] != 2 * len(STARTUP_COLUMNS):
        raise PlotError(f"{path}: {data.shape[1]} columns, not time and value for each of {', '.join(STARTUP_COLUMNS)}")
    time = data[:, 0]
    if not all(np.array_equal(time, data[:, 2 * index]) for index in range(len(STARTUP_COLUMNS))):
        raise PlotError(f"{path}: the vectors are on different time grids")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(STARTUP_COLUMNS)}


def startup_currents(path):
    path = Path(path)
    folder = path.parent
    time, columns = startup_table(path)
    figures = printed_figures(folder / "run.log", ("ptat_ref_ua", "flat_ref_ua", "ptat_settle_us", "flat_settle_us",
                                                   "gate_ptat_settle_us", "gate_ctat_settle_us"), "the startup bench's figures")
    header = existing(folder / "run.sp", "the startup deck").read_text().splitlines()[0]
    match = re.match(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C", header)
    if not match:
        raise PlotError(f"{folder / 'run.sp'}: no corner line, found {header!r}")
    point = folder.name.split("_temp_")[0]
    process, vdd, temp = match.group(1), float(match.group(2)), float(match.group(3))
    described = netlist_words(folder / "cells.spice")

    # the deck's triangle means, a second difference of the double integral over 20 grid steps
    step = np.diff(time)
    if not np.allclose(step, step[0], rtol=1e-3):
        raise PlotError(f"{path}: the time grid is not linear")
    width = STARTUP_WIDTH
    window = time[width] - time[0]
    means = {}
    for name in ("ptat", "flat"):
        area = columns[f"charge_area_{name}"]
        means[name] = (area[2 * width:] - 2 * area[width:-width] + area[:-2 * width]) / window ** 2
    centre = time[width:-width] * 1e6

    fractions, settled = {}, {}
    for name in ("ptat", "flat"):
        fractions[name] = means[name] / (figures[f"{name}_ref_ua"] * 1e-6)
        outside = np.nonzero(np.abs(fractions[name] - 1) > 0.01)[0]
        settled[name] = centre[outside[-1]] if len(outside) else centre[0]
        print(f"i_{name}: 1% at {settled[name]:.3f} us from the table, {figures[f'{name}_settle_us']:.3f} us "
              f"printed by the deck, final {figures[f'{name}_ref_ua']:.4f} uA")

    figure, (whole, near, gates) = plt.subplots(1, 3, figsize=(8, 3.2), gridspec_kw={"width_ratios": (1, 1.2, 1)})
    stop = time[-1] * 1e6
    for name, colour in (("ptat", "tab:red"), ("flat", "tab:blue")):
        whole.plot(centre, fractions[name], color=colour, linewidth=0.9, label=f"i_{name}")
        near.plot(centre, fractions[name], color=colour, linewidth=0.9,
                  label=f"i_{name}, 1% at {figures[f'{name}_settle_us']:.1f} µs")
        near.axvline(settled[name], color=colour, linestyle=":", linewidth=0.8)
    for axis in (whole, near):
        axis.axhspan(0.99, 1.01, color="green", alpha=0.2, linewidth=0)
        axis.axvline(STARTUP_LIMIT_US, color="black", linestyle="--", linewidth=0.8)
        axis.set_xlabel("time (µs)")
        axis.grid(alpha=0.3)
    whole.plot([], [], color="black", linestyle="--", linewidth=0.8, label="20 µs limit")
    whole.fill_between([], [], color="green", alpha=0.2, label="±1% band")
    whole.set_xlim(0, stop)
    whole.set_ylabel("current / final value")
    whole.legend(fontsize=6.5, loc="center left", handlelength=1.2)
    near.set_xlim(10, stop)
    near.set_ylim(0.93, 1.08)
    near.legend(fontsize=7, loc="lower right")
    for name, label, colour in (("gate_ptat", "PTAT", "tab:red"), ("gate_ctat", "CTAT", "tab:blue")):
        gates.plot(time * 1e6, columns[name], color=colour, linewidth=0.9,
                   label=f"{label}, 0.6 mV at {figures[f'{name}_settle_us']:.1f} µs")
    gates.axvline(STARTUP_LIMIT_US, color="black", linestyle="--", linewidth=0.8)
    gates.set_xlim(0, stop)
    gates.set_xlabel("time (µs)")
    gates.set_ylabel("filtered gate line (V)")
    gates.grid(alpha=0.3)
    gates.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Start-up from a 10 µs supply ramp (time from the ramp's start), {point} corner ({process}), "
                    f"{temp:g} C, {vdd:g} V\ntransistors with {described}\nfrom {run_name(folder.parents[2])}",
                    fontsize=8)
    figure.tight_layout()
    save(figure, "startup_currents.png")


PLOTS = {"ring": ring_f_against_i, "supply": reading_against_supply, "startup": startup_currents}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("file", nargs="?", help="data file, by default " + ", ".join(f"{key}: {value}" for key, value in DEFAULTS.items()))
    args = parser.parse_args(argv)
    try:
        PLOTS[args.plot](Path(args.file or ROOT / DEFAULTS[args.plot]))
    except PlotError as error:
        print(f"transistor_plots {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
