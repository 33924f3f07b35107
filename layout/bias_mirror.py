"""bias_mirror: the copy row about one centroid, its cascodes, pcas, the rhigh column and the cap_cmim filters."""

import sys

from kit import Block, Mos, WIRE

# unit sizes (w, l) in um, one schematic finger each
# Units keep the schematic's finger width, because 7.83u units in place of 11.75u ones read the PTAT
# copy 1.5% high through the narrow-width shift of the threshold.
PTAT = (11.75, 8)         # XMPTAT, 4 units
FLAT_P = (7.95, 8)        # XMFLAT_P, 2 units
NB_P = (8, 8)             # XMNB_P, 2 units
FLAT_C = (13.8, 8)        # XMFLAT_C, 2 units
COPY_DUMMY = (11.75, 8)
PTAT_C = (5.875, 2)       # XMPTAT_C, 2 units
FLAT_CC = (5.45, 2)       # XMFLAT_CC, 2 units
NB_C = (4, 2)             # XMNB_C
CASCODE_DUMMY = (5.875, 2)
CAS_D = (1, 10)
CAS_N = (1, 8)
NB_N = (1, 4)
RES_W = 0.5

# copy row: A PTAT, B FLAT_P, C NB_P, D FLAT_C, X dummy, mirror-symmetric about its centre
COPY_ORDER = "XDABACCABADX"
COPY_UNITS = {
    "A": (PTAT, "ptat_lower", "pgf_ptat"),
    "B": (FLAT_P, "flat_lower", "pgf_ptat"),
    "C": (NB_P, "nb_lower", "pgf_ptat"),
    "D": (FLAT_C, "flat_lower", "pgf_ctat"),
}
# cascode row: P PTAT_C, F FLAT_CC, N NB_C
CASCODE_ORDER = "XPFNFPX"
CASCODE_UNITS = {
    "P": (PTAT_C, "ptat_lower", "ptat_copy"),
    "F": (FLAT_CC, "flat_lower", "flat_copy"),
    "N": (NB_C, "nb_lower", "nb_diode"),
}
# rhigh column, left to right: (name, l, bottom net, top net)
RESISTORS = [
    ("XRD_ptat", 10, "ptat_drain", "i_ptat"),
    ("XRD_flat", 10, "flat_drain", "i_flat"),
    ("XRF_ptat", 26, "pg_ptat", "pgf_ptat"),
    ("XRF_ctat", 34, "pg_ctat", "pgf_ctat"),
    ("XRNB", 30, "nb_tail", "nb_diode"),
    ("XRB_ptat", 31, "pcas", "pbias_ptat"),
    ("XRB_flat", 31, "pcas", "pbias_flat"),
]

COPY_PITCH = 9.4
CASCODE_PITCH = 4.7
RES_PITCH = 1.6
CAP_GAP = 3.0
LANE_GAP = 5.0
CAP_MARGIN = 3.0
PLATE_INSET = 1.5

block = Block("bias_mirror")


def tie_gate_to_source(unit):
    """Join a dummy's gate pad, below its Activ, to its left strip on Metal1."""
    x, y = unit.gate
    left = unit.activ.left + 0.07
    block.rect("Metal1", left, y - 0.15, x, y + 0.15)
    block.rect("Metal1", left, y - 0.15, left + 0.27, unit.activ.bottom + 0.3)


def plate_riser(channel, net, x, plate_y, plate=True):
    """Metal4 from the net's track to a via4 in a cap's bottom plate (Metal5)."""
    track = channel.y[net]
    channel.reach(net, x)
    block.via(3, x, track)
    block.rect("Metal4", x - WIRE / 2, min(track, plate_y) - WIRE / 2, x + WIRE / 2, max(track, plate_y) + WIRE / 2)
    if plate:
        block.via(4, x, plate_y)


def top_plate_stack(channel, net, x, plate_y):
    """Via stack from the net's track to TopMetal1 and a TopMetal1 strip into a cap's top plate."""
    track = channel.y[net]
    channel.reach(net, x)
    block.place("via_stack", x, track, b_layer="Metal3", t_layer="TopMetal1",
                vn_columns=2, vn_rows=2, vt2_columns=1, vt2_rows=1)
    block.rect("TopMetal1", x - 1.0, min(track, plate_y) - 1.0, x + 1.0, max(track, plate_y) + 1.0)


def cap(x, y, side):
    block.place("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")
    return x, y, side


# south channel, substrate tie, the tail diode and the pcas sink
south = block.channel(0.0, ["vss", "pg_ptat", "pg_ctat", "pcas", "nb_tail", "ptat_drain", "flat_drain", "i_flat"])
TIE_Y = south.top + 0.8
NMOS_Y = TIE_Y + 1.8

nb_n = Mos(block, "nmos", 2.0, NMOS_Y, *NB_N)
cas_n = Mos(block, "nmos", nb_n.activ.right + 3.0, NMOS_Y, *CAS_N)
low = block.channel(max(nb_n.gate[1], cas_n.gate[1]) + 0.75,
                    ["nb_diode", "nb_tail", "pcas", "ptat_copy", "flat_copy"])
