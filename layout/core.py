"""lna_core: the inverter array and the error amplifier in one cell.

Usage: python layout/core.py build/gds/lna_core.gds
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import erramp  # noqa: E402
import inverter_array  # noqa: E402
from kit import label, new_layout, pcell, place, poly_contact, rect, stack  # noqa: E402

# the amplifier sits right of the array; the channel between them carries REF, VDD and VSS
# and keeps the array's NW well and its ntap far from the amplifier's VDD well
CHANNEL = 10.0
REF_X = 43.0
VDD_X = 36.0

# substrate ring, outside the blocks
RING_GAP = 2.0
RING_WIDTH = 1.0

# enable receivers above the array, on one shared VDD tap row level with the channel's VDD line;
# their wells stay 7 um clear of the NW tap row
RECEIVER_X = 1.0
RECEIVER_Y = 13.1
RECEIVER_WIDTH = 14.6
RECEIVER_TAP = 4.9
INVERTER_X = (11.6, 13.2)

# bypass gate in the channel, beside the ends of the G and REF buses
BYPASS_X = 40.3
BYPASS_VDD_X, FAST_ON_X, FAST_OFF_X = 42.1, 44.2, 45.0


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


def receiver(layout):
    """lna_receiver: long pull-down on EN and two inverters, taps below and above."""
    cell = layout.create_cell("lna_receiver")
    width = RECEIVER_WIDTH

    # taps and the n-well of the top half
    place(cell, pcell(layout, "ptap1", w=f"{width - 0.6:.2f}u", l="0.5u"), 0.3, 0.05)
    rect(cell, "Metal1", 0, 0, width, 0.6)
    place(cell, pcell(layout, "ntap1", w=f"{width - 0.6:.2f}u", l="0.6u"), 0.3, RECEIVER_TAP - 0.3)
    rect(cell, "Metal1", 0, RECEIVER_TAP - 0.3, width, RECEIVER_TAP + 0.3)
    rect(cell, "NWell", 0, 2.6, width, RECEIVER_TAP + 0.54)

    # pull-down: source pad to the rail, gate to VDD, drain pad on EN
    place(cell, pcell(layout, "nmos", w="0.15u", l="10u", ng="1"), 0.3, 1.1)
    rect(cell, "Metal1", 0.37, 0.5, 0.53, 1.38)
    rect(cell, "GatPoly", 5.5, 1.5, 5.8, 2.2)
    poly_contact(cell, 5.65, 2.2)
    rect(cell, "Metal1", 5.5, 2.2, 5.8, RECEIVER_TAP)

    # EN from the left edge on metal2
    rect(cell, "Metal1", 10.81, 1.12, 10.97, 1.5)
    rect(cell, "Metal1", 10.74, 1.5, 11.04, 2.38)
    rect(cell, "Metal1", 10.81, 2.02, INVERTER_X[0], 2.38)
    stack(cell, "Metal1", "Metal2", 10.89, 1.75)
    rect(cell, "Metal2", -RECEIVER_X, 1.6, 11.04, 1.9)

    nmos = pcell(layout, "nmos", w="0.5u", l="0.13u", ng="1")
    pmos = pcell(layout, "pmos", w="1u", l="0.13u", ng="1")
    for x in INVERTER_X:
        place(cell, nmos, x, 1.1)
        place(cell, pmos, x, 2.95)
        rect(cell, "Metal1", x + 0.07, 0.5, x + 0.23, 1.1)
        rect(cell, "Metal1", x + 0.07, 3.95, x + 0.23, RECEIVER_TAP)
        rect(cell, "Metal1", x + 0.58, 1.1, x + 0.74, 3.95)
        rect(cell, "GatPoly", x + 0.34, 1.78, x + 0.47, 2.77)
        rect(cell, "GatPoly", x - 0.15, 2.05, x + 0.47, 2.35)
        poly_contact(cell, x - 0.15, 2.2)

    # OFF into the second inverter
    rect(cell, "Metal1", INVERTER_X[0] + 0.58, 2.02, INVERTER_X[1], 2.38)
    return cell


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

    # G bus on to the bypass gate
    g_bus = inverter_array.G_BUS
    rect(top, "Metal1", inverter_array.WIDTH - 6.0, g_bus[0], BYPASS_X + 0.23, g_bus[1])

    # bypass gate: nmos over pmos, G on the left strips, REF on the right, gates contacted outside
    place(top, pcell(layout, "nmos", w="1u", l="0.13u", ng="1"), BYPASS_X, 2.85)
    place(top, pcell(layout, "pmos", w="2u", l="0.13u", ng="1"), BYPASS_X, -0.1)
    rect(top, "Metal1", BYPASS_X + 0.07, 1.9, BYPASS_X + 0.23, 2.85)
    rect(top, "Metal1", BYPASS_X + 0.58, 1.9, BYPASS_X + 0.74, a["REF"][1])
    rect(top, "GatPoly", BYPASS_X + 0.34, 2.3, BYPASS_X + 0.47, 2.85)
    rect(top, "GatPoly", BYPASS_X + 0.34, 2.3, BYPASS_X + 1.46, 2.6)
    poly_contact(top, BYPASS_X + 1.31, 2.45)
    rect(top, "GatPoly", BYPASS_X + 0.34, -0.45, BYPASS_X + 0.47, -0.1)
    poly_contact(top, BYPASS_X + 0.405, -0.6)

    # its well on VDD, with a tap fed from the channel's VDD line
    place(top, pcell(layout, "ntap1", w="1u", l="1u"), BYPASS_VDD_X - 0.5, 0)
    rect(top, "NWell", BYPASS_X - 0.31, -0.41, BYPASS_VDD_X + 0.74, 2.21)
    via_stack(top, "Metal1", "Metal2", BYPASS_VDD_X, 0.5)
    rect(top, "Metal2", BYPASS_VDD_X - 0.3, 0.2, BYPASS_VDD_X + 0.3, e["VDD"][3])

    # receivers: fast below the shared tap row, bias mirrored above it
    cell = receiver(layout)
    mirror_y = RECEIVER_Y + 2 * RECEIVER_TAP
    place(top, cell, RECEIVER_X, RECEIVER_Y)
    place(top, cell, RECEIVER_X, mirror_y, mirror=True)
    tap_y = RECEIVER_Y + RECEIVER_TAP
    rect(top, "Metal2", RECEIVER_X, tap_y - 0.4, VDD_X, tap_y + 0.4)
    for k in range(7):
        stack(top, "Metal1", "Metal2", RECEIVER_X + 1.0 + 2.0 * k, tap_y)
    off_x = RECEIVER_X + INVERTER_X[0] + 0.66
    on_x = RECEIVER_X + INVERTER_X[1] + 0.66

    # fast_on and fast_off: metal3 to the channel, metal2 down to the bypass gates
    stack(top, "Metal1", "Metal3", off_x, RECEIVER_Y + 3.0)
    stack(top, "Metal1", "Metal3", on_x, RECEIVER_Y + 2.2)
    rect(top, "Metal3", off_x - 0.15, RECEIVER_Y + 2.85, FAST_OFF_X + 0.15, RECEIVER_Y + 3.15)
    rect(top, "Metal3", on_x - 0.15, RECEIVER_Y + 2.05, FAST_ON_X + 0.15, RECEIVER_Y + 2.35)
    stack(top, "Metal2", "Metal3", FAST_OFF_X, RECEIVER_Y + 3.0)
    stack(top, "Metal2", "Metal3", FAST_ON_X, RECEIVER_Y + 2.2)
    rect(top, "Metal2", FAST_OFF_X - 0.15, -0.73, FAST_OFF_X + 0.15, RECEIVER_Y + 3.15)
    rect(top, "Metal2", FAST_ON_X - 0.15, 2.3, FAST_ON_X + 0.15, RECEIVER_Y + 2.35)
    stack(top, "Metal1", "Metal2", FAST_OFF_X, -0.58)
    stack(top, "Metal1", "Metal2", FAST_ON_X, 2.45)
    rect(top, "Metal1", BYPASS_X + 0.275, -0.73, FAST_OFF_X + 0.15, -0.43)
    rect(top, "Metal1", BYPASS_X + 1.16, 2.3, FAST_ON_X + 0.15, 2.6)

    # BIAS_OFF and bias_on: metal4 down past the fast receiver and across to the amplifier
    stack(top, "Metal1", "Metal4", off_x, mirror_y - 3.0)
    stack(top, "Metal1", "Metal4", on_x, mirror_y - 2.2)
    rect(top, "Metal4", off_x - 0.2, e["BIAS_OFF"][1], off_x + 0.2, mirror_y - 2.9)
    rect(top, "Metal4", on_x - 0.2, e["BIAS_ON"][1], on_x + 0.2, mirror_y - 2.1)
    rect(top, "Metal4", 0, e["BIAS_OFF"][1], amp_x + 0.5, e["BIAS_OFF"][3])
    rect(top, "Metal4", on_x - 0.2, e["BIAS_ON"][1], amp_x + 0.5, e["BIAS_ON"][3])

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
    for y in (RECEIVER_Y, mirror_y - 0.6):
        rect(top, "Metal1", x1 - 0.5, y, RECEIVER_X + 0.5, y + 0.6)

    # ports
    for name, (metal, box) in array_ports.items():
        label(top, metal, "RFOUT" if name == "OUT" else name, *a[name])
    for name in ("SENSE", "CTRL", "IBIAS"):
        label(top, amplifier_ports[name][0], name, *e[name])
    label(top, "Metal2", "FAST_EN", 0, RECEIVER_Y + 1.6, 1.0, RECEIVER_Y + 1.9)
    label(top, "Metal2", "BIAS_EN", 0, mirror_y - 1.9, 1.0, mirror_y - 1.6)
    label(top, "Metal4", "BIAS_OFF", 0, e["BIAS_OFF"][1], 1.0, e["BIAS_OFF"][3])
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
