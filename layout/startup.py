"""startup: core-current sense and the injection pair on both gate lines."""

import sys

from kit import Block, Mos

# device sizes (w, l) in um, still open to change
PULL_UP = (0.15, 40)
SENSE = (1, 4)
INJECT = (0.5, 4)

block = Block("startup")

UNIT_GAP = 1.0
NMOS_Y = 2.0

below = block.channel(0.0, ["vss"])

# sense device, then the injection pair side by side
x = 0.0
sense = Mos(block, "nmos", x, NMOS_Y, *SENSE)
x = sense.activ.right + UNIT_GAP
inject = []
for _ in range(2):
    unit = Mos(block, "nmos", x, NMOS_Y, *INJECT)
    inject.append(unit)
    x = unit.activ.right + UNIT_GAP
nmos_right = inject[-1].activ.right

top_of_nmos = max(unit.gate[1] for unit in [sense] + inject) + 0.6
between = block.channel(top_of_nmos, ["kick", "nb_tail", "pg_ptat", "pg_ctat", "vss"])

below.stub("vss", *sense.bottom(1))
between.stub("kick", *sense.top(0))
between.stub("nb_tail", *sense.gate)
for unit, line in zip(inject, ["pg_ptat", "pg_ctat"]):
    below.stub("vss", *unit.bottom(1))
    between.stub(line, *unit.top(0))
    between.stub("kick", *unit.gate)

# substrate tie below the NMOS row
block.place("ptap1", 0, -1.8, w=f"{nmos_right:g}u", l="0.8u")
below.stub("vss", 2.0, -1.4)

# pull-up, gate facing down; offset so that its stubs clear the NMOS ones
pmos_y = between.top + 1.0
pull_up = Mos(block, "pmos", 0.8, pmos_y, *PULL_UP, gate_below=True)
between.stub("kick", *pull_up.bottom(1))
between.stub("vss", *pull_up.gate)

# n-tap above the pull-up, in one NWell with it
pmos_right = pull_up.activ.right
tap_y = pull_up.activ.top + 1.0
above = block.channel(tap_y + 1.6, ["vdd"])
above.stub("vdd", *pull_up.top(0))
block.place("ntap1", 0, tap_y, w=f"{pmos_right:g}u", l="1u")
above.stub("vdd", 3.0, tap_y + 0.5)
block.rect("NWell", -0.5, pmos_y - 0.6, pmos_right + 0.5, tap_y + 1.5)

# ports on the right edge
RIGHT = pmos_right + 2.0
for channel, net in [(above, "vdd"), (below, "vss"), (between, "pg_ptat"), (between, "pg_ctat"),
                     (between, "nb_tail")]:
    channel.reach(net, RIGHT)
    block.port(net, RIGHT, channel.y[net])

block.finish(left=-1.5)
block.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/startup.gds")
