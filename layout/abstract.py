"""Abstract view of the tsense macro: its outline, pins and blockages as LEF, read from its GDS.

Usage: $PYTHON_EXE layout/abstract.py build/layout/tsense.gds build/layout/tsense.lef
"""

import sys

import klayout.db as db

# kit layers that the macro draws: (name, drawing, pin purpose, label purpose)
LAYERS = [
    ("Metal1", (8, 0), (8, 2), (8, 25)),
    ("Metal2", (10, 0), (10, 2), (10, 25)),
    ("Metal3", (30, 0), (30, 2), (30, 25)),
    ("Metal4", (50, 0), (50, 2), (50, 25)),
    ("Metal5", (67, 0), (67, 2), (67, 25)),
    ("TopMetal1", (126, 0), (126, 2), (126, 25)),
]
USE = {"vdd": "POWER", "vss": "GROUND"}
DIRECTION = {"vdd": "INOUT", "vss": "INOUT", "clk_ptat": "OUTPUT", "clk_flat": "OUTPUT"}



def pins(layout, top):
    """{net: (layer name, pin box)} from each pin-purpose shape and the label that names it."""
    found = {}
    for name, _, pin, label in LAYERS:
        boxes = [shape.dbox for shape in top.shapes(layout.layer(*pin)).each() if shape.is_box()]
        for shape in top.shapes(layout.layer(*label)).each():
            if not shape.is_text():
                continue
            text = shape.dtext
            inside = [box for box in boxes if box.contains(db.DPoint(text.x, text.y))]
            if len(inside) != 1:
                raise SystemExit(f"abstract: label {text.string} on {name} lies in {len(inside)} pin shapes")
            if text.string in found:
                raise SystemExit(f"abstract: pin {text.string} is labelled twice")
            found[text.string] = (name, inside[0])
    missing = sorted(set(DIRECTION) - set(found))
    extra = sorted(set(found) - set(DIRECTION))
    if missing or extra:
        raise SystemExit(f"abstract: pins missing {missing}, unknown {extra}")
    return found


def blockages(layout, top, outline, pin_boxes):
    """Per metal layer, the outline less each pin on that layer, as rectangles.

    A pin sits on the macro's edge, so a router reaches it from outside even with blockage beside it.
    """
    blocked = {}
    for name, drawing, _, _ in LAYERS:
        if top.dbbox_per_layer(layout.layer(*drawing)).empty():
            continue
        region = db.Region(outline.to_itype(layout.dbu))
        for layer, box in pin_boxes.values():
            if layer == name:
                region -= db.Region(box.to_itype(layout.dbu))
        blocked[name] = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().decompose_trapezoids_to_region().each()]
    return blocked


def lef(name, outline, pin_boxes, blocked):
    left, bottom = outline.left, outline.bottom
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;", "  SYMMETRY X Y ;"]

    def rect(box):
        return (f"RECT {box.left - left:.3f} {box.bottom - bottom:.3f} "
                f"{box.right - left:.3f} {box.top - bottom:.3f} ;")

    for net in sorted(pin_boxes):
        layer, box = pin_boxes[net]
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTION[net]} ;", f"    USE {USE.get(net, 'SIGNAL')} ;"]
        lines += ["    PORT", f"      LAYER {layer} ;", f"        {rect(box)}", "    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, boxes in blocked.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(gds, out):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    outline = top.dbbox()
    pin_boxes = pins(layout, top)
    with open(out, "w") as handle:
        handle.write(lef(top.name, outline, pin_boxes, blockages(layout, top, outline, pin_boxes)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
