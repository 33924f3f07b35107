"""tsense macro: the drawn leaves about one routing channel, joined by named straight routes."""

import json
import os
import sys

import klayout.db as db

BUILD = "build/layout"

METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
METAL3, VIA3, METAL4 = METALS[3], VIAS[3], METALS[4]
METAL4_PIN, METAL4_LABEL = (50, 2), (50, 25)
LABEL_LAYERS = [(8, 25), (10, 25), (30, 25), (50, 25), (8, 2), (10, 2)]

WIRE = 0.3
VIA = 0.19
PAD = 0.4
COLUMN_PITCH = 1.0
PIN_LENGTH = 1.0


class Macro:
    """One top cell holding the leaves as child cells, with wires drawn in the top cell."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.leaves = {}
        self.ports = {}
        self.stubs = []
        self.boxes = {}

    def leaf(self, name):
        """The leaf's cell tree, copied from its GDS with its labels dropped, and its port labels."""
        if name not in self.leaves:
            source = db.Layout()
            source.read(os.path.join(BUILD, f"{name}.gds"))
            top = source.top_cell()
            labels = {}
            for layer in LABEL_LAYERS:
                index = source.find_layer(*layer)
                if index is None:
                    continue
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        labels[shape.text_string] = db.DPoint(shape.dtext.x, shape.dtext.y)
            cell = self.layout.create_cell(name)
            cell.copy_tree(top)

            # The macro is labelled only at its own pins, because a leaf's port labels would name nets
            # of two instances alike. Device cells keep their own texts, which the kit's DRC reads.
            for layer in LABEL_LAYERS:
                index = self.layout.find_layer(*layer)
                if index is not None:
                    cell.shapes(index).clear()
            self.leaves[name] = (cell, labels)
        return self.leaves[name]

    def place(self, instance, name, x, y, mirror=False):
        """Place a leaf with its origin at (x, y), mirrored about its y axis if asked."""
        cell, labels = self.leaf(name)
        trans = db.DCplxTrans(db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y)))
        placed = self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

        # The leaf's own level is flattened into the macro, so that its devices' cells sit one level down as
        # in the leaf's own GDS, where the sign-off's DRC recognises the kit's npn13G2.
        placed.flatten(1)
        box = cell.dbbox().transformed(trans)
        self.ports[instance] = {net: trans * point for net, point in labels.items()}
        self.boxes[instance] = (name, box)
        return box

    def place_corner(self, instance, name, left, top):
        """Place a leaf unmirrored with its outline's top-left corner at (left, top)."""
        box = self.size(name)
        return self.place(instance, name, left - box.left, top - box.top)

    def port(self, where):
        instance, net = where.split(".")
        try:
            return self.ports[instance][net]
        except KeyError as error:
            raise SystemExit(f"tsense: no port {where}") from error

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, point, low, high):
        """Vias with their pads from metal `low` up to metal `high` at one point."""
        for level in range(low, high):
            # A Metal1 pad no wider than a port's own 0.3 um bar keeps clear of the leaf's next shape.
            self.square(METALS[level], point.x, point.y, WIRE if level == 1 else PAD)
            self.square(VIAS[level], point.x, point.y, VIA)
            self.square(METALS[level + 1], point.x, point.y, PAD)

    def wire(self, level, *points):
        """A Manhattan wire on one metal through the given points."""
        for start, end in zip(points, points[1:]):
            if start.x != end.x and start.y != end.y:
                raise SystemExit(f"tsense: wire from {start} to {end} is not straight")
            self.rect(METALS[level], min(start.x, end.x) - WIRE / 2, min(start.y, end.y) - WIRE / 2,
                      max(start.x, end.x) + WIRE / 2, max(start.y, end.y) + WIRE / 2)

    def route(self, net, column, ports, pin_y=None):
        """Each port straight across on Metal3 to the net's Metal4 column, which runs between them.

        A port is a leaf's labelled port, or a point on Metal3 that a lane brings out. With pin_y the
        column runs on down to the macro's edge at pin_y and ends in the net's pin.
        """
        ys = []
        for where in ports:
            point = where if isinstance(where, db.DPoint) else self.port(where)
            self.stub(net, point, column)
            self.wire(3, point, db.DPoint(column, point.y))
            self.stack(db.DPoint(column, point.y), 3, 4)
            ys.append(point.y)
        if pin_y is not None:
            ys.append(pin_y + WIRE / 2)
            self.rect(METAL4_PIN, column - WIRE / 2, pin_y, column + WIRE / 2, pin_y + PIN_LENGTH)
            label = db.DText(net, db.DTrans(column, pin_y + PIN_LENGTH / 2))
            self.top.shapes(self.layout.layer(*METAL4_LABEL)).insert(label)
        self.wire(4, db.DPoint(column, min(ys)), db.DPoint(column, max(ys)))

    def stub(self, net, point, column):
        """Stop the build where a Metal3 stub would meet another net's stub or pad."""
        low, high = sorted((point.x, column))
        for other, y, other_low, other_high in self.stubs:
            if other != net and abs(y - point.y) < PAD + 0.21 and low < other_high + PAD and other_low < high + PAD:
                raise SystemExit(f"tsense: stubs of {net} and {other} meet at y={point.y:.2f}")
        self.stubs.append((net, point.y, low, high))

    def write(self, path):
        """The GDS, and beside it the leaves' outlines for the floorplan plot."""
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)

        # The leaves' own cells were flattened into the macro and are left without an instance.
        for cell, _ in self.leaves.values():
            if cell.parent_cells() == 0:
                self.layout.delete_cell(cell.cell_index())

        # The outline's lower-left corner goes to the origin, where the abstract view puts it.
        shift = db.DTrans(-self.top.dbbox().left, -self.top.dbbox().bottom)
        self.top.transform(shift)
        self.boxes = {instance: (name, box.transformed(shift)) for instance, (name, box) in self.boxes.items()}
        self.layout.write(path)
        outlines = {instance: {"cell": name, "box": [box.left, box.bottom, box.right, box.top]}
                    for instance, (name, box) in self.boxes.items()}
        with open(os.path.splitext(path)[0] + "_floorplan.json", "w") as handle:
            json.dump(outlines, handle, indent=1)


    def size(self, name):
        return self.leaf(name)[0].dbbox()