south.stub("vss", *nb_n.bottom(0))
low.stub("nb_diode", *nb_n.top(1))
low.stub("nb_diode", *nb_n.gate)
south.stub("vss", *cas_n.bottom(0))
low.stub("pcas", *cas_n.top(1))
low.stub("nb_tail", *cas_n.gate)

# cascode row under the copies' centroid, gates down, then the pcas diode
CASCODE_Y = low.top + 1.2
copy_width = (len(COPY_ORDER) - 1) * COPY_PITCH + 8.68
cascode_width = (len(CASCODE_ORDER) - 1) * CASCODE_PITCH + 2.68
cascode_left = round(copy_width / 2 - cascode_width / 2, 1)
cascodes = []
for slot, kind in enumerate(CASCODE_ORDER):
    size = CASCODE_DUMMY if kind == "X" else CASCODE_UNITS[kind][0]
    cascodes.append((kind, Mos(block, "pmos", cascode_left + slot * CASCODE_PITCH, CASCODE_Y, *size,
                               gate_below=True)))
cas_d = Mos(block, "pmos", cascodes[-1][1].activ.right + 1.5, CASCODE_Y, *CAS_D, gate_below=True)
cascode_top = max(unit.activ.top for _, unit in cascodes)
cascode_right = cas_d.activ.right

CASCODE_TAP_Y = cascode_top + 1.0
mid = block.channel(CASCODE_TAP_Y + 1.4, ["vdd", "ptat_lower", "flat_lower", "nb_lower", "pgf_ptat", "pgf_ctat"])

for kind, unit in cascodes:
    if kind == "X":
        tie_gate_to_source(unit)
        mid.stub("vdd", *unit.top(0))
        mid.stub("vdd", *unit.top(1))
        continue
    _, source, drain = CASCODE_UNITS[kind]
    mid.stub(source, *unit.top(0))
    low.stub(drain, *unit.bottom(1))
    low.stub("pcas", *unit.gate)
mid.stub("vdd", *cas_d.top(0))
low.stub("pcas", *cas_d.bottom(1))
low.stub("pcas", *cas_d.gate)

# copy row, gates down
COPY_Y = mid.top + 1.2
copies = []
for slot, kind in enumerate(COPY_ORDER):
    size = COPY_DUMMY if kind == "X" else COPY_UNITS[kind][0]
    copies.append((kind, Mos(block, "pmos", slot * COPY_PITCH, COPY_Y, *size, gate_below=True)))
copy_top = max(unit.activ.top for _, unit in copies)
copy_right = copies[-1][1].activ.right

COPY_TAP_Y = copy_top + 1.0

# rhigh column right of the rows, heads below and above
RES_X = copy_right + 3.0
RES_Y = NMOS_Y
res_top = RES_Y + max(length for _, length, _, _ in RESISTORS)
north = block.channel(max(COPY_TAP_Y + 1.6, res_top + 1.0),
                      ["vdd", "vss", "pgf_ptat", "pgf_ctat", "i_ptat", "i_flat", "nb_diode", "pbias_ptat",
                       "pbias_flat", "pcas"])

for kind, unit in copies:
    north.stub("vdd", *unit.top(0))
    if kind == "X":
        tie_gate_to_source(unit)
        north.stub("vdd", *unit.top(1))
        continue
    _, drain, gate = COPY_UNITS[kind]
    mid.stub(drain, *unit.bottom(1))
    mid.stub(gate, *unit.gate)

for index, (_, length, bottom_net, top_net) in enumerate(RESISTORS):
    x = RES_X + index * RES_PITCH
    block.place("rhigh", x, RES_Y, w=f"{RES_W:g}u", l=f"{length:g}u")
    south.stub(bottom_net, x + RES_W / 2, RES_Y - 0.28)
    north.stub(top_net, x + RES_W / 2, RES_Y + length + 0.28)
res_right = RES_X + (len(RESISTORS) - 1) * RES_PITCH + RES_W

# substrate tie under the NMOS and the resistors
block.place("ptap1", 0, TIE_Y, w=f"{res_right:g}u", l="0.8u")
for x in (1.0, RES_X - 1.0):
    south.stub("vss", x, TIE_Y + 0.4)

# n-taps above each PMOS row, all in one NWell
block.place("ntap1", cascode_left, CASCODE_TAP_Y, w=f"{cascode_right - cascode_left:g}u", l="1u")
mid.stub("vdd", cascode_left + 1.2, CASCODE_TAP_Y + 0.5)
block.place("ntap1", 0, COPY_TAP_Y, w=f"{copy_right:g}u", l="1u")
north.stub("vdd", 2.0, COPY_TAP_Y + 0.5)
block.rect("NWell", -0.5, CASCODE_Y - 0.6, copy_right + 0.5, COPY_TAP_Y + 1.5)

