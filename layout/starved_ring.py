"""starved_ring: the five stages in a column on the fed rail vring, with a dummy row at each end."""

import sys

from kit import Block, Unit, label

# device sizes (w, l) in um
INVERTER = (1, 0.5)
LOAD = (0.3, 0.5)

block = Block("starved_ring")

ROWS = 7
PITCH_Y = 1.9
TAP_X = 0.0
OUT_X = 1.45
PMOS_X = 1.85
NMOS_X = 3.66
LOAD_X = 5.05
PTAP_X = 6.55
BOTTOM = -0.9
TOP = (ROWS - 1) * PITCH_Y + 1.8
OUT_WIRE = 0.2
NODE_WIRE = 0.16


def strip(x, y1, y2):
    block.rect("Metal1", x - 0.08, y1, x + 0.08, y2)


def bar(x1, x2, y, width=0.3):
    block.rect("Metal1", x1, y - width / 2, x2, y + width / 2)


def tie(unit):
    """Both strips onto the unit's own gate pad, which shorts the device."""
    for x in unit.strips:
        if unit.gate[1] < unit.activ.bottom:
            strip(x, unit.gate[1], unit.activ.bottom)
        else:
            strip(x, unit.activ.top, unit.gate[1])
    bar(unit.strips[0] - 0.08, unit.strips[-1] + 0.08, unit.gate[1])


# Row 0 and row 6 are dummies. Every row but the top one has its gates below, so the bar above row k
# joins stage k's drains to stage k+1's gates and to the buffer-input dummy of row k. Row 6 keeps its
# gates above, so that row 5's drains (out) meet no gate there.
rows = []
for row in range(ROWS):
    y = row * PITCH_Y
    gate_below = row < ROWS - 1
    pmos = Unit(block, "pmos", PMOS_X, y, *INVERTER, gate_below=gate_below)
    nmos = Unit(block, "nmos", NMOS_X, y, *INVERTER, gate_below=gate_below)
    # the buffer-input dummy sits high in its row, so that its gate pad lands on the bar above
    load = Unit(block, "nmos", LOAD_X, y + PITCH_Y - 0.66 - LOAD[0], *LOAD)
    rows.append((pmos, nmos, load))

    # rails at mid-row
    middle = y + INVERTER[0] / 2
    bar(TAP_X + 0.5, pmos.strips[0], middle)
    bar(nmos.strips[1], PTAP_X + 0.4, middle)
    for x in load.strips:
        strip(x, middle, load.activ.bottom)

    if row in (0, ROWS - 1):
        tie(pmos)
        tie(nmos)
    if row in (0, ROWS - 2, ROWS - 1):
        tie(load)

# stage nodes n1 to n4
for row in range(1, ROWS - 2):
    pmos, nmos, load = rows[row]
    above_pmos, above_nmos, _ = rows[row + 1]
    y = above_pmos.gate[1]
    strip(pmos.strips[1], pmos.activ.top, y)
    strip(nmos.strips[0], nmos.activ.top, y)
    bar(above_pmos.gate[0] - 0.25, load.gate[0] + 0.25, y, NODE_WIRE)

    # Full width between each gate pad and its drain strip, because the thin wire leaves M1.b notches there.
    bar(above_pmos.gate[0] - 0.25, pmos.strips[1] + 0.08, y)
    bar(nmos.strips[0] - 0.08, above_nmos.gate[0] + 0.25, y)

# out: stage 5's drains, stage 1's gates and the feedback on Metal2 up to the top edge
pmos, nmos, _ = rows[ROWS - 2]
drain_y = pmos.activ.top + 0.33
strip(pmos.strips[1], pmos.activ.top, drain_y)
strip(nmos.strips[0], nmos.activ.top, drain_y)
bar(OUT_X - 0.2, nmos.strips[0] + 0.08, drain_y, NODE_WIRE)
first_pmos, first_nmos, _ = rows[1]
gate_y = first_pmos.gate[1]
bar(OUT_X - 0.2, first_nmos.gate[0] + 0.25, gate_y, NODE_WIRE)
bar(first_pmos.gate[0] - 0.25, first_pmos.gate[0] + 0.25, gate_y)
for y in (gate_y, drain_y):
    block.via(1, OUT_X, y)
block.rect("Metal2", OUT_X - OUT_WIRE / 2, gate_y, OUT_X + OUT_WIRE / 2, TOP + 0.24)

# One pSD over the PMOS column, because the devices' own pSD leave notches between rows.
first, last = rows[0][0].activ, rows[-1][0].activ
block.rect("pSD", first.left - 0.18, first.bottom - 0.3, first.right + 0.18, last.top + 0.3)

# n-tap column in the vring well, substrate tie column on the far side
height = TOP - BOTTOM
block.place("ntap1", TAP_X, BOTTOM, w="1u", l=f"{height:g}u")
block.rect("NWell", TAP_X - 0.24, BOTTOM - 0.24, first.right + 0.31, TOP + 0.24)
block.place("ptap1", PTAP_X, BOTTOM, w="0.8u", l=f"{height:g}u")

# ports; the pair is mirrored about x = 7.35, where the two substrate tie columns merge
label(block, "vring", "Metal1", TAP_X + 0.5, BOTTOM + 0.4)
label(block, "vss", "Metal1", PTAP_X + 0.4, BOTTOM + 0.4)
label(block, "out", "Metal2", OUT_X, TOP + 0.14)

block.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/starved_ring.gds")