GAP = 4.0
MARGIN = 3.0
LANE_PITCH = 0.8

# Metal4 columns of the channel, left to right: nets of the left column only, shared nets, the
# mirror's own joins
COLUMNS = ["vbe", "r2_top", "vss", "vdd", "pg_ptat", "pg_ctat", "pcas", "nb_tail",
           "i_ptat", "i_flat", "pbias_ptat", "pbias_flat", "ptat_drain", "flat_drain"]
PINS = ["vdd", "vss"]

# named routes, each a net and the leaf ports that it joins across the channel; the ring pair's ports
# join through lanes of their own, below
ROUTES = {
    "vdd": ["core.vdd", "converter.vdd", "startup.vdd", "mirror.vdd"],
    "vss": ["core.vss", "converter.vss", "startup.vss", "mirror.vss"],
    "pg_ptat": ["core.pg_ptat", "core.pg_core", "startup.pg_ptat", "mirror.pg_ptat"],
    "pg_ctat": ["converter.pg_ctat", "converter.pg_drive", "startup.pg_ctat", "mirror.pg_ctat"],
    "pcas": ["core.pcas", "converter.pcas", "startup.pcas", "mirror.pcas"],
    "nb_tail": ["core.nb_tail", "converter.nb_tail", "startup.nb_tail", "mirror.nb_tail"],
    "vbe": ["core.vbe", "converter.vbe"],
    "r2_top": ["core.r2_top", "converter.r2_top"],
    "ptat_drain": ["mirror.ptat_copy", "mirror.ptat_drain"],
    "flat_drain": ["mirror.flat_copy", "mirror.flat_drain"],
    "i_ptat": ["mirror.i_ptat"],
    "i_flat": ["mirror.i_flat"],
    "pbias_ptat": ["mirror.pbias_ptat"],
    "pbias_flat": ["mirror.pbias_flat"],
}

# Ring pair: the flat ring is the PTAT ring mirrored about x = 7.35 of the ring's own frame, so that
# the twins' substrate tie columns merge on the axis, and each buffer sits above its ring in the
# ring's orientation.
PAIR_AXIS = 14.70
BUFFER_Y = 13.77

# Lanes of the ring pair, counted away from the pair: below it for the ports on its bottom edge, above
# it for the buffers. A port on a buffer's side edge steps out sideways on Metal3 and rises on Metal4.
BELOW = {"i_flat": 0, "vss": 1, "i_ptat": 2}
ABOVE = {"clk_ptat": 0, "clk_flat": 0, "vss": 2, "pbias_ptat": 3, "pbias_flat": 4, "vdd": 5}
SIDE_STEP = {"vss": 0, "pbias": 1, "vdd": 2}

# Each clock leaves its buffer outward on lane 0, the PTAT clock to the left and the flat one to the
# right, and drops on Metal4 beyond the side risers straight to its pin. Every femtofarad of these wires
# costs about 0.075 uW at the typical ring rate, and a clock beside the other loads both.
CLOCK_STEP = max(SIDE_STEP.values()) + 2

macro = Macro("tsense")

# core and converter in the left column, ports facing right
core = macro.place_corner("core", "dvbe_core", 0.0, 0.0)
converter = macro.place_corner("converter", "vbe_converter", 0.0, core.bottom - GAP)

