"""X = majority(A, B, C), the mirror carry generator CGEN of the squarer thesis (Appendix A)."""

from ..floorplan import GATE_CUTS, N_TOP, P_BOTTOM, PORTS, frame, well_pins
from ..geometry import Cell, Rect, Transform
from ..pcells.fet import Gate, Node, chain
from ..rules import relaxed
from .draw import (HALF, NMOS, PIN_INSET, PMOS, centre, edge_pin, gate_column, gate_contact, mcon_pair, npc_band,
                   pad_bar, strap_column, to_rail)

SITES = 8
LEFT = 500                      # clear of C's pin column and landing at the left edge
WN, WP = 420, 650

# One diffusion chain per row, gate columns B A C A B and the inverter. n3 (p3) is both
# end nodes of the mirror, so the two are joined on met1 over the row.
ORDER = ["n3", "B", "VGND", "A", "n3", "C", "mb", "A", "n6", "B", "VGND", "mb", "X"]

# Only the first column of each input has a gate contact. The second A column joins the
# first under the n row, and the second B column joins the first over the p row, on poly.
HEIGHTS = {"B": "low", "A": "high", "C": "low", "mb": "low"}
PINS = {name: (port.edge, port.row) for name, port in PORTS["hewfet_cgen_1"].items()}
BAR_WIDTH = 150                 # poly.1a

# C enters at the left on li1 beside the n row and crosses to its gate pad on met1, above
# the n3 bar and far enough below B's landing to leave room for the router's via1 pad.
C_COLUMN = (145, 315)           # li1 under C's mcon pair at the landing
C_MCONS = 1085
C_BAR = (1740, 1930)            # met1 from C's pin to its gate pad
MB_LANE = GATE_CUTS["low"][0] + 95     # bottom of mb's li1 lane to the inverter pad


def nodes(supply: str, inner: str) -> list:
    items = []
    for index, net in enumerate(ORDER):
        if index % 2:
            items.append(Gate(net))
            continue
        net = {"VGND": supply, "n3": inner + "3", "n6": inner + "6"}.get(net, net)
        # n6 joins two series devices and nothing else, so it needs no contact
        items.append(Node(net, contacts=False) if net == inner + "6" else Node(net))
    return items


def build() -> Cell:
    cell = Cell("hewfet_cgen_1")
    frame(cell, SITES)
    poly_space = relaxed("poly.2")

    # DEVICES
    nmos = chain("n", NMOS, WN, nodes("VGND", "n"), implants=False)
    pmos = chain("p", PMOS, WP, nodes("VPWR", "p"), implants=False)
    n = cell.merge(nmos, Transform(LEFT, N_TOP - WN))
    p = cell.merge(pmos, Transform(LEFT, P_BOTTOM))

    def columns(net: str) -> list[tuple[Rect, Rect]]:
        low = sorted(n[f"gate:{net}"], key=lambda r: r.x0)
        high = sorted(p[f"gate:{net}"], key=lambda r: r.x0)
        return list(zip(low, high))

    # GATES
    pads = {}
    for net in ("B", "A", "C", "mb"):
        for low, high in columns(net):
            gate_column(cell, low, high)
        low, high = columns(net)[0]
        pads[net] = gate_contact(cell, centre(low), HEIGHTS[net])
    npc_band(cell)

    # Second A column, under the n row
    (a_first, _), (a_second, _) = columns("A")
    bar_top = a_first.y0 - poly_space
    for gate in (a_first, a_second):
        cell.rect("poly", gate.x0, bar_top - BAR_WIDTH, gate.x1, gate.y0)
    cell.rect("poly", a_first.x0, bar_top - BAR_WIDTH, a_second.x1, bar_top)

    # Second B column, over the p row
    (_, b_first), (_, b_second) = columns("B")
    bar_bottom = b_first.y1 + poly_space
    for gate in (b_first, b_second):
        cell.rect("poly", gate.x0, gate.y1, gate.x1, bar_bottom + BAR_WIDTH)
    cell.rect("poly", b_first.x0, bar_bottom, b_second.x1, bar_bottom + BAR_WIDTH)

    # SUPPLIES
    for strap in n["VGND"]:
        to_rail(cell, strap, "VGND")
    for strap in p["VPWR"]:
        to_rail(cell, strap, "VPWR")

    # N3 AND P3
    # The 0.42 um n straps are too short for an mcon pair, so li1 carries the lower
    # mcon of n3 below the row, clear of the B pad above it.
    pitch = 2 * HALF + relaxed("ct.2")
    strap_end = relaxed("li.5")
    for net, straps in (("n3", n["n3"]), ("p3", p["p3"])):
        first, second = sorted(straps, key=lambda r: r.x0)
        bottom = first.y1 - strap_end - 2 * HALF - pitch if net == "n3" else P_BOTTOM + 80
        pair = [mcon_pair(cell, centre(strap), bottom) for strap in (first, second)]
        if net == "n3":
            for strap in (first, second):
                cell.rect("li1", strap.x0, bottom - strap_end, strap.x1, strap.y1)
        pad_bar(cell, *pair)

    # MB
    # mb leaves its straps on an li1 column moved right past C's pad, over the bare A
    # column, and runs in the gap to the inverter's pad.
    column = strap_column(cell, n["mb"][0], p["mb"][0], pads["C"], "right")
    cell.rect("li1", column.x0, MB_LANE, pads["mb"].x1, MB_LANE + 2 * HALF)

    # X
    x_column = strap_column(cell, n["X"][0], p["X"][0], pads["mb"], "right")

    # C
    # C's pin hangs a second mcon below the landing and climbs on met1 to its pad.
    row = PINS["C"][1]
    cell.rect("li1", C_COLUMN[0], C_MCONS - 80, C_COLUMN[1], row + HALF)
    foot = mcon_pair(cell, (C_COLUMN[0] + C_COLUMN[1]) // 2, C_MCONS)
    gate = mcon_pair(cell, centre(pads["C"]), GATE_CUTS["low"][0])
    cell.rect("met1", foot.x0, foot.y0, foot.x1, C_BAR[1])
    cell.rect("met1", foot.x0, C_BAR[0], gate.x1, C_BAR[1])

    # PINS
    edge_pin(cell, "A", "left", PINS["A"][1], pads["A"].x1)
    edge_pin(cell, "B", "left", PINS["B"][1], pads["B"].x1)
    edge_pin(cell, "C", "left", row, PIN_INSET)
    edge_pin(cell, "X", "right", PINS["X"][1], x_column.x0, "OUTPUT")

    well_pins(cell)
    return cell
