"""dvbe_core: npn13G2 array, R1/R2 rhigh array, OTA1 and the cascoded PMOS pair."""

import sys

from kit import Block, Mos, Pair, ota

# device sizes in um: (w, l) per device or unit, (finger w, l, fingers per device) for pairs
OTA_INPUT_UNIT = (4, 8)
OTA_TAIL = (4, 4)
OTA_LOAD = (10, 8, 4)
PAIR = (16, 8, 4)
CASCODE_UNIT = (8, 2)
RES_UNIT = (0.5, 4)
CAP_SIDE = 18

block = Block("dvbe_core")

# npn13G2 array
NPN_PITCH_X = 7.4
NPN_PITCH_Y = 7.8
Q2_TRACK = 2.0
Q1_TRACK = 2.8
STRAP_X = 0.75

bottom_ties = block.channel(-7.0, ["vss"])
array_right = 4 * NPN_PITCH_X
for i in range(5):
    for j in range(5):
        x, y = i * NPN_PITCH_X, j * NPN_PITCH_Y
        npn = block.place("npn13G2", x, y)
        if (i, j) == (0, 0) and abs(npn.box.width() - 6.7) > 0.01:
            raise RuntimeError("unexpected npn13G2 size")

        # emitter to the column's Metal4
        block.via(2, x, y)
        block.via(3, x, y)

        # collector and base joined by a Metal1 strap beside the emitter
        strap = x + STRAP_X
        active = 1 <= i <= 3 and 1 <= j <= 3
        if not active:
            block.rect("Metal1", strap - 0.15, y - 1.26, strap + 0.15, y + 1.25)
            block.via(1, strap, y)
            continue
        net, track = ("vbe", Q1_TRACK) if (i, j) == (2, 2) else ("q2", Q2_TRACK)
        block.rect("Metal1", strap - 0.15, y - 1.26, strap + 0.15, y + track + 0.15)
        block.via(1, strap, y + track)
        block.via(2, strap, y + track)

for j in (1, 2, 3):
    block.track("q2", j * NPN_PITCH_Y + Q2_TRACK, NPN_PITCH_X + STRAP_X, 3 * NPN_PITCH_X + STRAP_X)
block.track("vbe", 2 * NPN_PITCH_Y + Q1_TRACK, 2 * NPN_PITCH_X + STRAP_X, 2 * NPN_PITCH_X + STRAP_X)

# emitter columns down to the vss track
vss_track = bottom_ties.y["vss"]
for i in range(5):
    x = i * NPN_PITCH_X
    block.rect("Metal4", x - 0.15, vss_track - 0.15, x + 0.15, 4 * NPN_PITCH_Y + 0.15)
    block.via(3, x, vss_track)
    bottom_ties.reach("vss", x)

# substrate ties around the array
block.place("ptap1", -3.35, -5.2, w=f"{array_right + 6.7:g}u", l="1u")
for i in range(4):
    bottom_ties.stub("vss", (i + 0.5) * NPN_PITCH_X, -4.7)
side_height = 4 * NPN_PITCH_Y + 6.9
for x in (-5.0, array_right + 4.35):
    block.place("ptap1", x, -3.3, w="1u", l=f"{side_height:g}u")
    bottom_ties.stub("vss", x + 0.5, -2.9)

# R1 and R2 units, dummies at both ends
RES_PITCH = 1.6
RES_Y = 39.7
HEAD_LOW = RES_Y - 0.28
HEAD_HIGH = RES_Y + RES_UNIT[1] + 0.28

below_res = block.channel(35.5, ["vss", "q2", "r1_top", "r2_top"])
above_res = block.channel(44.9, ["r1_mid", "vss", "ota_tail"])

# R1 units sit 6.5 pitches either side of the centre, which also matches R2's spread about it
R1_POSITIONS = (5, 18)
R2_POSITIONS = [p for p in range(1, 23) if p not in R1_POSITIONS]
for p in range(24):
    block.place("rhigh", p * RES_PITCH, RES_Y, w=f"{RES_UNIT[0]:g}u", l=f"{RES_UNIT[1]:g}u")


def head(p):
    return p * RES_PITCH + RES_UNIT[0] / 2


for p in (0, 23):
    below_res.stub("vss", head(p), HEAD_LOW)
    above_res.stub("vss", head(p), HEAD_HIGH)

below_res.stub("r1_top", head(R1_POSITIONS[0]), HEAD_LOW)
above_res.stub("r1_mid", head(R1_POSITIONS[0]), HEAD_HIGH)
above_res.stub("r1_mid", head(R1_POSITIONS[1]), HEAD_HIGH)
below_res.stub("q2", head(R1_POSITIONS[1]), HEAD_LOW)

