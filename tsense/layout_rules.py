"""LU.b and the wide-metal spacing rules of IHP SG13G2, measured on the flattened top cell of a GDS.

Usage: python3 -m tsense.layout_rules FILE.gds [FILE.gds ...]
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .waveform import MeasurementError

# Kit layer map (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

GDS_HEADER = b"\x00\x06\x00\x02"
TIE_REACH_UM = 20.0
DISK_SIDES = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    space_um: float
    width_um: float
    run_um: float
    skip_inductors: bool = False


UPPER_METALS = {2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}

WIDE_RULES = [
    WideRule("metal1_wide", METAL1, 0.22, 0.3, 1.0),
    WideRule("metal1_very_wide", METAL1, 0.6, 10.0, 10.0),
    *(rule for number, layer in UPPER_METALS.items() for rule in (
        WideRule(f"metal{number}_wide", layer, 0.24, 0.39, 1.0),
        WideRule(f"metal{number}_very_wide", layer, 0.6, 10.0, 10.0))),
    WideRule("topmetal2_wide", TOPMETAL2, 5.0, 5.0, 50.0, skip_inductors=True),
]


def load(path):
    """The layout of a GDS file and its one top cell."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            start = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if not start:
        raise MeasurementError(f"{path}: empty file")
    if start != GDS_HEADER:
        raise MeasurementError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: unreadable GDS ({error})") from error

    tops = layout.top_cells()
    if not tops:
        raise MeasurementError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise MeasurementError(f"{path}: several top cells ({names})")
    top = tops[0]
    if top.bbox().empty():
        raise MeasurementError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    """A polygon inscribed in a circle of the given radius in database units."""
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(disk(radius)).merged()


def latch_up(layout, top):
    """LU.b: N+ active in the substrate against the contacted substrate ties, in Euclidean distance."""
    dbu = layout.dbu
    activ, cont, psd, nwell = (flat(layout, top, layer) for layer in (ACTIV, CONT, PSD, NWELL))
    outside_pwell = nwell + flat(layout, top, PWELL_BLOCK)

    # We derive as the kit's deck does: N+ is Activ outside pSD and nSD block (7/21), a tie is Activ
    # inside pSD, and the substrate is everything outside NWell and PWell block (46/21). Unlike the
    # deck, a tie counts only where a Cont lands on it, and every part of an N+ shape is measured,
    # where the deck passes a whole shape once any part of it is in reach.
    nplus = (activ - psd - flat(layout, top, NSD_BLOCK) - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged().overlapping(cont)

    figures = {"lu_b_nplus_regions": nplus.count(), "lu_b_tie_regions": ties.count()}
    if nplus.is_empty():
        return figures | {"lu_b_violations": 0, "lu_b_worst_um": 0.0}
    if ties.is_empty():
        return figures | {"lu_b_violations": nplus.count(), "lu_b_worst_um": math.inf}

    limit = round(TIE_REACH_UM / dbu)
    violations = (nplus - reach(ties, limit)).merged()

    # Bisect on the reach for the farthest N+ point, to one database unit
    if violations.is_empty():
        near, far = 0, limit
    else:
        box = (nplus + ties).bbox()
        near, far = limit, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 2
    while far - near > 1:
        middle = (near + far) // 2
        if (nplus - reach(ties, middle)).is_empty():
            far = middle
        else:
            near = middle
    return figures | {"lu_b_violations": violations.count(), "lu_b_worst_um": far * dbu}


def wide_space(layout, top, rule):
    """Gaps narrower than the rule beside the parts of a line wider than its width, over a run above its limit."""
    dbu = layout.dbu
    metal = flat(layout, top, rule.layer).merged()
    candidates = metal - flat(layout, top, IND) if rule.skip_inductors else metal
    half = round(rule.width_um / 2 / dbu)
    wide = candidates.sized(-half).sized(half)

    # Check without shielding, because the wide part's own edges coincide with the metal's and
    # shield every gap between two wide lines. A gap seen from both sides gives two edge pairs, so
    # we count the merged markers instead.
    pairs = metal.separation_check(wide, round(rule.space_um / dbu), False, db.Region.Euclidian,
                                   None, round(rule.run_um / dbu) + 1, None, False)
    return pairs.polygons().merged().count()


def measure(path):
    """The cell name and the figures of one GDS file."""
    layout, top = load(path)
    figures = latch_up(layout, top)
    for rule in WIDE_RULES:
        figures[f"{rule.name}_space_violations"] = wide_space(layout, top, rule)
    counts = [value for name, value in figures.items() if name.endswith("_violations")]
    figures["rule_violations"] = sum(counts)
    return top.name, figures


def show(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv):
    if not argv:
        print("usage: python3 -m tsense.layout_rules FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2

    found = []
    try:
        for path in argv:
            found.append((path, *measure(path)))
    except MeasurementError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    prefixes = [re.sub(r"\W", "_", cell) + "_" if len(found) > 1 else "" for _, cell, _ in found]
    if len(set(prefixes)) < len(prefixes):
        print("layout_rules: two files share a top cell name", file=sys.stderr)
        return 1

    for (path, cell, figures), prefix in zip(found, prefixes):
        print(f"# {path}: top cell {cell}")
        for name, value in figures.items():
            print(f"{prefix}{name} = {show(value)}")
    if len(found) > 1:
        print(f"rule_violations = {sum(figures['rule_violations'] for _, _, figures in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
