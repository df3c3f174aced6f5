"""Main and replica inverter array with the gate shunt on G."""

from kit import pcell, place, rect

# unit columns left to right: dummy, main (G, OUT) or replica (REF, OUTR)
ORDER = "DMMRMRMRRMRMRMMD"
PITCH = 2.0
FIRST_COLUMN = 5.5

# rows, bottom up (um)
VSS_TOP = 0.7
OUTR_BUS = (1.0, 1.7)
NMOS_Y = 2.08
NMOS_TOP = NMOS_Y + 0.72
G_BUS = (3.05, 3.65)
WELL_BOTTOM = 4.1
REF_BUS = (4.45, 4.75)
PMOS_Y = 5.25
PMOS_TOP = PMOS_Y + 0.92
OUT_BUS = (PMOS_Y + 0.44, PMOS_Y + 1.24)
VDD_BOTTOM = PMOS_Y + 1.9
NTAP_Y = PMOS_Y + 2.45
WELL_TOP = NTAP_Y + 0.9

SHUNT_X = 1.3
SHUNT_Y = 1.0

# every n-well stays 2 um inside the block
WELL_LEFT = FIRST_COLUMN - 0.5
WELL_RIGHT = FIRST_COLUMN + (len(ORDER) - 1) * PITCH + 1.66 + 0.5
WIDTH = WELL_RIGHT + 2.0
HEIGHT = WELL_TOP + 2.0

# drain strips widened for Via1 on the side away from the gates
NMOS_DRAIN = (0.75, 0.96)
PMOS_DRAIN = (0.725, 0.935)
DRAIN_LINE = (0.725, 0.96)
VIA = 0.19

PORTS = {
    "G": ("Metal1", (0, G_BUS[0] - 0.1, 1.0, G_BUS[1] + 0.1)),
    "REF": ("Metal1", (WIDTH - 1.0, REF_BUS[0] - 0.15, WIDTH, REF_BUS[1] + 0.15)),
    "OUT": ("Metal3", (WIDTH - 1.0, OUT_BUS[0], WIDTH, OUT_BUS[1])),
    "OUTR": ("Metal3", (WIDTH - 1.0, OUTR_BUS[0], WIDTH, OUTR_BUS[1])),
    "NW": ("Metal1", (WIDTH - 1.0, NTAP_Y - 0.15, WIDTH, NTAP_Y + 0.75)),
    "VDD": ("Metal2", (0, VDD_BOTTOM, WIDTH - 1.5, HEIGHT)),
    "VSS": ("Metal1", (0, 0, WIDTH, VSS_TOP)),
}


def column(index):
    return FIRST_COLUMN + index * PITCH


def vias(cell, name, x, ys):
    """Column of square vias, lower-left corners at x and each y."""
    for y in ys:
        rect(cell, name, x, y, x + VIA, y + VIA)


def gate_contacts(cell, x):
    """Two contacts from a 0.3 um poly line up to the G bus."""
    for y in (G_BUS[0] + 0.05, G_BUS[0] + 0.39):
        rect(cell, "Cont", x + 0.07, y, x + 0.23, y + 0.16)


def draw(layout):
    cell = layout.create_cell("lna_array")
    nmos = pcell(layout, "nmos", w="0.72u", l="0.3u", ng="1")
    pmos = pcell(layout, "pmos", w="1.84u", l="0.3u", ng="2")
    shunt = pcell(layout, "nmos", w="9u", l="0.3u", ng="5")
    ntap = pcell(layout, "ntap1", w=f"{WELL_RIGHT - WELL_LEFT - 0.6:.2f}u", l="0.6u")
    ptap = pcell(layout, "ptap1", w=f"{WIDTH - 0.2:.2f}u", l="0.5u")

    # substrate tie under the ground rail
    place(cell, ptap, 0.1, 0.1)
    rect(cell, "Metal1", *PORTS["VSS"][1])

    # one well on NW for every pmos, tied along its top edge
    rect(cell, "NWell", WELL_LEFT, WELL_BOTTOM, WELL_RIGHT, WELL_TOP)
    place(cell, ntap, WELL_LEFT + 0.3, NTAP_Y)
    rect(cell, "Metal1", WELL_LEFT + 0.3, NTAP_Y + 0.03, WIDTH, NTAP_Y + 0.57)
    rect(cell, "Metal1", *PORTS["NW"][1])

    # gate shunt: source, drain and bulk on VSS, every finger contacted on the G bus
    place(cell, shunt, SHUNT_X, SHUNT_Y)
    for strip in range(6):
        x = SHUNT_X + 0.07 + 0.68 * strip
        rect(cell, "Metal1", x, VSS_TOP - 0.1, x + 0.16, SHUNT_Y)
    for finger in range(5):
        x = SHUNT_X + 0.34 + 0.68 * finger
        rect(cell, "GatPoly", x, SHUNT_Y + 1.8, x + 0.3, G_BUS[1] + 0.02)
        gate_contacts(cell, x)

    # buses: G enters from the left, REF, OUT and OUTR leave to the right
    mains = [i for i, kind in enumerate(ORDER) if kind == "M"]
    replicas = [i for i, kind in enumerate(ORDER) if kind == "R"]
    rect(cell, "Metal1", *PORTS["G"][1])
    rect(cell, "Metal1", 0, G_BUS[0], column(mains[-1]) + 0.64, G_BUS[1])
    rect(cell, "Metal1", column(replicas[0]) + 0.34, REF_BUS[0], WIDTH, REF_BUS[1])
    rect(cell, "Metal1", *PORTS["REF"][1])
    rect(cell, "Metal3", column(mains[0]) + 0.5, OUT_BUS[0], WIDTH, OUT_BUS[1])
    rect(cell, "Metal3", column(replicas[0]) + 0.5, OUTR_BUS[0], WIDTH, OUTR_BUS[1])

    # supply rail over the well tie, stopped short of the NW port
    rect(cell, "Metal2", *PORTS["VDD"][1])

    for index, kind in enumerate(ORDER):
        x = column(index)
        place(cell, nmos, x, NMOS_Y)
        place(cell, pmos, x, PMOS_Y)
        if kind == "D":
            dummy(cell, x)
        else:
            unit(cell, x, kind == "M")

    return cell, dict(PORTS)


