"""Q = D at the rising edge of CLK: a true single-phase clock flip-flop with weak keepers."""

from ..floorplan import (CLOCKS, GATE_CUTS, HEIGHT, MET2_OFFSET, N_TOP, P_BOTTOM, PORTS, UPPER_INSET, frame,
                         met2_track, pad_span, well_pins)
from ..geometry import Cell, Rect, Transform
from ..pcells.fet import Gate, Node, chain
from ..rules import relaxed
from .draw import (CUT, HALF, NMOS, PMOS, centre, drop, edge_pin, gate_column, gate_contact, mcon_pair, npc_band,
                   strap_column, to_rail)

SITES = 18
LEFT = 200
WN, WP_INPUT, WP = 420, 1000, 650
KEEPER_X_L, KEEPER_Y_L, KEEPER_Q_L = 1000, 500, 350
GROUP_GAP = 300                 # difftap.3 between the two n chains

# Gate columns, left to right: D, y (x keeper), CLK, CLK, x, qb (y keeper) in the first
# group; CLK, Q (qb keepers), y, qb in the second. Each column has one pad. Every pad of
# the first group is high, so the low zone of that group carries x on li1 and y on met1.
HEIGHTS = {"D": "high", "keep_x": "high", "clk_1": "high", "clk_2": "high", "x": "high", "keep_y": "high",
           "clk_3": "high", "keep_q": "high", "y": "low", "qb": "high"}
PINS = {name: (port.edge, port.row) for name, port in PORTS["hewfet_tspc_dff_1"].items()}

# Node strips drawn wider than the rules need, where an li1 riser passes between two pads
CLOCK_PAIR = 370                # VGND between the first two clock gates, pads 0.52 um apart
RISER = 670                     # a riser column clear of both neighbouring pads
Y_STRIP = 320                   # y strap 0.19 um clear of the y keeper's pad
Y_TAP = 480                     # y at the start of the second p chain, strap at its left end

LOW_LANE = (GATE_CUTS["low"][0], GATE_CUTS["low"][0] + CUT)        # li1 lanes in the low zone
HIGH_LANE = (GATE_CUTS["high"][0] + 85, GATE_CUTS["high"][0] + 255)
Y_LINE = GATE_CUTS["low"][0] + 30                                  # y met1 bottom, low zone
P_MCONS = P_BOTTOM + 60
DROP_PITCH = CUT + 190          # ct.2 pitch of the second mcon of a drop
CLK_TRACK = 9                   # met2 track of the CLK pin


