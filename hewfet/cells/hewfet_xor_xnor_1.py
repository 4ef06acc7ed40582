"""X = A ^ B and XN = !(A ^ B) with feedback keepers, after Figure 16 of the squarer thesis (Section 3.4.1)."""

from ..floorplan import GATE_CUTS, MET1_HIGH, MET1_LOW, MET2_OFFSET, N_TOP, P_BOTTOM, PORTS, frame, pad_span, well_pins
from ..geometry import Cell, Rect, Transform
from ..pcells.fet import Gate, Node, chain
from ..rules import relaxed
from .draw import (CUT, HALF, NMOS, PIN_INSET, PMOS, centre, drop, edge_pin, gate_column, gate_contact, mcon_pair,
                   npc_band, strap_column, to_rail, via_pair)

SITES = 12
CORE_LEFT = 150                 # stacks and keepers
PASS_LEFT = 2300                # pass pair
INVERTER_LEFT = 3965            # output inverters
WN, WP = 420, 650
WN_PASS, WP_PASS = 650, 1100
KEEPER_L = 200

# Gate pad heights. A and B enter at the left on li1 lanes at their pad heights.
HEIGHTS = {"A": "high", "B": "low", "xi": "high", "xni": "low"}
PINS = {name: (port.edge, port.row) for name, port in PORTS["hewfet_xor_xnor_1"].items()}

# The keeper column carries xni on its n half and xi on its p half. The xi pad stays
# in the column; the xni poly turns right under it to a pad of its own, one pitch over.
JOG_SHIFT = 460

A_CORE_DROP = 230               # A's via stack, one node column right of its core pad
A_PASS_DROP = 130               # and left of the pass B pad
# li1 beside the pad of a neighbouring gate keeps li.3 corner to corner this far above it
CORNER = 185

# Local met1 (mcon bottoms and bar bottoms)
BOTTOM_MCONS = MET1_LOW + 60    # under the n row, just above the reserved track band
P_MCONS = P_BOTTOM + 60         # on the p straps
N_MCONS = N_TOP - WN_PASS + 70  # on the pass pair's n strap
MCON_PITCH = 360
BAR = 230                       # met1 over one mcon row
XNI_BAR = N_MCONS + 160         # xni from its keeper pad to the pass pair
XNI_MCONS = MET1_HIGH - 200     # xni over the core's p row

# Horizontal met2 buses (bottom, top)
A_BUS = (GATE_CUTS["high"][0] + 80, GATE_CUTS["high"][0] + 250)
B_BUS = (GATE_CUTS["low"][0] + 180, GATE_CUTS["low"][0] + 350)
XI_BUS = (P_MCONS, P_MCONS + 170)
XNI_BUS = (N_MCONS - 55, N_MCONS + 115)
XI_CLIMB = GATE_CUTS["high"][1] + 135      # via bottom where xi leaves its keeper column for met2

def bus(cell: Cell, x0: int, x1: int, span: tuple[int, int]) -> Rect:
    return cell.rect("met2", x0, span[0], x1, span[1])


