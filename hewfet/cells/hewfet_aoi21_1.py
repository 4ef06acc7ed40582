"""Y = !((A1 & A2) | B1), after the AOI of Figure 19 in the squarer thesis (Section 3.4.3)."""

from ..floorplan import frame, track, well_pins
from ..geometry import Cell, Transform
from ..pcells.fet import Gate, Node, chain
from .draw import NMOS, PMOS, li_to_contact, npc_over, pin_box, poly_contact, to_rail

SITES = 5
LEFT = 150                      # first diffusion edge
N_BOTTOM = 300
P_TOP = 5140
WN, WP = 650, 1000


def build() -> Cell:
    cell = Cell("hewfet_aoi21_1")
    frame(cell, SITES)
    width = cell.boundary.x1

    # DEVICES
    nmos = chain("n", NMOS, WN, [Node("VGND"), Gate("A2"), Node("n1"), Gate("A1"), Node("Y"),
                                 Gate("B1"), Node("VGND")], implants=False)
    pmos = chain("p", PMOS, WP, [Node("p1"), Gate("A2"), Node("VPWR"), Gate("A1"), Node("p1"),
                                 Gate("B1"), Node("Y")], implants=False)
    n = cell.merge(nmos, Transform(LEFT, N_BOTTOM))
    p = cell.merge(pmos, Transform(LEFT, P_TOP - WP))

    # GATE COLUMNS
    columns = {}
    for net in ("A2", "A1", "B1"):
        low, high = n[f"gate:{net}"][0], p[f"gate:{net}"][0]
        cell.rect("poly", low.x0, low.y0, low.x1, high.y1)
        columns[net] = (low.x0 + low.x1) // 2

    # INPUTS
    cuts = []
    for net, k in (("A2", 9), ("A1", 7), ("B1", 5)):
        cut = poly_contact(cell, columns[net], track(k))
        cuts.append(cut)
        li_to_contact(cell, cut, 95)
        cell.pin(net, pin_box(95, track(k), 265))
    npc_over(cell, cuts)

    # SUPPLIES
    for strap in n["VGND"]:
        to_rail(cell, strap, "VGND")
    to_rail(cell, p["VPWR"][0], "VPWR")

    # PULL-UP MIDPOINT
    left, right = sorted(p["p1"], key=lambda r: r.x0)
    cell.rect("li1", left.x0, 3900, right.x1, 4070)
    cell.rect("li1", left.x0, 3900, left.x1, left.y1)
    cell.rect("li1", right.x0, 3900, right.x1, right.y1)

    # OUTPUT
    edge = width - 95
    spine = (edge - 170, edge)
    low, high = n["Y"][0], p["Y"][0]
    cell.rect("li1", low.x0, low.y0, low.x1, 1330)
    cell.rect("li1", low.x0, 1160, spine[1], 1330)
    cell.rect("li1", spine[0], 1160, spine[1], 4170)
    cell.rect("li1", high.x0, 4000, spine[1], 4170)
    cell.rect("li1", high.x0, 4000, high.x1, high.y1)
    cell.pin("Y", pin_box(spine[0], track(7), spine[1]), "OUTPUT")

    well_pins(cell)
    return cell
