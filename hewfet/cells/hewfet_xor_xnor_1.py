"""XOR-XNOR with feedback keepers after the squarer thesis (Section 3.4.1, Figure 16),
with an inverter on each output so that the load never reaches A or B.

The pass pair sits on the left. The core, the keepers and the two output inverters
share one diffusion strip on the right. In the channel between the n and p rows,
li1 runs horizontally in lanes and met1 vertically on the contact columns.
"""

from ..floorplan import frame, track, well_pins
from ..geometry import Cell, Rect, Transform
from ..pcells.fet import Gate, Node, chain
from ..rules import relaxed
from .draw import NMOS, PMOS, npc_over, pin_box, poly_contact, to_rail

SITES = 10
LEFT = 150
CORE = 1660                     # left edge of the core strip
N_BOTTOM = 300
P_TOP = 5140
WN, WP_PASS, WP = 650, 840, 1000
KEEPER_L = 350

# LANES (li1 centres in the channel)
XI_LOW = 1610
B_LANE = 1970
XNI = 2330
XN_LANE = 2690
XI_HIGH = 3050
A_LANE = track(10)             # 3.57 um
X_LANE = track(4)              # 1.53 um

# STUB CONTACTS ON THE STRAPS (mcon centres)
N_STUB = 1250
P_STUB = 4485

CUT = 170
HALF = CUT // 2


def _mcon(cell: Cell, x: int, y: int) -> None:
    cell.rect("mcon", x - HALF, y - HALF, x + HALF, y + HALF)


def _met1(cell: Cell, x: int, y0: int, y1: int) -> None:
    """A vertical met1 run between two mcon centres."""
    side = relaxed("m1.4")
    ends = relaxed("m1.5")
    cell.rect("met1", x - HALF - side, min(y0, y1) - HALF - ends, x + HALF + side, max(y0, y1) + HALF + ends)
    _mcon(cell, x, y0)
    _mcon(cell, x, y1)


def _lane(cell: Cell, y: int, x0: int, x1: int) -> Rect:
    return cell.rect("li1", x0, y - HALF, x1, y + HALF)


def _strap_up(cell: Cell, strap: Rect, y: int) -> None:
    """Extend an n-row strap up to an mcon at y."""
    cell.rect("li1", strap.x0, strap.y0, strap.x1, y + HALF)


