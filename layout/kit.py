"""Placement and channel routing on IHP SG13G2 from the kit's KLayout PCells."""

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# routing grid
WIRE = 0.3
PITCH = 0.8
VIA = 0.19
PAD = 0.4


class Device:
    """A placed PCell instance with its terminal shapes in block coordinates."""

    def __init__(self, block, cell, x, y, mirror=False):
        self.block = block
        self.cell = cell
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.trans = trans
        block.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes(self, layer):
        index = self.block.layer(layer)
        boxes = []
        it = self.cell.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if not shape.is_text():
                box = shape.dbox.transformed(it.dtrans())
                boxes.append(box.transformed(self.trans))
            it.next()
        unique = {(b.left, b.bottom, b.right, b.top): b for b in boxes}
        return sorted(unique.values(), key=lambda b: (b.left, b.bottom))

    @property
    def box(self):
        return self.cell.dbbox().transformed(self.trans)


class Channel:
    """Horizontal Metal3 tracks, one per net, reached by Metal2 stubs."""

    def __init__(self, block, bottom, nets):
        self.block = block
        self.stubs = []
        self.bottom = bottom
        self.y = {net: bottom + PITCH / 2 + i * PITCH for i, net in enumerate(nets)}
        self.top = bottom + PITCH * len(nets)
        for net in nets:
            block.tracks.setdefault(net, []).append([self.y[net], None, None])
        self.spans = {net: block.tracks[net][-1] for net in nets}

    def _extend(self, net, x):
        span = self.spans[net]
        span[1] = x if span[1] is None else min(span[1], x)
        span[2] = x if span[2] is None else max(span[2], x)

    def stub(self, net, x, y, start="Metal1"):
        """Reach the net's track from a point on Metal1 (or Metal2) at (x, y)."""
        block = self.block
        track = self.y[net]
        if start == "Metal1":
            block.via(1, x, y)
        block.rect("Metal2", x - WIRE / 2, min(y, track) - WIRE / 2, x + WIRE / 2, max(y, track) + WIRE / 2)
        block.via(2, x, track)
        self._extend(net, x)
        self._check(net, x, min(y, track), max(y, track))

    def _check(self, net, x, low, high):
        # Stubs of two nets at nearly the same x would short on Metal2, so stop the build there.
        # Two stubs of one net that close leave a notch between their pads, so fill it.
        for other, ox, olow, ohigh in self.stubs:
            if abs(ox - x) >= PAD + 0.22:
                continue
            if other != net:
                if low < ohigh + PAD + 0.22 and olow < high + PAD + 0.22:
                    raise RuntimeError(f"{self.block.name}: stubs of {net} and {other} meet near x={x:.2f}")
            elif ox != x:
                left, right = min(x, ox), max(x, ox)
                self.block.rect("Metal2", left, max(low, olow) - PAD / 2, right, min(high, ohigh) + PAD / 2)
                self.block.rect("Metal3", left, self.y[net] - PAD / 2, right, self.y[net] + PAD / 2)
        self.stubs.append((net, x, low, high))

    def reach(self, net, x):
        self._extend(net, x)


class Block:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.tracks = {}
        self.trunk_x = {}
        self.labels = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, level, x, y, pad=PAD):
        self.square(METALS[level - 1], x, y, pad)
        self.square(VIAS[level - 1], x, y, VIA)
        self.square(METALS[level], x, y, pad)

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no PCell {kind} in SG13_dev")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, kind, x, y, mirror=False, **params):
        return Device(self, self.pcell(kind, **params), x, y, mirror)

    def channel(self, bottom, nets):
        return Channel(self, bottom, nets)

    def track(self, net, y, x1, x2):
        self.tracks.setdefault(net, []).append([y, x1, x2])

    def port(self, net, x, y):
        """Port label on a Metal2 pad over the net's track end at (x, y)."""
        self.labels.append((net, x, y))

    def finish(self, left):
        """Join every net's tracks with a Metal4 trunk left of the block, then draw tracks and labels."""
        slot = 0
        for net, spans in self.tracks.items():
            spans = [s for s in spans if s[1] is not None]
            if len(spans) > 1 or net in self.trunk_x:
                if net not in self.trunk_x:
                    slot += 1
                    self.trunk_x[net] = left - slot * (PITCH + 0.2)
                x = self.trunk_x[net]
                ys = [s[0] for s in spans]
                self.rect("Metal4", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)
                for span in spans:
                    span[1], span[2] = min(span[1], x), max(span[2], x)
                    self.via(3, x, span[0])
            for y, x1, x2 in spans:
                self.rect("Metal3", x1 - WIRE / 2, y - WIRE / 2, x2 + WIRE / 2, y + WIRE / 2)
        for net, x, y in self.labels:
            self.via(2, x, y, pad=0.5)
            self.top.shapes(self.layer("Metal2.label")).insert(pya.DText(net, pya.DTrans(x, y)))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


def mos_terminals(device):
    """Source/drain strip x centres, gate finger x ranges and the Activ box of a MOS PCell."""
    strips = [(b.left + b.right) / 2 for b in device.shapes("Metal1")]
    activ = max(device.shapes("Activ"), key=lambda b: b.area())
    gates = [(b.left, b.right) for b in device.shapes("GatPoly")]
    return sorted(set(round(x, 3) for x in strips)), gates, activ


