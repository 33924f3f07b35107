"""startup: core-current sense, the three injection devices and their lifted source."""

import sys

from kit import Block, Mos

# device sizes (w, l) in um, still open to change
PULL_UP = (0.15, 40)
SENSE = (1, 4)
INJECT = (0.5, 4)
TIE = (2, 1)
LIFT = (1, 8)
SET = (0.3, 8)

block = Block("startup")

UNIT_GAP = 1.0
NMOS_Y = 2.0

below = block.channel(0.0, ["vss", "source"])

# NMOS row: sense, injection on the three lines, then the source's tie and diode
x = 0.0
units = {}
for name, size in [("sense", SENSE), ("pg_ptat", INJECT), ("pg_ctat", INJECT), ("pcas", INJECT),
                   ("tie", TIE), ("set", SET)]:
    units[name] = Mos(block, "nmos", x, NMOS_Y, *size)
    x = units[name].activ.right + UNIT_GAP
nmos_right = units["set"].activ.right

top_of_nmos = max(unit.gate[1] for unit in units.values()) + 0.6
between = block.channel(top_of_nmos, ["kick", "nb_tail", "pg_ptat", "pg_ctat", "pcas", "source", "vss"])

sense = units["sense"]
below.stub("vss", *sense.bottom(1))
between.stub("kick", *sense.top(0))
between.stub("nb_tail", *sense.gate)
for line in ["pg_ptat", "pg_ctat", "pcas"]:
    below.stub("source", *units[line].bottom(1))
    between.stub(line, *units[line].top(0))
    between.stub("kick", *units[line].gate)

tie = units["tie"]
below.stub("source", *tie.bottom(0))
below.stub("vss", *tie.bottom(1))
between.stub("kick", *tie.gate)

diode = units["set"]
below.stub("vss", *diode.bottom(1))
between.stub("source", *diode.top(0))
between.stub("source", *diode.gate)

# substrate tie below the NMOS row
block.place("ptap1", 0, -1.8, w=f"{nmos_right:g}u", l="0.8u")
below.stub("vss", 2.0, -1.4)

# pull-up and lift, gates facing down; offset so that their stubs clear the NMOS ones
pmos_y = between.top + 1.0
pull_up = Mos(block, "pmos", 0.8, pmos_y, *PULL_UP, gate_below=True)
between.stub("kick", *pull_up.bottom(1))
between.stub("vss", *pull_up.gate)
lift = Mos(block, "pmos", pull_up.activ.right + 1.5, pmos_y, *LIFT, gate_below=True)
between.stub("source", *lift.bottom(1))
between.stub("pg_ptat", *lift.gate)

# n-tap above the PMOS row, in one NWell with it
pmos_right = lift.activ.right
tap_y = max(pull_up.activ.top, lift.activ.top) + 1.0
above = block.channel(tap_y + 1.6, ["vdd"])
above.stub("vdd", *pull_up.top(0))
above.stub("vdd", *lift.top(0))
block.place("ntap1", 0, tap_y, w=f"{pmos_right:g}u", l="1u")
above.stub("vdd", 3.0, tap_y + 0.5)
block.rect("NWell", -0.5, pmos_y - 0.6, pmos_right + 0.5, tap_y + 1.5)

# ports on the right edge
RIGHT = max(pmos_right, nmos_right) + 2.0
for channel, net in [(above, "vdd"), (below, "vss"), (between, "pg_ptat"), (between, "pg_ctat"),
                     (between, "pcas"), (between, "nb_tail")]:
    channel.reach(net, RIGHT)
    block.port(net, RIGHT, channel.y[net])

block.finish(left=-1.5)
block.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/startup.gds")
