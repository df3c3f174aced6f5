"""lna_core: the inverter array and the error amplifier in one cell.

Usage: python layout/core.py build/gds/lna_core.gds
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import erramp  # noqa: E402
import inverter_array  # noqa: E402
from kit import label, new_layout, pcell, place, rect  # noqa: E402

# the amplifier sits right of the array; the channel between them carries REF, VDD and VSS
# and keeps the array's NW well and its ntap far from the amplifier's VDD well
CHANNEL = 10.0
REF_X = 43.0
VDD_X = 36.0

# substrate ring, outside the blocks
RING_GAP = 2.0
RING_WIDTH = 1.0


def via_stack(cell, bottom, top, x, y, columns=2, rows=2):
    stack = cell.layout().create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
    place(cell, stack, x, y)


def offset(box, dx, dy):
    x1, y1, x2, y2 = box
    return x1 + dx, y1 + dy, x2 + dx, y2 + dy


def substrate_ring(cell, x1, y1, x2, y2):
    """ptap strips on the four sides, joined by metal 1 at the corners."""
    outer = (x1 - RING_WIDTH, y1 - RING_WIDTH, x2 + RING_WIDTH, y2 + RING_WIDTH)
    length_x = outer[2] - outer[0]
    length_y = y2 - y1 - 1.0
    place(cell, pcell(cell.layout(), "ptap1", w=f"{length_x:.3f}u", l=f"{RING_WIDTH}u"), outer[0], outer[1])
    place(cell, pcell(cell.layout(), "ptap1", w=f"{length_x:.3f}u", l=f"{RING_WIDTH}u"), outer[0], y2)
    side = pcell(cell.layout(), "ptap1", w=f"{RING_WIDTH}u", l=f"{length_y:.3f}u")
    place(cell, side, outer[0], y1 + 0.5)
    place(cell, side, x2, y1 + 0.5)
    rect(cell, "Metal1", outer[0], outer[1], x1, outer[3])
    rect(cell, "Metal1", x2, outer[1], outer[2], outer[3])
    return outer


def draw():
    layout = new_layout()
    top = layout.create_cell("lna_core")

    array, array_ports = inverter_array.draw(layout)
    amplifier, amplifier_ports = erramp.draw(layout)
    array_width = array.dbbox().right
    amp_x = array_width + CHANNEL
    place(top, array, 0, 0)
    place(top, amplifier, amp_x, 0)
    a = {name: offset(box, 0, 0) for name, (metal, box) in array_ports.items()}
    e = {name: offset(box, amp_x, 0) for name, (metal, box) in amplifier_ports.items()}

    # REF: array stub on metal 1, up the channel on metal 3 to the amplifier's stub
    ref_y = (a["REF"][1] + a["REF"][3]) / 2
    rect(top, "Metal1", a["REF"][2] - 0.5, a["REF"][1], REF_X + 0.35, a["REF"][3])
    via_stack(top, "Metal1", "Metal3", REF_X, ref_y)
    rect(top, "Metal3", REF_X - 0.35, ref_y - 0.35, REF_X + 0.35, e["REF"][3])
    rect(top, "Metal3", REF_X - 0.35, e["REF"][1], e["REF"][0] + 0.5, e["REF"][3])

    # VDD: from the array's rail up and across on metal 2, onto the amplifier's metal 3 stub
    vdd_y = (e["VDD"][1] + e["VDD"][3]) / 2
    rect(top, "Metal2", VDD_X - 0.4, a["VDD"][1], VDD_X + 0.4, e["VDD"][3])
    rect(top, "Metal2", VDD_X - 0.4, e["VDD"][1], amp_x - 1.0, e["VDD"][3])
    rect(top, "Metal3", amp_x - 1.8, e["VDD"][1], e["VDD"][0] + 0.5, e["VDD"][3])
    via_stack(top, "Metal2", "Metal3", amp_x - 1.4, vdd_y, columns=2, rows=2)

    # substrate ring on VSS, tied to both rails from below
    x1, y1 = -RING_GAP, -RING_GAP
    x2 = e["VSS"][2] + RING_GAP
    y2 = max(array.dbbox().top, amplifier.dbbox().top) + RING_GAP
    outer = substrate_ring(top, x1, y1, x2, y2)
    for x in (2.0, 20.0, 37.0):
        rect(top, "Metal1", x - 0.4, outer[1] + 0.3, x + 0.4, a["VSS"][3])
    for x in [amp_x + 2.0 + 10.0 * k for k in range(8)]:
        rect(top, "Metal3", x - 0.4, outer[1] + 0.5, x + 0.4, e["VSS"][1] + 0.5)
        via_stack(top, "Metal1", "Metal3", x, outer[1] + 0.5)

    # ports
    for name, (metal, box) in array_ports.items():
        label(top, metal, "RFOUT" if name == "OUT" else name, *a[name])
    for name in ("SENSE", "CTRL", "IBIAS"):
        label(top, amplifier_ports[name][0], name, *e[name])
    return layout


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    layout = draw()
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    layout.write(argv[1])
    box = layout.top_cell().dbbox()
    print(f"wrote {argv[1]}: lna_core {box.width():.2f} um x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