def gate_contact(block, device, below=False):
    """Poly bridge, contacts and a Metal1 pad beyond the Activ; returns the pad centre."""
    _, gates, activ = mos_terminals(device)
    left, right = min(g[0] for g in gates), max(g[1] for g in gates)
    if below:
        edge = activ.bottom - 0.18
        block.rect("GatPoly", left, edge - 0.36, right, edge)
        y = edge - 0.18
    else:
        edge = activ.top + 0.18
        block.rect("GatPoly", left, edge, right, edge + 0.36)
        y = edge + 0.18
    x = (gates[0][0] + gates[0][1]) / 2
    for xc in (x - 0.3, x + 0.3):
        block.square("Cont", xc, y, 0.16)
    block.rect("Metal1", x - 0.45, y - 0.15, x + 0.45, y + 0.15)
    return x, y


class Mos:
    """One MOS PCell with its strips, gate pad and Activ in block coordinates."""

    def __init__(self, block, kind, x, y, w, l, ng=1, gate_below=False):
        # gate_below mirrors the device about x so that its gate pad faces down; Activ still starts at y
        finger = w / ng
        self.device = block.place(kind, x, y + (finger if gate_below else 0), gate_below,
                                  w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.strips, self.gates, self.activ = mos_terminals(self.device)
        if abs(self.activ.height() - finger) > 1e-3:
            raise RuntimeError(f"{kind} finger drawn {self.activ.height()} um wide, asked for {finger} um")
        self.gate = gate_contact(block, self.device, below=gate_below)

    def top(self, index):
        return self.strips[index], self.activ.top - PAD / 2

    def bottom(self, index):
        return self.strips[index], self.activ.bottom + PAD / 2


class Pair(Mos):
    """Two MOS with one gate and one source on a shared diffusion, fingers in A B B A order.

    The drains take the even strips, alternately A and B, and the odd strips are the common source, so
    each device has `fingers` fingers (an even number) about the same centroid.
    """

    def __init__(self, block, kind, x, y, finger, l, fingers, gate_below=False):
        if fingers % 2:
            raise ValueError("a pair needs an even number of fingers per device")
        super().__init__(block, kind, x, y, 2 * fingers * finger, l, ng=2 * fingers, gate_below=gate_below)
        self.sources = range(1, len(self.strips), 2)
        self.drains = {"a": range(0, len(self.strips), 4), "b": range(2, len(self.strips), 4)}

    @staticmethod
    def width(block, kind, finger, l, fingers):
        """Activ width of such a pair before it is placed."""
        cell = block.pcell(kind, w=f"{2 * fingers * finger:g}u", l=f"{l:g}u", ng=2 * fingers)
        return cell.dbbox_per_layer(block.layer("Activ")).width()


def ota(block, x, nmos_y, load_x, load_y, pitch, input_unit, tail, load, lower, between, upper,
        inputs, output, bias):
    """NMOS input pair in A B B A units with its tail, and the PMOS load pair above it, gates down.

    `inputs` is (minus, plus), minus on the diode side. `input_unit` and `tail` are (w, l) and `load` is
    (finger w, l, fingers per load). The channel `lower` takes ota_tail and vss, `between` the drains,
    gates and bias, and `upper` vdd. Returns the right edge of the NMOS row and the load pair.
    """
    minus, plus = inputs
    for slot, (drain, gate) in enumerate([("ota_diode", minus), (output, plus), (output, plus),
                                          ("ota_diode", minus)]):
        unit = Mos(block, "nmos", x + slot * pitch, nmos_y, *input_unit)
        lower.stub("ota_tail", *unit.bottom(0))
        between.stub(drain, *unit.top(1))
        between.stub(gate, *unit.gate)

    tail_device = Mos(block, "nmos", x + 4 * pitch, nmos_y, *tail)
    lower.stub("ota_tail", *tail_device.bottom(0))
    lower.stub("vss", *tail_device.bottom(1))
    between.stub(bias, *tail_device.gate)

    loads = Pair(block, "pmos", load_x, load_y, *load, gate_below=True)
    for index in loads.sources:
        upper.stub("vdd", *loads.top(index))
    for side, net in (("a", "ota_diode"), ("b", output)):
        for index in loads.drains[side]:
            between.stub(net, *loads.bottom(index))
    between.stub("ota_diode", *loads.gate)
    return tail_device.activ.right, loads


def head_contact(block, device, below=False, pad=0.5):
    """One Cont on a poly head beyond the Activ, for a single gate too short for gate_contact's pair."""
    _, gates, activ = mos_terminals(device)
    left, right = gates[0]
    x = (left + right) / 2
    head = max(right - left, 0.3)
    if below:
        edge = activ.bottom - 0.18
        block.rect("GatPoly", x - head / 2, edge - 0.3, x + head / 2, edge)
        y = edge - 0.15
    else:
        edge = activ.top + 0.18
        block.rect("GatPoly", x - head / 2, edge, x + head / 2, edge + 0.3)
        y = edge + 0.15
    block.square("Cont", x, y, 0.16)
    block.rect("Metal1", x - pad / 2, y - 0.15, x + pad / 2, y + 0.15)
    return x, y


class Unit(Mos):
    """One single-finger MOS with its gate on one head contact; gate_below mirrors it as in Mos."""

    def __init__(self, block, kind, x, y, w, l, gate_below=False, pad=0.5):
        self.device = block.place(kind, x, y + (w if gate_below else 0), gate_below, w=f"{w:g}u", l=f"{l:g}u",
                                  ng=1)
        self.strips, self.gates, self.activ = mos_terminals(self.device)
        if abs(self.activ.height() - w) > 1e-3:
            raise RuntimeError(f"{kind} drawn {self.activ.height()} um wide, asked for {w} um")
        self.gate = head_contact(block, self.device, below=gate_below, pad=pad)


def label(block, net, layer, x, y):
    """Port label on the label purpose of Metal1 or Metal2, in the top cell."""
    block.top.shapes(block.layer(f"{layer}.label")).insert(pya.DText(net, pya.DTrans(x, y)))
