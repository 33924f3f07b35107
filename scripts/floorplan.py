"""Floorplan plot and area split of the assembled macro (needs matplotlib).

Usage: python3 scripts/floorplan.py build/layout/tsense.gds doc/plots/floorplan.png
Prints the area split as a Markdown table; the leaves' outlines come from the assembly's
tsense_floorplan.json beside the GDS.
"""

import json
import os
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

MIM = (36, 0)
PIN_LAYERS = [(50, 2)]
COLOURS = {"dvbe_core": "tab:red", "vbe_converter": "tab:orange", "startup": "tab:purple",
           "bias_mirror": "tab:blue", "starved_ring": "tab:green", "ring_buffer": "tab:olive"}


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    outline = layout.top_cell().dbbox()
    outlines_path = os.path.splitext(gds)[0] + "_floorplan.json"
    try:
        with open(outlines_path) as handle:
            leaves = json.load(handle)
    except (OSError, ValueError) as error:
        sys.exit(f"floorplan: cannot read {outlines_path}: {error}")
    mim = region(layout, MIM)
    to_um2 = layout.dbu ** 2
    if mim.is_empty():
        sys.exit("floorplan: the macro holds no cap_cmim")

    # area split
    total = outline.area()
    print(f"| Part | Size (um) | Area (um2) | Share |\n|---|---|---|---|")
    placed = 0.0
    for instance, leaf in leaves.items():
        left, bottom, right, top = leaf["box"]
        area = (right - left) * (top - bottom)
        placed += area
        print(f"| {instance} ({leaf['cell']}) | {right - left:.1f} x {top - bottom:.1f} | {area:,.0f} | {area / total:.1%} |")
    print(f"| channel, gaps and pins | | {total - placed:,.0f} | {(total - placed) / total:.1%} |")
    print(f"| macro | {outline.width():.1f} x {outline.height():.1f} | {total:,.0f} | 100% |")
    print(f"\naspect ratio {outline.width() / outline.height():.2f}, "
          f"cap_cmim {mim.area() * to_um2:,.0f} um2 ({mim.area() * to_um2 / total:.1%} of the macro)")

    # plot
    figure, axes = plt.subplots(figsize=(7, 7 * outline.height() / outline.width() + 0.6))
    axes.add_patch(patches.Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                                     fill=False, linewidth=1.5))
    for polygon in mim.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        axes.add_patch(patches.Rectangle((box.left, box.bottom), box.width(), box.height(),
                                         color="lightgrey", linewidth=0))
    pair = []
    for instance, leaf in leaves.items():
        left, bottom, right, top = leaf["box"]
        colour = COLOURS.get(leaf["cell"], "black")
        axes.add_patch(patches.Rectangle((left, bottom), right - left, top - bottom, fill=False,
                                         edgecolor=colour, linewidth=1.2))
        if leaf["cell"] in ("starved_ring", "ring_buffer"):
            pair.append(leaf["box"])
        else:
            axes.text((left + right) / 2, (bottom + top) / 2, instance, ha="center", va="center",
                      fontsize=8, color=colour)
    if pair:
        right = max(box[2] for box in pair)
        top = max(box[3] for box in pair)
        axes.annotate("ring pair", (right, top), xytext=(0, 12), textcoords="offset points", fontsize=8,
                      color=COLOURS["starved_ring"], arrowprops={"arrowstyle": "-", "color": "grey"})
    names = []
    for layer in PIN_LAYERS:
        index = layout.find_layer(layer[0], 25)
        for shape in ([] if index is None else layout.top_cell().shapes(index).each()):
            if shape.is_text():
                axes.plot(shape.dtext.x, shape.dtext.y, "k^", markersize=4)
                names.append((shape.dtext.x, shape.dtext.y, shape.text_string))

    # pins within 5 um of each other share one label
    groups = []
    for x, y, name in sorted(names):
        if groups and x - groups[-1][-1][0] < 5.0:
            groups[-1].append((x, y, name))
        else:
            groups.append([(x, y, name)])
    for group in groups:
        x, y, _ = group[0]
        axes.annotate(", ".join(name for _, _, name in group), (x, y), xytext=(0, -14),
                      textcoords="offset points", fontsize=8, ha="center")
    axes.set_xlim(outline.left - 5, outline.right + 5)
    axes.set_ylim(outline.bottom - 25, outline.top + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("tsense macro floorplan (grey: cap_cmim)")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
