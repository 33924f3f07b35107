"""ring_buffer: level restorer and two inverters, drawn to sit above its starved_ring."""

import sys

from kit import Block, Unit, label

# device sizes (w, l) in um
INPUT = (0.3, 0.5)
LOAD = (0.7, 5)
SKEWED_N = (0.4, 0.13)
SKEWED_P = (0.15, 0.4)
OUTPUT_N = (0.3, 0.13)
OUTPUT_P = (0.6, 0.13)

block = Block("ring_buffer")

# in sits at the x of starved_ring's out
IN_X = 1.45
LEFT = -2.9
# The NWell's right edge lands on the pair's mirror axis, where it merges with the twin buffer's.
RIGHT = 7.11
NMOS_TOP = 1.6
LINK_Y = NMOS_TOP + 1.0
PMOS_Y = NMOS_TOP + 2.0
NTAP_Y = PMOS_Y + 1.05
LOAD_RIGHT = 2.9
INPUT_X = 1.85
SKEWED_X = 3.5
OUTPUT_X = 5.2
NODE_WIRE = 0.2

# drain strip from the PCell's origin at l = 0.4
SKEWED_P_DRAIN = 0.99


def rect(layer, x1, y1, x2, y2):
    block.rect(layer, x1, y1, x2, y2)


def vertical(layer, x, y1, y2, width=0.16):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(layer, x1, x2, y, width=NODE_WIRE):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


# NMOS row with tops aligned, gates above
input_n = Unit(block, "nmos", INPUT_X, NMOS_TOP - INPUT[0], *INPUT, pad=0.3)
skewed_n = Unit(block, "nmos", SKEWED_X, NMOS_TOP - SKEWED_N[0], *SKEWED_N, pad=0.3)
output_n = Unit(block, "nmos", OUTPUT_X, NMOS_TOP - OUTPUT_N[0], *OUTPUT_N, pad=0.3)

# PMOS row with bottoms aligned, gates below; each drain strip above its NMOS twin's
skewed_p = Unit(block, "pmos", skewed_n.strips[1] - SKEWED_P_DRAIN, PMOS_Y, *SKEWED_P, gate_below=True,
                pad=0.3)
output_p = Unit(block, "pmos", OUTPUT_X, PMOS_Y, *OUTPUT_P, gate_below=True, pad=0.3)

# load at the left end of the PMOS row, its right strip on mid; its Activ is l + 0.68 um long
load = Unit(block, "pmos", LOAD_RIGHT - LOAD[1] - 0.68, PMOS_Y, *LOAD, gate_below=True)

# rails: NMOS sources down to the substrate tie, PMOS sources onto the n-tap
block.place("ptap1", LEFT, 0.0, w=f"{RIGHT - LEFT:g}u", l="0.8u")
for unit in (input_n, skewed_n, output_n):
    vertical("Metal1", unit.strips[0], 0.4, unit.activ.bottom)
block.place("ntap1", LEFT, NTAP_Y, w=f"{RIGHT - LEFT:g}u", l="1u")
for unit in (load, skewed_p, output_p):
    vertical("Metal1", unit.strips[0], unit.activ.top, NTAP_Y + 0.5)
rect("NWell", LEFT - 0.24, PMOS_Y - 0.31, RIGHT + 0.24, NTAP_Y + 1.24)

# in: Metal2 from the bottom edge onto the input gate
in_y = input_n.gate[1]
horizontal("Metal1", IN_X - 0.2, input_n.gate[0] + 0.15, in_y, 0.3)
block.via(1, IN_X, in_y)
vertical("Metal2", IN_X, -0.03, in_y, 0.2)

# mid: input drain, load drain, and the skewed inverter's gates
gate_x = round((skewed_n.gate[0] + skewed_p.gate[0]) / 2, 2)
vertical("Metal1", gate_x, skewed_n.gate[1], skewed_p.gate[1], NODE_WIRE)
vertical("Metal1", input_n.strips[1], input_n.activ.top, LINK_Y)
vertical("Metal1", load.strips[1], LINK_Y, load.activ.bottom)
horizontal("Metal1", load.strips[1] - 0.08, gate_x, LINK_Y)

# restored: skewed drains on Metal2, then across to the output inverter's gates
drain_x = skewed_n.strips[1]
low_via = skewed_n.activ.top - 0.2
high_via = skewed_p.activ.top + 0.3
vertical("Metal1", drain_x, skewed_p.activ.top, high_via)
block.via(1, drain_x, low_via)
block.via(1, drain_x, high_via)
vertical("Metal2", drain_x, low_via, high_via, 0.2)
output_gate_x = output_n.gate[0]
vertical("Metal1", output_gate_x, output_n.gate[1], output_p.gate[1], NODE_WIRE)
turn_x = output_gate_x - 0.3
horizontal("Metal1", turn_x, output_gate_x, LINK_Y)
block.via(1, turn_x, LINK_Y)
horizontal("Metal2", drain_x, turn_x, LINK_Y)

# out: output drains, on Metal2 up to the top edge
TOP = NTAP_Y + 1.24
out_x = output_n.strips[1]
block.via(1, out_x, output_n.activ.top - 0.2)
block.via(1, out_x, output_p.activ.top - 0.3)
vertical("Metal2", out_x, output_n.activ.top - 0.4, TOP, 0.2)

# pbias: the load's gate pad out to the left edge
horizontal("Metal1", LEFT, load.gate[0], load.gate[1], 0.3)

# ports
label(block, "in", "Metal2", IN_X, 0.1)
label(block, "vss", "Metal1", LEFT + 0.4, 0.4)
label(block, "vdd", "Metal1", LEFT + 0.4, NTAP_Y + 0.5)
label(block, "out", "Metal2", out_x, TOP - 0.1)
label(block, "pbias", "Metal1", LEFT + 0.1, load.gate[1])

block.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring_buffer.gds")
