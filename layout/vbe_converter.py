"""vbe_converter: OTA2, its loads and the R2 driver."""

import sys

from kit import Block, Mos

block = Block("vbe_converter")

UNIT_PITCH = 9.7
NMOS_Y = 2.4
PMOS_Y = 10.8
PMOS_SHIFT = 0.8

below = block.channel(0.0, ["vss", "ota_tail"])
between = block.channel(4.8, ["ota_diode", "pg_ctat", "r2_top", "vbe", "nb_tail", "pg_drive"])
above = block.channel(23.2, ["vdd"])

# OTA2 input pair (ABBA, 0.5 um units) and tail
for slot, (drain, gate) in enumerate([("ota_diode", "r2_top"), ("pg_ctat", "vbe"),
                                      ("pg_ctat", "vbe"), ("ota_diode", "r2_top")]):
    unit = Mos(block, "nmos", slot * UNIT_PITCH, NMOS_Y, 0.5, 8)
    below.stub("ota_tail", *unit.bottom(0))
    between.stub(drain, *unit.top(1))
    between.stub(gate, *unit.gate)

tail = Mos(block, "nmos", 4 * UNIT_PITCH, NMOS_Y, 1, 4)
below.stub("ota_tail", *tail.bottom(0))
below.stub("vss", *tail.bottom(1))
between.stub("nb_tail", *tail.gate)

# substrate tie below the NMOS row
nmos_right = 4 * UNIT_PITCH + 4.68
block.place("ptap1", 0, -1.8, w=f"{nmos_right:g}u", l="0.8u")
below.stub("vss", 3.0, -1.4)

# OTA2 loads (ABBA, 1.3 um units) and the R2 driver, gates facing down
for slot, (drain, gate) in enumerate([("ota_diode", "ota_diode"), ("pg_ctat", "ota_diode"),
                                      ("pg_ctat", "ota_diode"), ("ota_diode", "ota_diode")]):
    unit = Mos(block, "pmos", slot * UNIT_PITCH + PMOS_SHIFT, PMOS_Y, 1.3, 8, gate_below=True)
    above.stub("vdd", *unit.top(0))
    between.stub(drain, *unit.bottom(1))
    between.stub(gate, *unit.gate)

driver = Mos(block, "pmos", 4 * UNIT_PITCH + PMOS_SHIFT, PMOS_Y, 20, 8, ng=2, gate_below=True)
above.stub("vdd", *driver.top(0))
above.stub("vdd", *driver.top(2))
between.stub("r2_top", *driver.bottom(1))
between.stub("pg_drive", *driver.gate)

# n-tap above the PMOS row, in one NWell with it
pmos_right = driver.activ.right
block.place("ntap1", 0, 21.6, w=f"{pmos_right:g}u", l="1u")
above.stub("vdd", 3.0, 22.1)
block.rect("NWell", -0.5, PMOS_Y - 0.6, pmos_right + 0.5, 23.1)

# OTA2 compensation capacitor, top plate on vdd
CAP_SIDE = 35.0
CAP_X, CAP_Y = pmos_right + 3.0, 21.0 - CAP_SIDE
block.place("cmim", CAP_X, CAP_Y, w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
block.via(3, CAP_X + 1.5, between.y["pg_ctat"])
block.via(4, CAP_X + 1.5, between.y["pg_ctat"])
between.reach("pg_ctat", CAP_X + 1.5)
stack_x = CAP_X + CAP_SIDE / 2
block.place("via_stack", stack_x, above.y["vdd"], b_layer="Metal3", t_layer="TopMetal1",
            vn_columns=2, vn_rows=2, vt2_columns=1, vt2_rows=1)
block.rect("TopMetal1", stack_x - 1.0, CAP_Y + CAP_SIDE / 2, stack_x + 1.0, above.y["vdd"] + 1.0)
above.reach("vdd", stack_x)

# ports on the right edge
RIGHT = CAP_X + CAP_SIDE + 2.0
for channel, net in [(above, "vdd"), (below, "vss"), (between, "vbe"), (between, "r2_top"),
                     (between, "pg_ctat"), (between, "pg_drive"), (between, "nb_tail")]:
    channel.reach(net, RIGHT)
    block.port(net, RIGHT, channel.y[net])

block.finish(left=-1.5)
block.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vbe_converter.gds")
