"""vbe_converter: OTA2, its loads and the cascoded R2 driver."""

import sys

from kit import Block, Mos, ota

# device sizes in um: (w, l, ng) per device, (w, l) per unit, (finger w, l, fingers per device) for pairs
OTA_INPUT_UNIT = (0.5, 8)
OTA_TAIL = (1, 4)
OTA_LOAD = (1.25, 2, 2)
DRIVER = (80, 8, 4)
CASCODE = (20, 2, 2)
CAP_SIDE = 35

block = Block("vbe_converter")

UNIT_PITCH = 9.7
NMOS_Y = 2.4
ROW_GAP = 1.0
PMOS_X = 0.8
CASCODE_X = 14.8

below = block.channel(0.0, ["vss", "ota_tail"])
between = block.channel(4.8, ["ota_diode", "pg_ctat", "r2_top", "vbe", "nb_tail", "pcas"])
lower_y = between.top + 1.2
lower_top = lower_y + max(OTA_LOAD[0], CASCODE[0] / CASCODE[2])
middle_tap_y = lower_top + ROW_GAP
middle = block.channel(middle_tap_y + 1.4, ["vdd", "r2_cascode", "pg_drive"])
upper_y = middle.top + 1.2
top_tap_y = upper_y + DRIVER[0] / DRIVER[2] + ROW_GAP
above = block.channel(top_tap_y + 1.6, ["vdd"])

# OTA2 with its loads in the lower PMOS row
nmos_right, loads = ota(block, 0.0, NMOS_Y, PMOS_X, lower_y, UNIT_PITCH, OTA_INPUT_UNIT, OTA_TAIL, OTA_LOAD,
                        lower=below, between=between, upper=middle, inputs=("r2_top", "vbe"),
                        output="pg_ctat", bias="nb_tail")

# substrate tie below the NMOS row
block.place("ptap1", 0, -1.8, w=f"{nmos_right:g}u", l="0.8u")
below.stub("vss", 3.0, -1.4)

# cascode XMCC in the lower row, drain in the middle
cascode = Mos(block, "pmos", CASCODE_X, lower_y, *CASCODE, gate_below=True)
middle.stub("r2_cascode", *cascode.top(0))
middle.stub("r2_cascode", *cascode.top(2))
between.stub("r2_top", *cascode.bottom(1))
between.stub("pcas", *cascode.gate)

# driver XMC above it
driver = Mos(block, "pmos", PMOS_X, upper_y, *DRIVER, gate_below=True)
for index in range(0, len(driver.strips), 2):
    above.stub("vdd", *driver.top(index))
for index in range(1, len(driver.strips), 2):
    middle.stub("r2_cascode", *driver.bottom(index))
middle.stub("pg_drive", *driver.gate)

# n-taps above each PMOS row, all in one NWell
pmos_right = max(driver.activ.right, cascode.activ.right)
block.place("ntap1", PMOS_X, middle_tap_y, w=f"{pmos_right - PMOS_X:g}u", l="1u")
middle.stub("vdd", loads.strips[1], middle_tap_y + 0.5)
block.place("ntap1", PMOS_X, top_tap_y, w=f"{pmos_right - PMOS_X:g}u", l="1u")
above.stub("vdd", driver.strips[0], top_tap_y + 0.5)
block.rect("NWell", PMOS_X - 0.5, lower_y - 0.6, pmos_right + 0.5, top_tap_y + 1.5)

# OTA2 compensation capacitor, top plate on vdd
CAP_X, CAP_Y = max(nmos_right, pmos_right) + 3.0, -1.8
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
for channel, net in [(above, "vdd"), (middle, "pg_drive"), (between, "pg_ctat"), (between, "pcas"),
                     (between, "vbe"), (between, "r2_top"), (between, "nb_tail"), (below, "vss")]:
    channel.reach(net, RIGHT)
    block.port(net, RIGHT, channel.y[net])

block.finish(left=-1.5)
block.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vbe_converter.gds")
