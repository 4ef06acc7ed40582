"""Y = !((A1 & A2) | B1), after the AOI of Figure 19 in the squarer thesis (Section 3.4.3)."""

from ..floorplan import GATE_CUTS, N_TOP, P_BOTTOM, PORTS, frame, well_pins
from ..geometry import Cell, Transform
from ..pcells.fet import Gate, Node, chain
from .draw import NMOS, PMOS, centre, edge_pin, gate_column, gate_contact, mcon_pair, npc_band, pad_bar, to_rail

SITES = 5
LEFT = 150                      # first diffusion edge
WN, WP = 650, 1000

# Gate columns A2, A1, B1 from the left. A2 and A1 enter at the left edge on li1 lanes
# at their pad heights; B1 enters at the right, because A2's pad blocks its lane.
HEIGHTS = {"A2": "low", "A1": "high", "B1": "low"}
PINS = {name: (port.edge, port.row) for name, port in PORTS["hewfet_aoi21_1"].items()}

BAR = 170                       # height of the met1 that carries Y across
Y_JOG = GATE_CUTS["high"][0]    # bottom of Y's met1 across to the p strap, over the high pads


def build() -> Cell:
    cell = Cell("hewfet_aoi21_1")
    frame(cell, SITES)
    width = cell.boundary.x1

    # DEVICES
    # VGND closes both ends of the n row; the pins of both edges lie in the gap, clear of it.
    nmos = chain("n", NMOS, WN, [Node("VGND"), Gate("A2"), Node("n1", contacts=False, width=310), Gate("A1"),
                                 Node("Y"), Gate("B1"), Node("VGND")], implants=False)
    pmos = chain("p", PMOS, WP, [Node("p1"), Gate("A2"), Node("VPWR"), Gate("A1"), Node("p1"),
                                 Gate("B1"), Node("Y")], implants=False)
    n = cell.merge(nmos, Transform(LEFT, N_TOP - WN))
    p = cell.merge(pmos, Transform(LEFT, P_BOTTOM))

    # GATES
    pads = {}
    for net, height in HEIGHTS.items():
        low, high = n[f"gate:{net}"][0], p[f"gate:{net}"][0]
        gate_column(cell, low, high)
        pads[net] = gate_contact(cell, centre(low), height)
    npc_band(cell)

    # SUPPLIES
    for strap in n["VGND"]:
        to_rail(cell, strap, "VGND")
    to_rail(cell, p["VPWR"][0], "VPWR")

    # OUTPUT
    # Y climbs on met1 from its n strap to the high pads, steps right over B1's column
    # and rises to the p strap at the right edge.
    n_y, p_y = n["Y"][0], p["Y"][0]
    n_mcons = n_y.y0 + 90
    p_mcons = p_y.y0 + 80
    low_pad = mcon_pair(cell, centre(n_y), n_mcons)
    high_pad = mcon_pair(cell, centre(p_y), p_mcons)
    cell.rect("met1", low_pad.x0, low_pad.y0, low_pad.x1, Y_JOG + BAR)
    cell.rect("met1", low_pad.x0, Y_JOG, high_pad.x1, Y_JOG + BAR)
    cell.rect("met1", high_pad.x0, Y_JOG, high_pad.x1, high_pad.y1)

    # PULL-UP MIDPOINT
    p_left, p_middle = sorted(p["p1"], key=lambda r: r.x0)
    pad_bar(cell, mcon_pair(cell, centre(p_left), p_mcons), mcon_pair(cell, centre(p_middle), p_mcons))

    # PINS
    for net, (edge, row) in PINS.items():
        if net == "Y":
            edge_pin(cell, net, edge, row, p_y.x0, "OUTPUT")
        elif edge == "left":
            edge_pin(cell, net, edge, row, pads[net].x1)
        else:
            edge_pin(cell, net, edge, row, pads[net].x0)

    well_pins(cell)
    return cell