def build() -> Cell:
    cell = Cell("hewfet_xor_xnor_1")
    frame(cell, SITES)
    width = cell.boundary.x1
    ends = relaxed("li.5")

    # DEVICES
    npass = chain("npass", NMOS, WN, [Node("A"), Gate("B"), Node("xni"), Gate("A"), Node("B")], implants=False)
    ppass = chain("ppass", PMOS, WP_PASS, [Node("A"), Gate("B"), Node("xi"), Gate("A"), Node("B")],
                  implants=False)
    bare = Node("", contacts=False, width=310)
    ncore = chain("ncore", NMOS, WN, [Node("XN"), Gate("xi"), Node("VGND"), Gate("xni", KEEPER_L), Node("xi"),
                                      Gate("B"), bare, Gate("A"), Node("VGND"), Gate("xni"), Node("X")],
                  implants=False)
    pcore = chain("pcore", PMOS, WP, [Node("XN"), Gate("xi"), Node("VPWR"), Gate("xi", KEEPER_L), Node("xni"),
                                      Gate("B"), bare, Gate("A"), Node("VPWR"), Gate("xni"), Node("X")],
                  implants=False)
    n1 = cell.merge(npass, Transform(LEFT, N_BOTTOM))
    p1 = cell.merge(ppass, Transform(LEFT, P_TOP - WP_PASS))
    n2 = cell.merge(ncore, Transform(CORE, N_BOTTOM))
    p2 = cell.merge(pcore, Transform(CORE, P_TOP - WP))

    def column(terminals: dict, net: str, index: int = 0) -> Rect:
        return sorted(terminals[net], key=lambda r: r.x0)[index]

    def centre(rect: Rect) -> int:
        return (rect.x0 + rect.x1) // 2

    # GATE COLUMNS
    for low, high in ((n1["gate:B"][0], p1["gate:B"][0]), (n1["gate:A"][0], p1["gate:A"][0]),
                      (n2["gate:xi"][0], p2["gate:xi"][0]), (n2["gate:B"][0], p2["gate:B"][0]),
                      (n2["gate:A"][0], p2["gate:A"][0]), (column(n2, "gate:xni", 1), column(p2, "gate:xni", 0))):
        cell.rect("poly", low.x0, low.y0, low.x1, high.y1)
    keeper_low = column(n2, "gate:xni", 0)
    keeper_high = column(p2, "gate:xi", 1)
    keeper_x = centre(keeper_low)
    cell.rect("poly", keeper_low.x0, keeper_low.y0, keeper_low.x1, XNI + HALF + relaxed("licon.8a"))
    upper_bottom = XNI + HALF + relaxed("licon.8a") + relaxed("poly.2")
    cell.rect("poly", keeper_high.x0, upper_bottom, keeper_high.x1, keeper_high.y1)

    x_pass_b = centre(n1["gate:B"][0])
    x_pass_a = centre(n1["gate:A"][0])
    x_xi = centre(n2["gate:xi"][0])
    x_b = centre(n2["gate:B"][0])
    x_a = centre(n2["gate:A"][0])
    x_xni = centre(column(n2, "gate:xni", 1))

    # POLY CONTACTS
    cuts = [
        poly_contact(cell, x_pass_b, B_LANE), poly_contact(cell, x_pass_a, A_LANE),
        poly_contact(cell, x_xi, XI_HIGH), poly_contact(cell, keeper_x, XNI, pad=False),
        poly_contact(cell, x_b, B_LANE), poly_contact(cell, x_a, A_LANE), poly_contact(cell, x_xni, XNI),
    ]
    # The output inverter's xi gate reaches the upper keeper gate through a poly bridge.
    cell.rect("poly", x_xi, XI_HIGH - 75, keeper_high.x0 + 10, XI_HIGH + 75)
    npc_over(cell, cuts)

    # STRAP COLUMNS
    a_x = centre(column(n1, "A"))
    m_x = centre(n1["xni"][0])
    b_x = centre(column(n1, "B"))
    xn_x = centre(n2["XN"][0])
    s2_x = centre(n2["xi"][0])
    x_x = centre(n2["X"][0])
    supply = sorted(n2["VGND"], key=lambda r: r.x0)
    sup1_x = centre(supply[0])

    for strap in (column(n1, "A"), n1["xni"][0], column(n1, "B"), n2["XN"][0], n2["xi"][0]):
        _strap_up(cell, strap, N_STUB)
    _met1(cell, a_x, N_STUB, P_STUB)
    _mcon(cell, a_x, A_LANE)
    _met1(cell, b_x, N_STUB, P_STUB)
    _mcon(cell, b_x, B_LANE)
    _met1(cell, xn_x, N_STUB, P_STUB)
    _mcon(cell, xn_x, XN_LANE)
    _met1(cell, m_x, N_STUB, XNI)
    _met1(cell, m_x, XI_HIGH, P_STUB)
    _met1(cell, sup1_x, XI_LOW, XI_HIGH)
    _met1(cell, s2_x, N_STUB, XI_LOW)
    _met1(cell, s2_x, XNI, P_STUB)
    x_strap = n2["X"][0]
    cell.rect("li1", x_strap.x0, x_strap.y0, x_strap.x1, X_LANE + HALF)
    _met1(cell, x_x, X_LANE, P_STUB)

    # LANES
    _lane(cell, A_LANE, 95, x_a + HALF + ends)
    _lane(cell, B_LANE, 95, x_b + HALF + ends)
    _lane(cell, XI_HIGH, m_x - HALF, sup1_x + HALF)
    _lane(cell, XI_LOW, sup1_x - HALF, s2_x + HALF)
    _lane(cell, XNI, m_x - HALF, x_xni + HALF + ends)
    _lane(cell, XN_LANE, xn_x - HALF, width - 95)
    _lane(cell, X_LANE, x_strap.x0, width - 95)

    # SUPPLIES
    for strap in n2["VGND"]:
        to_rail(cell, strap, "VGND")
    for strap in p2["VPWR"]:
        to_rail(cell, strap, "VPWR")

    # PINS
    cell.pin("A", pin_box(95, A_LANE, 265))
    cell.rect("li1", 95, track(5) - HALF, 265, B_LANE + HALF)
    cell.pin("B", pin_box(95, track(5), 265))
    cell.pin("X", pin_box(width - 265, X_LANE, width - 95), "OUTPUT")
    cell.rect("li1", width - 265, XN_LANE - HALF, width - 95, track(8) + HALF)
    cell.pin("XN", pin_box(width - 265, track(8), width - 95), "OUTPUT")

    well_pins(cell)
    return cell
