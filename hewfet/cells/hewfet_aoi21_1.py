"""Y = !((A1 & A2) | B1), after the AOI of Figure 19 in the squarer thesis (Section 3.4.3)."""

from ..floorplan import N_TOP, P_BOTTOM, PORTS, frame, well_pins
from ..geometry import Cell, Transform
from ..pcells.fet import Gate, Node, chain
from .draw import HALF, NMOS, PMOS, centre, edge_pin, gate_column, gate_contact, mcon_pair, npc_band, to_rail

SITES = 5
LEFT = 150                      # first diffusion edge
WN, WP = 650, 1000

# Gate columns A1, A2, B1 from the left. A1 and A2 enter at the left edge on li1 lanes
# at their pad heights; B1 enters at the right, because A1's pad blocks its lane.
HEIGHTS = {"A1": "low", "A2": "high", "B1": "low"}
PINS = {name: (port.edge, port.row) for name, port in PORTS["hewfet_aoi21_1"].items()}

# Y's right column moves this far left of its strap, to clear B1's landing
Y_SHIFT = 20
BAR = 170                       # met1 joining two mcon pads


def build() -> Cell:
    cell = Cell("hewfet_aoi21_1")
    frame(cell, SITES)
    width = cell.boundary.x1

    # DEVICES
    nmos = chain("n", NMOS, WN, [Node("Y"), Gate("A1"), Node("n1", contacts=False, width=310), Gate("A2"),
                                 Node("VGND"), Gate("B1"), Node("Y")], implants=False)
    pmos = chain("p", PMOS, WP, [Node("p1"), Gate("A1"), Node("VPWR"), Gate("A2"), Node("p1"),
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
    to_rail(cell, n["VGND"][0], "VGND")
    to_rail(cell, p["VPWR"][0], "VPWR")

    # OUTPUT
    # The two n straps of Y join on met1 over the n row, and the right column carries
    # Y up through the gap to the p strap.
    n_left, n_right = sorted(n["Y"], key=lambda r: r.x0)
    p_right = p["Y"][0]
    y_column = centre(n_right) - Y_SHIFT
    n_mcons = n_left.y0 + 90
    p_mcons = p_right.y0 + 80
    left_pad = mcon_pair(cell, centre(n_left), n_mcons)
    for strap, bottom in ((n_right, n_mcons), (p_right, p_mcons)):
        cell.rect("li1", y_column - HALF, bottom, strap.x1, bottom + 530)
    mcon_pair(cell, y_column, n_mcons)
    right_high = mcon_pair(cell, y_column, p_mcons)
    bar = (left_pad.y0 + left_pad.y1) // 2
    cell.rect("met1", left_pad.x0, bar - BAR // 2, right_high.x1, bar + BAR // 2)
    cell.rect("met1", right_high.x0, left_pad.y0, right_high.x1, right_high.y1)
    cell.rect("li1", n_right.x0, PINS["Y"][1] - HALF, width - 230, PINS["Y"][1] + HALF)

    # PULL-UP MIDPOINT
    p_left, p_middle = sorted(p["p1"], key=lambda r: r.x0)
    a = mcon_pair(cell, centre(p_left), p_mcons)
    b = mcon_pair(cell, centre(p_middle), p_mcons)
    bar = (a.y0 + a.y1) // 2
    cell.rect("met1", a.x0, bar - BAR // 2, b.x1, bar + BAR // 2)

    # PINS
    for net, (edge, row) in PINS.items():
        if net == "Y":
            edge_pin(cell, net, edge, row, n_right.x0, "OUTPUT")
        elif edge == "left":
            edge_pin(cell, net, edge, row, pads[net].x1)
        else:
            edge_pin(cell, net, edge, row, pads[net].x0)

    well_pins(cell)
    return cell
