"""Q = D at the rising edge of CLK: a true single-phase clock flip-flop whose keepers never oppose a stage that evaluates."""

from ..floorplan import (CLOCKS, GATE_CUTS, HEIGHT, MET2_OFFSET, N_TOP, P_BOTTOM, PORTS, UPPER_INSET, frame,
                         met2_track, well_pins)
from ..geometry import Cell, Rect, Transform
from ..pcells.fet import Gate, Node, chain
from ..rules import relaxed
from .draw import (CUT, HALF, NMOS, PMOS, centre, drop, edge_pin, gate_column, gate_contact, mcon_pair, npc_band,
                   strap_column, to_rail)

SITES = 17
LEFT = 200
WN, WP_INPUT, WP = 420, 650, 650
KEEPER_Q_L = 350
GROUP_GAP = 300                 # difftap.3 between the two n chains

# Gate columns, left to right: x (inverter), D, xb (x keeper), x, c (y keeper), CLK in the
# first group; CLK, Q (qb keepers), y, qb in the second. MP9's clock gate has no pad and
# joins the second group's clock column over the p row.
HEIGHTS = {"x_inv": "low", "D": "high", "keep_x": "low", "x": "high", "keep_y": "low", "clk_1": "high",
           "clk_2": "high", "keep_q": "high", "y": "low", "qb": "high"}
PINS = {name: (port.edge, port.row) for name, port in PORTS["hewfet_tspc_dff_1"].items()}

# Node strips drawn wider than the rules need
XB_END = 430                    # xb strap clear of the inverter's pad as it rises
RISER = 570                     # a riser column clear of both neighbouring pads
Y_TAP = 480                     # y at the start of the second p chain, strap at its left end

LOW_LANE = (GATE_CUTS["low"][0], GATE_CUTS["low"][0] + CUT)        # li1 lanes in the low zone
HIGH_LANE = (GATE_CUTS["high"][0] + 85, GATE_CUTS["high"][0] + 255)
P_MCONS = P_BOTTOM + 60
X_LINE = P_BOTTOM + WP_INPUT - 340                                 # x li1 over the first p chain
XB_RISER = 870                 # xb met1 from the low zone up to the p row, clear of D's drop
DROP_PITCH = CUT + 190          # ct.2 pitch of the second mcon of a drop