def build() -> Cell:
    cell = Cell("hewfet_tspc_dff_1")
    frame(cell, SITES)
    low_cut, high_cut = GATE_CUTS["low"][0], GATE_CUTS["high"][0]

    # DEVICES
    n_first = chain("n1", NMOS, WN, [
        Node("VGND"), Gate("D"), Node("x"), Gate("y", KEEPER_X_L), Node("f", contacts=False), Gate("CLK"),
        Node("VGND", width=CLOCK_PAIR), Gate("CLK"), Node("b", width=RISER), Gate("x"), Node("y", width=Y_STRIP),
        Gate("qb", KEEPER_Y_L), Node("b")], implants=False)
    # a spans the n chain's x strap, x keeper and f, so MP2 shares the first CLK column
    p_first = chain("p1", PMOS, WP_INPUT, [
        Node("VPWR"), Gate("D"), Node("a", contacts=False, width=310 + KEEPER_X_L + 270), Gate("CLK"), Node("x")],
        implants=False)
    n_second = chain("n2", NMOS, WN, [
        Node("c", width=Y_TAP), Gate("CLK"), Node("qb"), Gate("Q", KEEPER_Q_L), Node("c", width=RISER), Gate("y"),
        Node("VGND"), Gate("qb"), Node("Q")], implants=False)
    p_second = chain("p2", PMOS, WP, [
        Node("y", width=Y_TAP), Gate("CLK"), Node("VPWR"), Gate("Q", KEEPER_Q_L), Node("qb", width=RISER),
        Gate("y"), Node("VPWR"), Gate("qb"), Node("Q")], implants=False)
    second = LEFT + n_first.bbox().x1 + GROUP_GAP
    n1 = cell.merge(n_first, Transform(LEFT, N_TOP - WN))
    p1 = cell.merge(p_first, Transform(LEFT, P_BOTTOM))
    n2 = cell.merge(n_second, Transform(second, N_TOP - WN))
    p2 = cell.merge(p_second, Transform(second, P_BOTTOM))

    def by_x(rects: list[Rect]) -> list[Rect]:
        return sorted(rects, key=lambda r: r.x0)

    # GATES
    gates = {
        "D": (by_x(n1["gate:D"])[0], by_x(p1["gate:D"])[0]),
        "keep_x": (by_x(n1["gate:y"])[0], None),
        "clk_1": (by_x(n1["gate:CLK"])[0], by_x(p1["gate:CLK"])[0]),
        "clk_2": (by_x(n1["gate:CLK"])[1], None),
        "x": (by_x(n1["gate:x"])[0], None),
        "keep_y": (by_x(n1["gate:qb"])[0], None),
        "clk_3": (by_x(n2["gate:CLK"])[0], by_x(p2["gate:CLK"])[0]),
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
            # A long keeper gate narrows to its pad above the end cap, to keep poly.2 to the next pad
            neck = min(low.width, 2 * (HALF + relaxed("licon.8")))
            cell.rect("poly", centre(low) - neck // 2, low.y1, centre(low) + neck // 2, pad_span(height)[1])
        pads[name] = gate_contact(cell, centre(low), height)
    npc_band(cell)

    # SUPPLIES
    for strap in n1["VGND"] + n2["VGND"]:
        to_rail(cell, strap, "VGND")
    for strap in p1["VPWR"] + p2["VPWR"]:
        to_rail(cell, strap, "VPWR")

    # B AND C
    # Each joins its two n straps with li1 under the n row, past the strap between them.
    bridge = (N_TOP - WN - 380, N_TOP - WN - 380 + CUT)
    for straps in (by_x(n1["b"]), by_x(n2["c"])):
        for strap in straps:
            cell.rect("li1", strap.x0, bridge[0], strap.x1, strap.y1)
        cell.rect("li1", straps[0].x0, bridge[0], straps[-1].x1, bridge[1])

    # X
    # The n strap rises into the low zone, a lane runs under the high pads to a riser
    # between the second clock column and the x column, and the riser climbs to the p strap.
    x_n = n1["x"][0]
    x_p = p1["x"][0]
    riser = by_x(n1["b"])[0]
    riser = Rect("li1", riser.x0, LOW_LANE[0], riser.x1, P_MCONS + CUT)
    cell.add(riser)
    cell.rect("li1", x_n.x0, x_n.y0, x_n.x1, LOW_LANE[1])
    cell.rect("li1", x_n.x0, LOW_LANE[0], riser.x1, LOW_LANE[1])
    cell.rect("li1", x_p.x0, P_MCONS, riser.x1, P_MCONS + CUT)
    cell.rect("li1", riser.x0, HIGH_LANE[0], pads["x"].x1, HIGH_LANE[1])

    # QB
    # The n strap of the second chain rises into the low zone and runs right to a riser down
    # from the p strap. The y keeper's pad comes down to the same lane, and a high lane
    # carries qb on to the output inverter.
    qb_n = n2["qb"][0]
    qb_p = p2["qb"][0]
    keep_y = pads["keep_y"]
    cell.rect("li1", qb_n.x0, qb_n.y0, qb_n.x1, LOW_LANE[1])
    cell.rect("li1", qb_p.x0, LOW_LANE[0], qb_p.x1, qb_p.y1)
    cell.rect("li1", centre(keep_y) - HALF, LOW_LANE[0], centre(keep_y) + HALF, keep_y.y1)
    cell.rect("li1", centre(keep_y) - HALF, LOW_LANE[0], qb_p.x1, LOW_LANE[1])
    cell.rect("li1", qb_p.x0, HIGH_LANE[0], pads["qb"].x1, HIGH_LANE[1])

    # Y
    # y runs on one met1 line through the low zone, from the x keeper's pad to the y pad of
    # the output stage, taking in the n strap of the first group and the p strap of the second.
    y_n = n1["y"][0]
    y_p = p2["y"][0]
    cell.rect("li1", y_n.x0, y_n.y0, y_n.x1, LOW_LANE[1])
    keep_x = mcon_pair(cell, centre(pads["keep_x"]), high_cut)
    cell.rect("met1", keep_x.x0, Y_LINE - 60, keep_x.x1, keep_x.y1)
    mcon_pair(cell, centre(y_n), LOW_LANE[1] - 2 * CUT - relaxed("ct.2"))
    p_pad = mcon_pair(cell, centre(y_p), P_MCONS)
    y_pad = mcon_pair(cell, centre(pads["y"]), low_cut)
    cell.rect("met1", p_pad.x0, Y_LINE - 60, p_pad.x1, p_pad.y1)
    cell.rect("met1", keep_x.x0, Y_LINE - 60, y_pad.x1, Y_LINE + 170)

    # Q
    q_column = strap_column(cell, n2["Q"][0], p2["Q"][0], pads["qb"], "right")
    q_gate = mcon_pair(cell, centre(pads["keep_q"]), high_cut)
    q_strap = mcon_pair(cell, centre(q_column), high_cut)
    cell.rect("met1", q_gate.x0, high_cut + 60, q_strap.x1, high_cut + 230)

    # CLK
    # Three clock pads drop to a met2 bus in the high zone, and the pin is a met2 column
    # on its own track across the whole bit.
    clocks = [drop(cell, centre(pads[name]), high_cut) for name in ("clk_1", "clk_2", "clk_3")]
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
