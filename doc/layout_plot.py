"""Plot of the drawn core from build/gds/lna_core.gds.

Writes doc/lna_core.png. Run by `make plots`, which builds the GDS first.
"""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn in this order, lowest first
LAYERS = [
    ("NWell", (31, 0), "#c8e6c9"),
    ("Activ", (1, 0), "#66bb6a"),
    ("GatPoly", (5, 0), "#e53935"),
    ("Metal1", (8, 0), "#1e88e5"),
    ("Metal2", (10, 0), "#8e24aa"),
    ("Metal3", (30, 0), "#fb8c00"),
    ("Metal4", (50, 0), "#6d4c41"),
    ("Metal5", (67, 0), "#546e7a"),
    ("TopMetal1", (126, 0), "#fdd835"),
]


def polygons(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    dbu = layout.dbu
    for polygon in region.each():
        yield [(point.x * dbu, point.y * dbu) for point in polygon.to_simple_polygon().each_point()]


def main(gds="build/gds/lna_core.gds", out="doc/lna_core.png"):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(8, 8 * box.height() / box.width() + 0.6), dpi=110)
    for name, layer, colour in LAYERS:
        shapes = list(polygons(layout, cell, layer))
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))

    # port labels of the top cell
    for number in (8, 10, 30, 50, 67, 126):
        for shape in cell.shapes(layout.layer(number, 25)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                axes.annotate(shape.text.string, (point.x * layout.dbu, point.y * layout.dbu),
                              fontsize=7, ha="center", va="center")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"lna_core, {box.width():.1f} um x {box.height():.1f} um (drawn)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