def build() -> Cell:
    cell = Cell("hewfet_tspc_dff_1")
    frame(cell, SITES)
    low_cut, high_cut = GATE_CUTS["low"][0], GATE_CUTS["high"][0]

    # DEVICES
    n_first = chain("n1", NMOS, WN, [
        Node("xb", width=XB_END), Gate("x"), Node("VGND"), Gate("D"), Node("x", width=RISER), Gate("xb"),
        Node("b"), Gate("x"), Node("y", width=RISER), Gate("c"), Node("b"), Gate("CLK"), Node("VGND")],
        implants=False)
    # a spans the n chain from the x strap to the second b strap, so MP2 shares the clock column
    span = RISER + 150 + 310 + 150 + RISER + 150 + 310
    p_first = chain("p1", PMOS, WP_INPUT, [
        Node("xb", width=XB_END), Gate("x"), Node("VPWR"), Gate("D"), Node("a", contacts=False, width=span),
        Gate("CLK"), Node("x")], implants=False)
    n_second = chain("n2", NMOS, WN, [
        Node("c", width=Y_TAP), Gate("CLK"), Node("qb", width=310 + 150 + 270), Gate("Q", KEEPER_Q_L),
        Node("c", width=RISER), Gate("y"), Node("VGND"), Gate("qb"), Node("Q")], implants=False)
    p_second = chain("p2", PMOS, WP, [
        Node("y", width=Y_TAP), Gate("CLK"), Node("VPWR"), Gate("CLK"), Node("e", contacts=False),
        Gate("Q", KEEPER_Q_L), Node("qb", width=RISER), Gate("y"), Node("VPWR"), Gate("qb"), Node("Q")],
        implants=False)
    second = LEFT + n_first.bbox().x1 + GROUP_GAP
    n1 = cell.merge(n_first, Transform(LEFT, N_TOP - WN))
    p1 = cell.merge(p_first, Transform(LEFT, P_BOTTOM))
    n2 = cell.merge(n_second, Transform(second, N_TOP - WN))
    p2 = cell.merge(p_second, Transform(second, P_BOTTOM))

    def by_x(rects: list[Rect]) -> list[Rect]:
        return sorted(rects, key=lambda r: r.x0)

    # GATES
    gates = {
        "x_inv": (by_x(n1["gate:x"])[0], by_x(p1["gate:x"])[0]),
        "D": (by_x(n1["gate:D"])[0], by_x(p1["gate:D"])[0]),
        "keep_x": (by_x(n1["gate:xb"])[0], None),
        "x": (by_x(n1["gate:x"])[1], None),
        "keep_y": (by_x(n1["gate:c"])[0], None),
        "clk_1": (by_x(n1["gate:CLK"])[0], by_x(p1["gate:CLK"])[0]),
        "clk_2": (by_x(n2["gate:CLK"])[0], by_x(p2["gate:CLK"])[0]),
        "keep_q": (by_x(n2["gate:Q"])[0], by_x(p2["gate:Q"])[0]),
        "y": (by_x(n2["gate:y"])[0], by_x(p2["gate:y"])[0]),
        "qb": (by_x(n2["gate:qb"])[0], by_x(p2["gate:qb"])[0]),
    }
    pads = {}
    for name, (low, high) in gates.items():
        height = HEIGHTS[name]
        if high is not None:
            gate_column(cell, low, high)
        else:
            cell.rect("poly", low.x0, low.y1, low.x1, GATE_CUTS[height][1])
        pads[name] = gate_contact(cell, centre(low), height)

    # MP9's clock gate joins the second clock column over the p row
    keeper_clock = by_x(p2["gate:CLK"])[1]
    clock = gates["clk_2"][1]
    bridge = (keeper_clock.y1, keeper_clock.y1 + relaxed("poly.1a"))
    cell.rect("poly", clock.x0, clock.y1, keeper_clock.x1, bridge[1])
    npc_band(cell)

    # SUPPLIES
    for strap in n1["VGND"] + n2["VGND"]:
        to_rail(cell, strap, "VGND")
    for strap in p1["VPWR"] + p2["VPWR"]:
        to_rail(cell, strap, "VPWR")

    # B AND C
    # Each joins its two n straps with li1 under the n row, past the strap between them.
    under = (N_TOP - WN - 380, N_TOP - WN - 380 + CUT)
    for straps in (by_x(n1["b"]), by_x(n2["c"])):
        for strap in straps:
            cell.rect("li1", strap.x0, under[0], strap.x1, strap.y1)
        cell.rect("li1", straps[0].x0, under[0], straps[-1].x1, under[1])

    # c also rises at the left end of the second group and runs left in the low zone to the y keeper
    c_end = by_x(n2["c"])[0]
    cell.rect("li1", c_end.x0, c_end.y0, c_end.x1, LOW_LANE[1])
    cell.rect("li1", pads["keep_y"].x0, LOW_LANE[0], c_end.x1, LOW_LANE[1])

    # X
    # A riser from the n strap between D and the x keeper climbs to the high lane, which passes MN2's
    # pad and climbs again beside the clock column into the first p chain, over a to the p strap.
    # The low lane takes x left to the inverter.
    x_n = n1["x"][0]
    x_p = p1["x"][0]
    middle = (pads["D"].x1 + pads["keep_x"].x0) // 2
    riser = Rect("li1", middle - HALF, x_n.y0, middle + HALF, HIGH_LANE[1])
    cell.add(riser)
    cell.rect("li1", riser.x0, x_n.y0, x_n.x1, x_n.y1)
    climb_x1 = pads["clk_1"].x0 - relaxed("li.3")
    climb = cell.rect("li1", climb_x1 - CUT, HIGH_LANE[0], climb_x1, X_LINE + CUT)
    cell.rect("li1", climb.x0, X_LINE, x_p.x1, X_LINE + CUT)
    cell.rect("li1", pads["x_inv"].x0, LOW_LANE[0], riser.x1, LOW_LANE[1])
    cell.rect("li1", riser.x0, HIGH_LANE[0], climb.x1, HIGH_LANE[1])

    # XB
    # The inverter's two straps and the x keeper's pad meet on met1: a line in the low zone from the
    # n strap to the pad, and a riser to the p strap placed clear of the pair of mcons of D's drop.
    xb_n = n1["xb"][0]
    xb_p = p1["xb"][0]
    cell.rect("li1", xb_n.x0, xb_n.y0, xb_n.x1, low_cut + DROP_PITCH + CUT + 80)
    xb_low = mcon_pair(cell, centre(xb_n), low_cut)
    xb_high = mcon_pair(cell, centre(xb_p), P_MCONS)
    xb_pad = mcon_pair(cell, centre(pads["keep_x"]), low_cut)
    cell.rect("met1", xb_low.x0, xb_low.y1 - 230, xb_pad.x1, xb_low.y1)
    cell.rect("met1", XB_RISER, xb_low.y1 - 230, XB_RISER + 230, xb_high.y1)
    cell.rect("met1", xb_high.x0, xb_high.y1 - 230, XB_RISER + 230, xb_high.y1)

    # QB
    # The n strap of the second chain rises into the low zone and runs right to a riser down
    # from the p strap, and a high lane carries qb on to the output inverter.
    qb_n = n2["qb"][0]
    qb_p = p2["qb"][0]
    cell.rect("li1", qb_n.x0, qb_n.y0, qb_n.x1, LOW_LANE[1])
    cell.rect("li1", qb_p.x0, LOW_LANE[0], qb_p.x1, qb_p.y1)
    cell.rect("li1", qb_n.x0, LOW_LANE[0], qb_p.x1, LOW_LANE[1])
    cell.rect("li1", qb_p.x0, HIGH_LANE[0], pads["qb"].x1, HIGH_LANE[1])

    # Y
    # y runs on one met1 line through the low zone, from a riser on its n strap to the y pad of
    # the output stage, taking in the p strap at the start of the second group.
    y_n = n1["y"][0]
    y_p = p2["y"][0]
    y_riser = Rect("li1", pads["x"].x1 + relaxed("li.3"), y_n.y0, pads["x"].x1 + relaxed("li.3") + CUT,
                   low_cut + DROP_PITCH + CUT + 80)
    cell.add(y_riser)
    cell.rect("li1", y_n.x0, y_n.y0, y_riser.x1, y_n.y1)
    n_pad = mcon_pair(cell, centre(y_riser), low_cut)
    p_pad = mcon_pair(cell, centre(y_p), P_MCONS)
    y_pad = mcon_pair(cell, centre(pads["y"]), low_cut)
    cell.rect("met1", p_pad.x0, n_pad.y0, p_pad.x1, p_pad.y1)
    cell.rect("met1", n_pad.x0, n_pad.y0, y_pad.x1, n_pad.y0 + 230)

    # Q
    q_column = strap_column(cell, n2["Q"][0], p2["Q"][0], pads["qb"], "right")
    q_gate = mcon_pair(cell, centre(pads["keep_q"]), high_cut)
    q_strap = mcon_pair(cell, centre(q_column), high_cut)
    cell.rect("met1", q_gate.x0, high_cut + 60, q_strap.x1, high_cut + 230)

    # CLK
    # Both clock pads drop to a met2 bus in the high zone, and the pin is a met2 column
    # on its own track across the whole bit.
    clocks = [drop(cell, centre(pads[name]), high_cut) for name in ("clk_1", "clk_2")]
    cell.rect("met2", clocks[0].x0, clocks[0].y0, clocks[-1].x1, clocks[0].y0 + 170)
    name, k = CLOCKS["hewfet_tspc_dff_1"]
    track = met2_track(k)
    half = relaxed("m2.1") // 2 + 15
    cell.pin(name, Rect("met2", track - half, UPPER_INSET, track + half, HEIGHT - UPPER_INSET))

    # PINS
    # D is where a crossing net drops, so its lane also holds the second mcon beside the landing
    edge_pin(cell, "D", "left", PINS["D"][1], max(pads["D"].x1, MET2_OFFSET + DROP_PITCH + HALF))
    edge_pin(cell, "Q", "right", PINS["Q"][1], q_column.x0, "OUTPUT")

    well_pins(cell)
    return cell
