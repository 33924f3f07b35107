"""tsense macro: the drawn leaves about one routing channel, joined by named straight routes."""

import os
import sys

import klayout.db as db

BUILD = "build/layout"

METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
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
        """Place a leaf with its lower-left corner at (x, y), mirrored about the y axis if asked."""
        cell, labels = self.leaf(name)
        box = cell.dbbox()
        if mirror:
            trans = db.DCplxTrans(1, 180, True, x + box.right, y - box.bottom)
        else:
            trans = db.DCplxTrans(1, 0, False, x - box.left, y - box.bottom)
        placed = self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

        # The leaf's own level is flattened into the macro, so that its devices' cells sit one level down as
        # in the leaf's own GDS, where the sign-off's DRC recognises the kit's npn13G2.
        placed.flatten(1)
        self.ports[instance] = {net: trans * point for net, point in labels.items()}
        return box.transformed(trans)

    def port(self, where):
        instance, net = where.split(".")
        try:
            return self.ports[instance][net]
        except KeyError as error:
            raise SystemExit(f"tsense: no port {where}") from error

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def route(self, net, column, ports, pin_y=None):
        """Each port straight across on Metal3 to the net's Metal4 column, which runs between them.

        With pin_y the column runs on down to the macro's edge at pin_y and ends in the net's pin.
        """
        ys = []
        for where in ports:
            point = self.port(where)
            self.stub(net, point, column)
            self.rect(METAL3, point.x, point.y - WIRE / 2, column, point.y + WIRE / 2)
            self.rect(METAL3, column - PAD / 2, point.y - PAD / 2, column + PAD / 2, point.y + PAD / 2)
            self.rect(VIA3, column - VIA / 2, point.y - VIA / 2, column + VIA / 2, point.y + VIA / 2)
            self.rect(METAL4, column - PAD / 2, point.y - PAD / 2, column + PAD / 2, point.y + PAD / 2)
            ys.append(point.y)
        if pin_y is not None:
            ys.append(pin_y)
            self.rect(METAL4_PIN, column - WIRE / 2, pin_y, column + WIRE / 2, pin_y + PIN_LENGTH)
            label = db.DText(net, db.DTrans(column, pin_y + PIN_LENGTH / 2))
            self.top.shapes(self.layout.layer(*METAL4_LABEL)).insert(label)
        self.rect(METAL4, column - WIRE / 2, min(ys) - WIRE / 2 * (pin_y is None), column + WIRE / 2,
                  max(ys) + WIRE / 2)

    def stub(self, net, point, column):
        """Stop the build where a Metal3 stub would meet another net's stub or pad."""
        low, high = sorted((point.x, column))
        for other, y, other_low, other_high in self.stubs:
            if other != net and abs(y - point.y) < PAD + 0.21 and low < other_high + PAD and other_low < high + PAD:
                raise SystemExit(f"tsense: stubs of {net} and {other} meet at y={point.y:.2f}")
        self.stubs.append((net, point.y, low, high))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


    def size(self, name):
        return self.leaf(name)[0].dbbox()


GAP = 4.0
MARGIN = 3.0

# Metal4 columns of the channel, left to right: nets of the left column only, shared nets, the
# mirror's own joins
COLUMNS = ["vbe", "r2_top", "vss", "vdd", "clk_ptat", "clk_flat", "pg_ptat", "pg_ctat", "pcas", "nb_tail",
           "i_ptat", "i_flat", "pbias_ptat", "pbias_flat", "ptat_drain", "flat_drain"]

# named routes, each a net and the leaf ports that it joins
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
    "clk_ptat": [],
    "clk_flat": [],
}
PINS = ["vdd", "vss", "clk_ptat", "clk_flat"]

macro = Macro("tsense")

# core, converter and start-up in a column, ports facing right
top = 0.0
right = 0.0
for instance, name in [("core", "dvbe_core"), ("converter", "vbe_converter"), ("startup", "startup")]:
    box = macro.place(instance, name, 0.0, top - macro.size(name).height())
    top = box.bottom - GAP
    right = max(right, box.right)
bottom = top + GAP

# the mirror bank beyond the channel, mirrored so that its ports face left
first_column = right + MARGIN
channel_right = first_column + (len(COLUMNS) - 1) * COLUMN_PITCH + MARGIN
mirror = macro.place("mirror", "bias_mirror", channel_right, -macro.size("bias_mirror").height(), mirror=True)
bottom = min(bottom, mirror.bottom)

# routes, the pins' columns running on to the bottom edge
pin_y = bottom - GAP
for net, ports in ROUTES.items():
    column = first_column + COLUMNS.index(net) * COLUMN_PITCH
    macro.route(net, column, ports, pin_y if net in PINS else None)

macro.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(BUILD, "tsense.gds"))