# the ring pair and the start-up side by side below them, lanes above and below the pair
band_top = converter.bottom - GAP - 1.0 - (max(ABOVE.values()) + 1) * LANE_PITCH
ring_box = macro.size("starved_ring")
buffer_box = macro.size("ring_buffer")
pair_left = 1.0 + (max(SIDE_STEP.values()) + 1) * LANE_PITCH - buffer_box.left
pair_y = band_top - BUFFER_Y - buffer_box.top
macro.place("ring_ptat", "starved_ring", pair_left, pair_y)
macro.place("ring_flat", "starved_ring", pair_left + PAIR_AXIS, pair_y, mirror=True)
macro.place("buffer_ptat", "ring_buffer", pair_left, pair_y + BUFFER_Y)
buffer_flat = macro.place("buffer_flat", "ring_buffer", pair_left + PAIR_AXIS, pair_y + BUFFER_Y, mirror=True)
for ring, buffer in (("ring_ptat", "buffer_ptat"), ("ring_flat", "buffer_flat")):
    macro.wire(2, macro.port(f"{ring}.out"), macro.port(f"{buffer}.in"))
startup = macro.place_corner("startup", "startup", buffer_flat.right + MARGIN + (max(SIDE_STEP.values()) + 1) * LANE_PITCH + GAP,
                             band_top)
right = max(core.right, converter.right, startup.right)

# the mirror bank beyond the channel, mirrored so that its ports face left
first_column = right + MARGIN
channel_right = first_column + (len(COLUMNS) - 1) * COLUMN_PITCH + MARGIN
mirror_box = macro.size("bias_mirror")
mirror = macro.place("mirror", "bias_mirror", channel_right + mirror_box.right, -mirror_box.top, mirror=True)

# ring pair lanes
pair_bottom = pair_y + ring_box.bottom
lane_ports = {net: [] for net in COLUMNS + ["clk_ptat", "clk_flat"]}
for net, lane in BELOW.items():
    y = pair_bottom - 1.0 - lane * LANE_PITCH
    ports = {"i_ptat": ["ring_ptat.vring"], "i_flat": ["ring_flat.vring"], "vss": ["ring_ptat.vss", "ring_flat.vss"]}[net]
    points = [macro.port(where) for where in ports]
    for point in points:
        macro.stack(point, 1, 3)
        macro.wire(3, point, db.DPoint(point.x, y))
    macro.wire(3, *sorted((db.DPoint(point.x, y) for point in points), key=lambda p: p.x))
    lane_ports[net].append(db.DPoint(max(point.x for point in points), y))
lane_y = {net: band_top + 1.0 + lane * LANE_PITCH for net, lane in ABOVE.items()}
for ring in ("ptat", "flat"):
    out = macro.port(f"buffer_{ring}.out")
    macro.stack(out, 2, 3)
    macro.wire(3, out, db.DPoint(out.x, lane_y[f"clk_{ring}"]))
    lane_ports[f"clk_{ring}"].append(db.DPoint(out.x, lane_y[f"clk_{ring}"]))
OUTWARD = {"ptat": -1, "flat": 1}


def beside_buffer(ring, step):
    """x of the vertical lane `step` outward from a buffer's outer edge, away from its twin."""
    box = macro.boxes[f"buffer_{ring}"][1]
    edge = box.left if OUTWARD[ring] < 0 else box.right
    return edge + OUTWARD[ring] * (1.0 + step * LANE_PITCH)


lane_starts = {}
for ring in OUTWARD:
    buffer = f"buffer_{ring}"
    for port, step in SIDE_STEP.items():
        net = f"pbias_{ring}" if port == "pbias" else port
        point = macro.port(f"{buffer}.{port}")
        riser = db.DPoint(beside_buffer(ring, step), point.y)
        macro.stack(point, 1, 3)
        macro.wire(3, point, riser)
        macro.stack(riser, 3, 4)
        top = db.DPoint(riser.x, lane_y[net])
        macro.wire(4, riser, top)
        macro.stack(top, 3, 4)
        lane_starts.setdefault(net, []).append(top)
for net, starts in lane_starts.items():
    left = min(starts, key=lambda point: point.x)
    lane_ports[net].append(left)

# routes, the pins' columns running on down to the bottom edge
bottom = min(box.bottom for _, box in macro.boxes.values())
pin_y = min(bottom, pair_bottom - 1.0 - max(BELOW.values()) * LANE_PITCH) - GAP
for net in COLUMNS:
    column = first_column + COLUMNS.index(net) * COLUMN_PITCH
    macro.route(net, column, ROUTES[net] + lane_ports[net], pin_y if net in PINS else None)
for ring in OUTWARD:
    macro.route(f"clk_{ring}", beside_buffer(ring, CLOCK_STEP), lane_ports[f"clk_{ring}"], pin_y)

macro.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(BUILD, "tsense.gds"))