def unit(cell, x, main):
    # nmos source down to the rail, pmos sources up to the VDD rail
    rect(cell, "Metal1", x + 0.07, VSS_TOP - 0.1, x + 0.23, NMOS_Y)
    for source in (0.07, 1.43):
        left = x + source
        rect(cell, "Metal1", left, PMOS_TOP, left + 0.16, PMOS_Y + 1.95)
        rect(cell, "Metal1", left - 0.065, PMOS_Y + 1.95, left + 0.225, PMOS_Y + 2.24)
        vias(cell, "Via1", left - 0.015, (PMOS_Y + 2.0,))

    # one poly line from the nmos gate into both pmos fingers
    rect(cell, "GatPoly", x + 0.34, NMOS_TOP, x + 0.64, PMOS_Y)
    rect(cell, "GatPoly", x + 0.34, PMOS_Y - 0.38, x + 1.32, PMOS_Y - 0.08)
    if main:
        gate_contacts(cell, x + 0.34)
    else:
        rect(cell, "Cont", x + 0.41, REF_BUS[0] + 0.07, x + 0.57, REF_BUS[0] + 0.23)

    # drains joined on Metal2, then up to OUT or down to OUTR on Metal3
    rect(cell, "Metal1", x + NMOS_DRAIN[0], NMOS_Y, x + NMOS_DRAIN[1], NMOS_TOP)
    rect(cell, "Metal1", x + PMOS_DRAIN[0], PMOS_Y, x + PMOS_DRAIN[1], PMOS_TOP)
    vias(cell, "Via1", x + NMOS_DRAIN[0] + 0.01, (NMOS_Y + 0.06, NMOS_Y + 0.47))
    pmos_via = x + PMOS_DRAIN[0] + 0.01
    if main:
        vias(cell, "Via1", pmos_via, (PMOS_Y + 0.08, PMOS_Y + 0.49))
        vias(cell, "Via2", pmos_via, (PMOS_Y + 0.49, PMOS_Y + 0.9))
        rect(cell, "Metal2", x + DRAIN_LINE[0], NMOS_Y + 0.01, x + DRAIN_LINE[1], PMOS_Y + 1.14)
    else:
        vias(cell, "Via1", pmos_via, (PMOS_Y + 0.08,))
        vias(cell, "Via2", pmos_via, (sum(OUTR_BUS) / 2 - VIA / 2,))
        rect(cell, "Metal2", x + DRAIN_LINE[0], OUTR_BUS[0], x + DRAIN_LINE[1], PMOS_Y + 0.32)


def dummy(cell, x):
    # nmos: gate, source and drain to the ground rail
    rect(cell, "GatPoly", x + 0.34, NMOS_Y - 0.40, x + 0.64, NMOS_Y)
    rect(cell, "Cont", x + 0.41, NMOS_Y - 0.33, x + 0.57, NMOS_Y - 0.17)
    rect(cell, "Metal1", x + 0.41, NMOS_Y - 0.38, x + 0.57, NMOS_Y - 0.12)
    for strip in (0.07, 0.75):
        rect(cell, "Metal1", x + strip, VSS_TOP - 0.1, x + strip + 0.16, NMOS_Y)
    rect(cell, "Metal1", x + 0.07, VSS_TOP - 0.1, x + 0.91, NMOS_Y - 0.38)

    # pmos: gate, sources and drain to the well tie
    rect(cell, "GatPoly", x + 0.34, PMOS_TOP + 0.13, x + 1.32, PMOS_TOP + 0.48)
    rect(cell, "Cont", x + 0.41, PMOS_TOP + 0.23, x + 0.57, PMOS_TOP + 0.39)
    rect(cell, "Metal1", x + 0.41, PMOS_TOP + 0.18, x + 0.57, PMOS_TOP + 0.53)
    for strip in (0.07, 0.75, 1.43):
        rect(cell, "Metal1", x + strip, PMOS_TOP, x + strip + 0.16, NTAP_Y + 0.1)
    rect(cell, "Metal1", x + 0.07, PMOS_TOP + 0.53, x + 1.59, NTAP_Y + 0.1)
