"""Error amplifier lna_erramp: OTA, second stage, miller and well caps."""

from collections import namedtuple

from kit import layer, pcell, place, poly_contact, rect, stack

Device = namedtuple("Device", "strips gates bottom top")

# gate head beyond the end of a finger: poly, contact row and metal1 bar
HEAD_POLY = (0.0, 0.53)
HEAD_CONT = (0.30, 0.46)
HEAD_BAR = (0.25, 0.51)

# columns of the vertical metal3 nets
REF_X, SENSE_X = 1.15, 2.15
D1_X, TAIL_X, X_X = 9.14, 11.34, 13.54
CTRL_X = 34.6


def grid(value):
    return round(value / 0.005) * 0.005


class Parts:
    """One instance of each kit PCell variant per layout."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = pcell(self.layout, name, **params)
        return self.cells[key]


def extent(child, name, x, y):
    """Bounding box in um of one layer of a placed child cell."""
    box = child.bbox_per_layer(layer(child.layout(), name)).to_dtype(child.layout().dbu)
    return box.left + x, box.bottom + y, box.right + x, box.top + y


def mos(cell, parts, kind, w, l, ng, x, y):
    """Device with its Activ lower-left at (x, y) um."""
    place(cell, parts.get(kind, w=f"{w}u", l=f"{l}u", ng=str(ng)), x, y)
    pitch = l + 0.38
    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    gates = [(x + 0.34 + k * pitch, x + 0.34 + l + k * pitch) for k in range(ng)]
    return Device(strips, gates, y, y + w / ng)


def strip(cell, device, k, y1, y2):
    """Metal1 of S/D strip k, stretched to span y1..y2."""
    x = device.strips[k]
    rect(cell, "Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def via(cell, parts, bottom, top, x, y, columns=1, rows=1, **params):
    stack = parts.get("via_stack", b_layer=bottom, t_layer=top,
                      vn_columns=columns, vn_rows=rows, **params)
    place(cell, stack, x, y)


def gate_bar(cell, devices, side, x1, x2):
    """Poly heads with contacts on every gate of devices, joined by a Metal1 bar.

    Returns the y of the bar's centre line.
    """
    edge = devices[0].top if side == "top" else devices[0].bottom

    def span(offsets):
        if side == "top":
            return edge + offsets[0], edge + offsets[1]
        return edge - offsets[1], edge - offsets[0]

    for device in devices:
        for p1, p2 in device.gates:
            rect(cell, "GatPoly", p1, span(HEAD_POLY)[0], p2, span(HEAD_POLY)[1])
            low, high = max(p1 + 0.07, x1 + 0.05), min(p2 - 0.07, x2 - 0.05)
            count = int((high - low - 0.16) / 0.36 + 1e-6) + 1
            for i in range(count):
                x = grid((low + high) / 2 + (i - (count - 1) / 2) * 0.36)
                rect(cell, "Cont", x - 0.08, span(HEAD_CONT)[0], x + 0.08, span(HEAD_CONT)[1])
    y1, y2 = span(HEAD_BAR)
    rect(cell, "Metal1", x1, y1, x2, y2)
    return (y1 + y2) / 2


def m2_track(cell, x1, x2, y):
    rect(cell, "Metal2", x1, y - 0.15, x2, y + 0.15)


def m3_column(cell, x, y1, y2, half=0.15):
    rect(cell, "Metal3", x - half, y1, x + half, y2)


def draw(layout):
    """returns (cell, ports)"""
    cell = layout.create_cell("erramp")
    parts = Parts(layout)
    width = 76.2

    # ground rail and substrate ties
    rect(cell, "Metal3", 0, 0, width, 1.6)
    place(cell, parts.get("ptap1", w="30.66u", l="1u"), 3.0, 0.3)
    for i in range(13):
        via(cell, parts, "Metal1", "Metal3", 4.0 + 2.45 * i, 0.8, 2, 2)

    # bias row: tail MT and diode MB alike, then the 10 uA sink M7
    mt = mos(cell, parts, "nmos", 2, 2, 1, 3.0, 2.2)
    mb = mos(cell, parts, "nmos", 2, 2, 1, 6.28, 2.2)
    m7 = mos(cell, parts, "nmos", 20, 2, 10, 9.56, 2.2)
    for device, sources in ((mt, [0]), (mb, [0]), (m7, range(0, 11, 2))):
        for k in sources:
            strip(cell, device, k, 1.0, device.bottom + 0.1)
    ibias_y = gate_bar(cell, [mt, mb, m7], "top", 0.7, m7.gates[-1][1])
    strip(cell, mb, 1, mb.top, ibias_y + 0.13)
    via(cell, parts, "Metal1", "Metal3", 1.0, ibias_y, 2, 2)
    rect(cell, "Metal3", 0, ibias_y - 0.31, 1.35, ibias_y + 0.31)

    # tail up to the pair
    via(cell, parts, "Metal1", "Metal2", mt.strips[1], 2.7)
    m2_track(cell, mt.strips[1] - 0.15, TAIL_X + 0.15, 2.7)
    via(cell, parts, "Metal2", "Metal3", TAIL_X, 2.7)

    # sink drains to CTRL
    for k in range(1, 11, 2):
        via(cell, parts, "Metal1", "Metal2", m7.strips[k], 3.7)
    m2_track(cell, m7.strips[1] - 0.15, CTRL_X + 0.3, 3.7)
    via(cell, parts, "Metal2", "Metal3", CTRL_X, 3.7)

    # input pair, common centroid: M1 (A) on REF, M2 (B) on SENSE, dummies at the row ends
    left, pitch = 5.0, 2.2
    rows = ((5.6, "ABBA"), (9.8, "BAAB"))
    ties = (3.0, left + 5 * pitch + 2.68)
    for tie_x in ties:
        place(cell, parts.get("ptap1", w="1u", l="6.7u"), tie_x, 5.6)
        via(cell, parts, "Metal1", "Metal3", tie_x + 0.5, 6.0, 2, 2)
        m3_column(cell, tie_x + 0.5, 1.0, 6.3, 0.35)
    track_x1, track_x2 = left + pitch, left + 4 * pitch + 1.68
    for y, pattern in rows:
        tail_y, d1_y, x_y = y + 0.4, y + 1.25, y + 2.1
        gate_y = y + 2.5 + sum(HEAD_BAR) / 2
        sense_y = gate_y + 0.6
        for slot, role in enumerate("D" + pattern + "D"):
            device = mos(cell, parts, "nmos", 2.5, 1, 1, left + slot * pitch, y)
            p1, p2 = device.gates[0]
            gate_bar(cell, [device], "top", p1 + 0.13, p2 - 0.13)
            centre = (p1 + p2) / 2
            if role == "D":
                rect(cell, "Metal1", device.strips[0] - 0.08, device.top - 0.3,
                     device.strips[1] + 0.08, device.top + HEAD_BAR[1])
                if slot == 0:
                    rect(cell, "Metal1", ties[0] + 0.8, y + 1.0, device.strips[0], y + 1.5)
                else:
                    rect(cell, "Metal1", device.strips[1], y + 1.0, ties[1] + 0.2, y + 1.5)
                continue
            via(cell, parts, "Metal1", "Metal2", device.strips[0], tail_y)
            via(cell, parts, "Metal1", "Metal2", device.strips[1], d1_y if role == "A" else x_y)
            if role == "A":
                via(cell, parts, "Metal1", "Metal2", centre, gate_y)
            else:
                rect(cell, "Metal1", centre - 0.15, gate_y, centre + 0.15, sense_y + 0.15)
                via(cell, parts, "Metal1", "Metal2", centre, sense_y)
        for track_y, column in ((tail_y, TAIL_X), (d1_y, D1_X), (x_y, X_X)):
            m2_track(cell, track_x1, track_x2, track_y)
            via(cell, parts, "Metal2", "Metal3", column, track_y)
        m2_track(cell, REF_X - 0.3, track_x2, gate_y)
        via(cell, parts, "Metal2", "Metal3", REF_X, gate_y)
        m2_track(cell, SENSE_X - 0.3, track_x2, sense_y)
        via(cell, parts, "Metal2", "Metal3", SENSE_X, sense_y)
    top_row = rows[-1][0]
    ref_top = top_row + 2.5 + sum(HEAD_BAR) / 2 + 0.15
    m3_column(cell, REF_X, rows[0][0] + 2.5 + HEAD_BAR[0] - 0.02, ref_top)
    m3_column(cell, SENSE_X, 6.9, ref_top + 0.6)
    m3_column(cell, TAIL_X, 2.55, top_row + 0.55)
    rect(cell, "Metal3", 0, 10.3, REF_X + 0.15, 10.9)
    rect(cell, "Metal3", 0, 6.9, SENSE_X + 0.15, 7.5)

    # mirror M3/M4 and second stage M6, one n-well on VDD
    m3 = mos(cell, parts, "pmos", 1, 2, 1, 3.0, 14.6)
    m4 = mos(cell, parts, "pmos", 1, 2, 1, 6.28, 14.6)
    m6 = mos(cell, parts, "pmos", 20, 2, 10, 9.56, 14.6)
    d1_bar = gate_bar(cell, [m3, m4], "bottom", m3.strips[0] + 0.28, m4.strips[1] - 0.28)
    strip(cell, m3, 1, m3.bottom, d1_bar - 0.13)
    gate_bar(cell, [m6], "bottom", m4.strips[1] - 0.08, m6.gates[-1][1])
    strip(cell, m4, 1, m4.bottom, d1_bar - 0.13)
    for device, sources in ((m3, [0]), (m4, [0]), (m6, range(0, 11, 2))):
        for k in sources:
            strip(cell, device, k, device.top - 0.1, 18.0)
    # the pcells' pSD edges end 0.24 um apart between neighbours, under pSD.b: fill the gaps
    rect(cell, "pSD", 5.8, 14.3, 9.5, 15.9)
    place(cell, parts.get("ntap1", w="30.8u", l="1u"), 2.95, 17.5)
    rect(cell, "NWell", 2.69, 14.29, 34.0, 18.74)
    rect(cell, "Metal3", 0, 17.6, 33.66, 18.4)
    for i in range(13):
        via(cell, parts, "Metal1", "Metal3", 4.0 + 2.4 * i, 18.0, 2, 2)

    # d1 and x from the pair
    m3_column(cell, D1_X, rows[0][0] + 1.25 - 0.15, d1_bar + 0.15)
    m3_column(cell, X_X, rows[0][0] + 2.1 - 0.15, d1_bar + 0.15)
    via(cell, parts, "Metal1", "Metal2", 7.0, d1_bar)
    m2_track(cell, 7.0 - 0.15, D1_X + 0.15, d1_bar)
    via(cell, parts, "Metal2", "Metal3", D1_X, d1_bar)
    via(cell, parts, "Metal1", "Metal2", X_X, d1_bar)
    via(cell, parts, "Metal2", "Metal3", X_X, d1_bar)
    m2_track(cell, X_X - 0.3, X_X + 0.3, d1_bar)

    # second-stage drains to CTRL
    for k in range(1, 11, 2):
        via(cell, parts, "Metal1", "Metal2", m6.strips[k], 15.6)
    m2_track(cell, m6.strips[1] - 0.15, CTRL_X + 0.3, 15.6)
    via(cell, parts, "Metal2", "Metal3", CTRL_X, 15.6)

    # CTRL column, and its line out to the left edge under the well cap
    m3_column(cell, CTRL_X, 3.55, 24.0, 0.3)
    rect(cell, "Metal3", 0, 19.0, CTRL_X + 0.3, 19.6)

    # nulling resistor: CTRL at the foot, nz at the head
    place(cell, parts.get("rppd", w="0.5u", l="22.8u", b="0"), 35.6, 22.0)
    via(cell, parts, "Metal1", "Metal3", 35.85, 20.8, 2, 2)
    rect(cell, "Metal1", 35.62, 20.8, 36.08, 21.7)
    rect(cell, "Metal3", CTRL_X - 0.3, 20.5, 36.2, 21.1)
    via(cell, parts, "Metal1", "Metal5", 35.85, 46.0, 2, 2)
    rect(cell, "Metal1", 35.62, 45.1, 36.08, 46.0)
    rect(cell, "Metal5", 35.4, 45.4, 38.8, 46.6)

    # well cap Cw: top plate CTRL, bottom plate VDD
    well_cap = parts.get("cmim", w="26u", l="26u")
    place(cell, well_cap, 3.6, 21.8)
    for x in (9.0, 23.0):
        via(cell, parts, "Metal3", "Metal5", x, 18.0, 3, 3)
        rect(cell, "Metal5", x - 0.7, 17.4, x + 0.7, 21.5)
    # the top plate's inset in its MIM differs with the cap size, so it is read from the pcell;
    # every TopMetal1 tab is as tall as its via pad, to leave no notch under TM1.b
    plate = extent(well_cap, "TopMetal1", 3.6, 21.8)
    via(cell, parts, "Metal3", "TopMetal1", 32.5, 23.6, 3, 3, vt1_columns=2, vt1_rows=2)
    rect(cell, "TopMetal1", plate[2] - 1.0, 22.55, 32.5, 24.65)
    rect(cell, "Metal3", 32.5, 23.2, CTRL_X + 0.3, 24.0)

    # miller cap Cm: top plate x, bottom plate nz
    miller_cap = parts.get("cmim", w="36.5u", l="36.5u")
    place(cell, miller_cap, 39.1, 11.3)
    plate = extent(miller_cap, "TopMetal1", 39.1, 11.3)
    via(cell, parts, "Metal1", "Metal2", 33.0, d1_bar)
    m2_track(cell, 33.0 - 0.15, 37.0, d1_bar)
    via(cell, parts, "Metal2", "TopMetal1", 37.0, d1_bar, 3, 3, vt1_columns=2, vt1_rows=2)
    rect(cell, "TopMetal1", 37.0, d1_bar - 1.05, plate[0] + 1.0, d1_bar + 1.05)

    # power-down: xsi at the end of the IBIAS line, xsx and xsc in the well beside x and CTRL;
    # the gates come in on metal4 from the left edge
    si = mos(cell, parts, "nmos", 0.5, 0.13, 1, 35.4, 3.2)
    strip(cell, si, 0, 1.0, si.bottom)
    via(cell, parts, "Metal1", "Metal3", si.strips[0], 0.8, 2, 2)
    strip(cell, si, 1, si.top, ibias_y + 0.13)
    rect(cell, "Metal1", m7.gates[-1][1] - 0.1, ibias_y - 0.13, si.strips[1] + 0.08, ibias_y + 0.13)
    rect(cell, "GatPoly", si.gates[0][0], 2.35, si.gates[0][1], si.bottom)
    rect(cell, "GatPoly", si.gates[0][0], 2.35, 36.75, 2.65)
    poly_contact(cell, 36.6, 2.5)
    stack(cell, "Metal1", "Metal4", 36.6, 2.5)
    rect(cell, "Metal4", 0, 11.8, 36.8, 12.2)
    rect(cell, "Metal4", 36.4, 2.3, 36.8, 12.2)

    sx = mos(cell, parts, "pmos", 0.5, 0.5, 1, 35.3, 15.2)
    sc = mos(cell, parts, "pmos", 1, 0.13, 1, 37.0, 15.2)
    rect(cell, "NWell", 33.9, 14.29, 38.6, 18.74)
    strip(cell, sx, 0, d1_bar - 0.12, sx.bottom)
    via(cell, parts, "Metal1", "Metal2", sx.strips[0], d1_bar)
    via(cell, parts, "Metal1", "Metal2", sc.strips[1], 15.6)
    m2_track(cell, CTRL_X, sc.strips[1] + 0.15, 15.6)
    strip(cell, sx, 1, sx.top, 17.6)
    strip(cell, sc, 0, sc.top, 17.6)
    rect(cell, "Metal1", 33.4, 17.53, sc.strips[0] + 0.08, 18.47)
    rect(cell, "pSD", 36.5, 14.9, 37.0, 16.0)
    rect(cell, "GatPoly", sx.gates[0][0], sx.top, sx.gates[0][1], 16.68)
    rect(cell, "GatPoly", sx.gates[0][0], 16.38, 38.3, 16.68)
    poly_contact(cell, 38.15, 16.53)
    stack(cell, "Metal1", "Metal4", 38.15, 16.53)
    rect(cell, "Metal4", 0, 12.6, 38.35, 13.0)
    rect(cell, "Metal4", 37.95, 12.6, 38.35, 16.73)

    ports = {
        "VSS": ("Metal3", (0, 0, width, 1.6)),
        "IBIAS": ("Metal3", (0, ibias_y - 0.31, 1.35, ibias_y + 0.31)),
        "SENSE": ("Metal3", (0, 6.9, SENSE_X + 0.15, 7.5)),
        "REF": ("Metal3", (0, 10.3, REF_X + 0.15, 10.9)),
        "VDD": ("Metal3", (0, 17.6, 2.0, 18.4)),
        "CTRL": ("Metal3", (0, 19.0, 2.0, 19.6)),
        "BIAS_OFF": ("Metal4", (0, 11.8, 1.0, 12.2)),
        "BIAS_ON": ("Metal4", (0, 12.6, 1.0, 13.0)),
    }
    return cell, ports