# Metal4 trunks of finish() sit left of x = -1.5, one per net that spans channels
CAP_LEFT = -12.0

# upper caps: gate filters, i_ptat's rail cap, and three small vdd caps above them
# Every plate is reached from the band beside it or along a gap, so that no route crosses a cap of
# another net. The stacked caps' bottom plates come down the gaps on Metal4.
upper_y = north.top + CAP_MARGIN
cf_ctat = cap(CAP_LEFT, upper_y, 73)
cf_ptat = cap(cf_ctat[0] + 73 + CAP_GAP, upper_y, 52)
co_ptat = cap(cf_ptat[0] + 52 + LANE_GAP, upper_y, 45)
cb_ptat = cap(cf_ptat[0] + 52 - 18, upper_y + 52 + CAP_GAP, 18)
ccas = cap(co_ptat[0], upper_y + 45 + CAP_GAP, 20)
cb_flat = cap(co_ptat[0] + 45 - 18, upper_y + 45 + CAP_GAP, 18)

top_plate_stack(north, "vdd", cf_ctat[0] + 30, upper_y)
plate_riser(north, "pgf_ctat", cf_ctat[0] + 50, upper_y + PLATE_INSET)
plate_riser(north, "pgf_ptat", cf_ptat[0] + 26, upper_y + PLATE_INSET)
top_plate_stack(north, "i_ptat", co_ptat[0] + 15, upper_y)
plate_riser(north, "vss", co_ptat[0] + 35, upper_y + PLATE_INSET)

# vdd top plates joined on TopMetal1 across the gaps
block.rect("TopMetal1", cf_ptat[0] - 4, upper_y + 20, cf_ptat[0] + 1, upper_y + 30)
block.rect("TopMetal1", cb_ptat[0] + 4, upper_y + 51, cb_ptat[0] + 14, cb_ptat[1] + 1)
block.rect("TopMetal1", cb_ptat[0] + 17, ccas[1] + 6, ccas[0] + 1, ccas[1] + 12)
block.rect("TopMetal1", ccas[0] + 19, ccas[1] + 4, cb_flat[0] + 1, ccas[1] + 12)


def lane(net, plate_x, plate_y, lane_x):
    """Metal4 from a stacked cap's bottom plate along a gap down to the net's north track."""
    block.via(4, plate_x, plate_y)
    block.rect("Metal4", min(plate_x, lane_x) - WIRE / 2, plate_y - WIRE / 2,
               max(plate_x, lane_x) + WIRE / 2, plate_y + WIRE / 2)
    plate_riser(north, net, lane_x, plate_y, plate=False)


gap_left = cf_ptat[0] + 52
lane("pbias_ptat", cb_ptat[0] + 18 - PLATE_INSET, cb_ptat[1] + PLATE_INSET, gap_left + 1.8)
lane("pcas", ccas[0] + PLATE_INSET, ccas[1] + PLATE_INSET, gap_left + 3.2)
lane("pbias_flat", cb_flat[0] + 18 - PLATE_INSET, cb_flat[1] + PLATE_INSET, co_ptat[0] + 45 + 2.0)

# lower caps: the copies' drain caps, i_flat's rail cap and the tail cap, bottom plates on vss
lower_top = south.bottom - CAP_MARGIN
cd_ptat = cap(CAP_LEFT, lower_top - 36, 36)
cd_flat = cap(cd_ptat[0] + 36 + CAP_GAP, lower_top - 36, 36)
co_flat = cap(cd_flat[0] + 36 + CAP_GAP, lower_top - 45, 45)
cnb = cap(co_flat[0] + 45 + CAP_GAP, lower_top - 20, 20)
for net, (x, y, side) in [("ptat_drain", cd_ptat), ("flat_drain", cd_flat), ("i_flat", co_flat),
                          ("nb_tail", cnb)]:
    top_plate_stack(south, net, x + side / 2, y + side)
plate_riser(south, "vss", cd_ptat[0] + 30, lower_top - PLATE_INSET)
for left, right in [(cd_ptat, cd_flat), (cd_flat, co_flat), (co_flat, cnb)]:
    block.rect("Metal5", left[0] + left[2] - 1, lower_top - 15, right[0] + 1, lower_top - 5)

# ports on the right edge
RIGHT = max(res_right, co_ptat[0] + 45 + 2.0) + 2.0
for channel, net in [(north, "vdd"), (north, "pbias_flat"), (north, "pbias_ptat"), (north, "i_ptat"),
                     (low, "flat_copy"), (low, "ptat_copy"),
                     (south, "i_flat"), (south, "flat_drain"), (south, "ptat_drain"), (south, "nb_tail"),
                     (south, "pcas"), (south, "pg_ctat"), (south, "pg_ptat"), (south, "vss")]:
    channel.reach(net, RIGHT)
    block.port(net, RIGHT, channel.y[net])

block.finish(left=-1.5)
block.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias_mirror.gds")
