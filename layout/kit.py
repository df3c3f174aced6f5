"""SG13G2 PCells and layers for the core layout script."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# gds layer, datatype (libs.tech/klayout/tech/sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def um(value):
    """Microns to database units."""
    return int(round(value * 1000))


def pcell(layout, name, **params):
    """One kit PCell, created one at a time.

    Sizes go in as strings ('0.72u'); via_stack wants its counts as integers.
    """
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    """Instance of child with its origin at (x, y) um."""
    trans = db.Trans(rotation, mirror, um(x), um(y))
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    """Rectangle on a drawing layer, corners in um."""
    box = db.Box(um(x1), um(y1), um(x2), um(y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, metal, text, x1, y1, x2, y2):
    """Port: pin shape and text on a metal, in the cell that holds the ports."""
    layout = cell.layout()
    box = db.Box(um(x1), um(y1), um(x2), um(y2))
    cell.shapes(layout.layer(*LAYERS[metal])).insert(box)
    cell.shapes(layout.layer(*PIN[metal])).insert(box)
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.Text(text, db.Trans(box.center().to_v())))


def poly_contact(cell, x, y):
    """Gate contact on a 0.3 um poly pad centred at (x, y), for gates too short to take one."""
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "Metal1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def stack(cell, bottom, top, x, y):
    """Single via stack with its inner metals padded to their minimum area."""
    via = cell.layout().create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
    place(cell, via, x, y)
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        rect(cell, metal, x - 0.15, y - 0.3, x + 0.15, y + 0.3)