# R2 chain: each unit turns at the head it shares with the next one
below_res.stub("r2_top", head(R2_POSITIONS[0]), HEAD_LOW)
for k in range(len(R2_POSITIONS) - 1):
    here, after = R2_POSITIONS[k], R2_POSITIONS[k + 1]
    y = HEAD_HIGH if k % 2 == 0 else HEAD_LOW
    if after == here + 1:
        block.rect("Metal1", head(here), y - 0.13, head(after), y + 0.13)
    else:
        # hop over the R1 unit on Metal3, clear of that unit's own Metal2 stub
        for p in (here, after):
            block.via(1, head(p), y)
            block.via(2, head(p), y)
        block.rect("Metal3", head(here), y - 0.15, head(after), y + 0.15)
below_res.stub("vss", head(R2_POSITIONS[-1]), HEAD_LOW)

# substrate tie under the OTA row
block.place("ptap1", 0, 45.6, w="44u", l="0.8u")
above_res.stub("vss", 41.5, 46.0)

# OTA1 and the cascodes in the lower PMOS row, the pair in the upper one
UNIT_PITCH = 9.7
NMOS_Y = 48.0
ROW_GAP = 1.0
CASCODE_PITCH = 3.6

between = block.channel(53.6, ["ota_diode", "pg_ptat", "r1_top", "vbe", "nb_tail", "pcas"])
lower_y = between.top + 1.2
lower_top = lower_y + max(OTA_LOAD[0], CASCODE_UNIT[0])
middle_tap_y = lower_top + ROW_GAP
middle = block.channel(middle_tap_y + 1.4, ["vdd", "m1", "m2", "pg_core"])
upper_y = middle.top + 1.2
top_tap_y = upper_y + PAIR[0] + ROW_GAP
top_ties = block.channel(top_tap_y + 1.6, ["vdd"])

nmos_right, loads = ota(block, 0.0, NMOS_Y, 0.8, lower_y, UNIT_PITCH, OTA_INPUT_UNIT, OTA_TAIL, OTA_LOAD,
                        lower=above_res, between=between, upper=middle, inputs=("r1_top", "vbe"),
                        output="pg_ptat", bias="nb_tail")

# cascodes XMC1/XMC2 in A B B A units
x = loads.activ.right + 1.5
for source, drain in [("m1", "vbe"), ("m2", "r1_top"), ("m2", "r1_top"), ("m1", "vbe")]:
    unit = Mos(block, "pmos", x, lower_y, *CASCODE_UNIT, gate_below=True)
    middle.stub(source, *unit.top(0))
    between.stub(drain, *unit.bottom(1))
    between.stub("pcas", *unit.gate)
    x += CASCODE_PITCH
pmos_right = unit.activ.right

# pair XM1/XM2 above, right-aligned with the cascodes
pair = Pair(block, "pmos", pmos_right - Pair.width(block, "pmos", *PAIR), upper_y, *PAIR, gate_below=True)
for index in pair.sources:
    top_ties.stub("vdd", *pair.top(index))
for side, net in (("a", "m1"), ("b", "m2")):
    for index in pair.drains[side]:
        middle.stub(net, *pair.bottom(index))
middle.stub("pg_core", *pair.gate)

# n-taps above each PMOS row, all in one NWell
pmos_left = loads.activ.left
block.place("ntap1", pmos_left, middle_tap_y, w=f"{pmos_right - pmos_left:g}u", l="1u")
middle.stub("vdd", loads.strips[1], middle_tap_y + 0.5)
block.place("ntap1", pair.activ.left, top_tap_y, w=f"{pair.activ.width():g}u", l="1u")
top_ties.stub("vdd", pair.strips[1], top_tap_y + 0.5)
block.rect("NWell", pmos_left - 0.5, lower_y - 0.6, pmos_right + 0.5, top_tap_y + 1.5)

# OTA1 dominant-pole capacitor, top plate on vdd
CAP_X, CAP_Y = 50.0, 40.0
block.place("cmim", CAP_X, CAP_Y, w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
block.via(3, CAP_X + 1.5, between.y["pg_ptat"])
block.via(4, CAP_X + 1.5, between.y["pg_ptat"])
between.reach("pg_ptat", CAP_X + 1.5)
stack_x = CAP_X + CAP_SIDE / 2
block.place("via_stack", stack_x, top_ties.y["vdd"], b_layer="Metal3", t_layer="TopMetal1",
            vn_columns=2, vn_rows=2, vt2_columns=1, vt2_rows=1)
block.rect("TopMetal1", stack_x - 1.0, CAP_Y + CAP_SIDE / 2, stack_x + 1.0, top_ties.y["vdd"] + 1.0)
top_ties.reach("vdd", stack_x)

# ports on the right edge
RIGHT = pmos_right + 2.0
for channel, net in [(top_ties, "vdd"), (middle, "pg_core"), (between, "pg_ptat"), (between, "pcas"),
                     (between, "vbe"), (between, "nb_tail"), (below_res, "r2_top")]:
    channel.reach(net, RIGHT)
    block.port(net, RIGHT, channel.y[net])
bottom_ties.reach("vss", RIGHT)
block.port("vss", RIGHT, bottom_ties.y["vss"])

block.finish(left=-5.5)
block.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dvbe_core.gds")