def build() -> Cell:
    cell = Cell("hewfet_xor_xnor_1")
    frame(cell, SITES)
    width = cell.boundary.x1
    low_cut, high_cut = GATE_CUTS["low"][0], GATE_CUTS["high"][0]

    # DEVICES
    # The core keeps its supplies at both ends, so the gap at the left edge is free for
    # the input lanes and xi and xni stay in the middle of the slice.
    ncore = chain("ncore", NMOS, WN, [Node("VGND"), Gate("A"), Node("n1", contacts=False, width=310), Gate("B"),
                                      Node("xi"), Gate("xni", KEEPER_L), Node("VGND")], implants=False)
    pcore = chain("pcore", PMOS, WP, [Node("VPWR"), Gate("A"), Node("n2", contacts=False, width=310), Gate("B"),
                                      Node("xni"), Gate("xi", KEEPER_L), Node("VPWR")], implants=False)
    npass = chain("npass", NMOS, WN_PASS, [Node("A"), Gate("B"), Node("xni"), Gate("A"), Node("B")], implants=False)
    ppass = chain("ppass", PMOS, WP_PASS, [Node("A"), Gate("B"), Node("xi"), Gate("A"), Node("B")], implants=False)
    ninv = chain("ninv", NMOS, WN, [Node("XN"), Gate("xi"), Node("VGND"), Gate("xni"), Node("X")], implants=False)
    pinv = chain("pinv", PMOS, WP, [Node("XN"), Gate("xi"), Node("VPWR"), Gate("xni"), Node("X")], implants=False)
    n_core = cell.merge(ncore, Transform(CORE_LEFT, N_TOP - WN))
    p_core = cell.merge(pcore, Transform(CORE_LEFT, P_BOTTOM))
    n_pass = cell.merge(npass, Transform(PASS_LEFT, N_TOP - WN_PASS))
    p_pass = cell.merge(ppass, Transform(PASS_LEFT, P_BOTTOM))
    n_inv = cell.merge(ninv, Transform(INVERTER_LEFT, N_TOP - WN))
    p_inv = cell.merge(pinv, Transform(INVERTER_LEFT, P_BOTTOM))

    def left(terminals: dict, net: str) -> Rect:
        return min(terminals[net], key=lambda r: r.x0)

    def right(terminals: dict, net: str) -> Rect:
        return max(terminals[net], key=lambda r: r.x0)

    # GATES
    pads = {}
    columns = {"core A": (n_core, p_core, "A"), "core B": (n_core, p_core, "B"),
               "pass B": (n_pass, p_pass, "B"), "pass A": (n_pass, p_pass, "A"),
               "xi": (n_inv, p_inv, "xi"), "xni": (n_inv, p_inv, "xni")}
    for name, (n, p, net) in columns.items():
        low, high = n[f"gate:{net}"][0], p[f"gate:{net}"][0]
        gate_column(cell, low, high)
        pads[name] = gate_contact(cell, centre(low), HEIGHTS[net])

    # Keeper column
    keeper_n, keeper_p = n_core["gate:xni"][0], p_core["gate:xi"][0]
    keeper_x = centre(keeper_n)
    cell.rect("poly", keeper_p.x0, pad_span("high")[0], keeper_p.x1, keeper_p.y1)
    pads["keeper xi"] = gate_contact(cell, keeper_x, "high")
    jog_x = keeper_x + JOG_SHIFT
    jog_bottom = N_TOP + relaxed("poly.4")
    cell.rect("poly", keeper_n.x0, jog_bottom, jog_x + HALF + relaxed("licon.8"), jog_bottom + keeper_n.width)
    pads["keeper xni"] = gate_contact(cell, jog_x, "low")
    npc_band(cell)

    # SUPPLIES
    for strap in n_core["VGND"] + n_inv["VGND"]:
        to_rail(cell, strap, "VGND")
    for strap in p_core["VPWR"] + p_inv["VPWR"]:
        to_rail(cell, strap, "VPWR")

    # OUTER NODES OF THE PASS PAIR AND THE INVERTERS
    # Each joins its n and p straps with an li1 column moved out past the pad of the
    # gate beside it.
    a_column = strap_column(cell, left(n_pass, "A"), left(p_pass, "A"), pads["pass B"], "left")
    b_column = strap_column(cell, right(n_pass, "B"), right(p_pass, "B"), pads["pass A"], "right")
    strap_column(cell, n_inv["XN"][0], p_inv["XN"][0], pads["xi"], "left")
    x_column = strap_column(cell, n_inv["X"][0], p_inv["X"][0], pads["xni"], "right")

    # A
    # A drops to met2 one node column right of its core pad, away from the landing, and
    # again beside the pass pair's A column; a lane carries it on to the pass A gate.
    a_row, b_row = PINS["A"][1], PINS["B"][1]
    core_a, pass_b = pads["core A"], pads["pass B"]
    a_left_x = centre(core_a) + A_CORE_DROP
    a_right_x = pass_b.x0 - A_PASS_DROP
    high_pad = pad_span("high")
    cell.rect("li1", PIN_INSET, a_row - HALF, a_left_x + HALF, a_row + HALF)
    cell.rect("li1", core_a.x0, pad_span("low")[1] + CORNER, a_left_x + HALF, high_pad[1])
    cell.rect("li1", a_column.x0, pass_b.y1 + CORNER, a_right_x + HALF, high_pad[1])
    cell.rect("li1", a_column.x0, a_row - HALF, pads["pass A"].x1, a_row + HALF)
    a_pads = [drop(cell, x, high_cut) for x in (a_left_x, a_right_x)]
    bus(cell, a_pads[0].x0, a_pads[1].x1, A_BUS)

    # B
    core_b = pads["core B"]
    cell.rect("li1", PIN_INSET, b_row - HALF, core_b.x1, b_row + HALF)
    cell.rect("li1", pass_b.x0, b_row - HALF, b_column.x1, b_row + HALF)
    b_pads = [drop(cell, centre(pad), low_cut) for pad in (core_b, pass_b)]
    bus(cell, b_pads[0].x0, b_pads[1].x1, B_BUS)

    # XI
    # xi climbs the keeper column from the core's n strap to the keeper pad, then runs
    # on met2 to the pass pair's p strap and the inverter gate.
    xi_core = n_core["xi"][0]
    cell.rect("li1", xi_core.x0, BOTTOM_MCONS - 30, xi_core.x1, xi_core.y1)
    foot = mcon_pair(cell, centre(xi_core), BOTTOM_MCONS)
    cell.rect("met1", foot.x0, foot.y0, keeper_x + HALF + 30, BOTTOM_MCONS + CUT + 30)
    mcon_pair(cell, keeper_x, high_cut)
    climb = via_pair(cell, keeper_x, XI_CLIMB)
    cell.rect("met1", keeper_x - HALF - 30, foot.y0, keeper_x + HALF + 30, climb.y1)
    cell.rect("met1", foot.x0, foot.y0, keeper_x, foot.y1)
    pass_xi = p_pass["xi"][0]
    mcon_pair(cell, centre(pass_xi), P_MCONS)
    via_pair(cell, centre(pass_xi), P_MCONS + 30)
    xi_gate = drop(cell, centre(pads["xi"]), high_cut)
    bus(cell, climb.x0, xi_gate.x1, XI_BUS)
    bus(cell, xi_gate.x0, xi_gate.x1, (xi_gate.y0, XI_BUS[1]))

    # XNI
    # xni runs over the core's p row to the jog column, drops to the keeper pad and
    # carries on under the gap to the pass pair's n strap, then on met2 to the inverter.
    # Its mcons sit over the p row and one node column left, to keep the bar clear of
    # xi on the keeper column.
    xni_core = p_core["xni"][0]
    spare = xni_core.x0 - MCON_PITCH
    cell.rect("li1", xni_core.x0, xni_core.y0, xni_core.x1, XNI_MCONS + CUT)
    cell.rect("li1", spare, XNI_MCONS, xni_core.x1, XNI_MCONS + CUT)
    for x0 in (spare, xni_core.x0):
        cell.rect("mcon", x0, XNI_MCONS, x0 + CUT, XNI_MCONS + CUT)
    cell.rect("met1", spare - 60, XNI_MCONS - 30, jog_x + HALF + 30, XNI_MCONS + CUT + 30)
    keeper = mcon_pair(cell, jog_x, low_cut)
    cell.rect("met1", keeper.x0, XNI_BAR, keeper.x1, XNI_MCONS + CUT + 30)
    pass_xni = n_pass["xni"][0]
    xni_pass = drop(cell, centre(pass_xni), N_MCONS)
    cell.rect("met1", keeper.x0, XNI_BAR, xni_pass.x1 - 15, XNI_BAR + BAR)
    xni_gate = drop(cell, centre(pads["xni"]), low_cut)
    bus(cell, xni_pass.x0, xni_gate.x1, XNI_BUS)
    bus(cell, xni_gate.x0, xni_gate.x1, (XNI_BUS[0], xni_gate.y1))

    # XN
    # XN leaves on a met1 bar under the inverters and comes up to its pin under X's strap.
    xn = n_inv["XN"][0]
    cell.rect("li1", xn.x0, BOTTOM_MCONS - 30, xn.x1, xn.y1)
    mcon_pair(cell, centre(xn), BOTTOM_MCONS)
    landing = width - MET2_OFFSET
    xn_mcons = (landing - HALF, landing - HALF - MCON_PITCH)
    cell.rect("li1", xn_mcons[1], PINS["XN"][1] - HALF, width - PIN_INSET, BOTTOM_MCONS + CUT + 30)
    for x0 in xn_mcons:
        cell.rect("mcon", x0, BOTTOM_MCONS, x0 + CUT, BOTTOM_MCONS + CUT)
    cell.rect("met1", xn.x0 - 30, BOTTOM_MCONS - 60, xn_mcons[0] + CUT + 60, BOTTOM_MCONS + CUT + 30)

    # PINS
    edge_pin(cell, "A", "left", a_row, MET2_OFFSET)
    edge_pin(cell, "B", "left", b_row, MET2_OFFSET)
    edge_pin(cell, "X", "right", PINS["X"][1], centre(x_column), "OUTPUT")
    edge_pin(cell, "XN", "right", PINS["XN"][1], landing, "OUTPUT")

    well_pins(cell)
    return cell
