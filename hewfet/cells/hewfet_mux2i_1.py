"""Y = !(S ? A1 : A0) with S_N = !S, after Figure 17(b) of the squarer thesis (Section 3.4.2) without its output inverter."""

from ..floorplan import GATE_CUTS, MET1_LOW, MET2_OFFSET, N_TOP, P_BOTTOM, PORTS, frame, well_pins
from ..geometry import Cell, Rect, Transform
from ..pcells.fet import Gate, Node, chain
from .draw import (CUT, HALF, NMOS, PIN_INSET, PMOS, centre, drop, edge_pin, gate_column, gate_contact, mcon_pair,
                   npc_band, pin_box, to_rail)

SITES = 8
N_LEFT = 480                    # first n diffusion edge
P_LEFT = N_LEFT + 520           # the p row starts one column later
WN, WP = 650, 1000

# Five gate columns. The A1 branch pulls down through S and up through S_N, the A0 branch
# the other way round, so S drives the first column on the n row only and the last on the
# p row only, and the three middle columns are whole. Pads alternate between the two heights
# except the first two, which are both high and one wider pitch apart.
HEIGHTS = {"S n": "high", "A1": "high", "S_N": "low", "A0": "high", "S p": "low"}
WIDE_NODE = 370                 # n1, for 0.52 um between the two high pads
PINS = {name: (port.edge, port.row) for name, port in PORTS["hewfet_mux2i_1"].items()}

S_DROP = 660                    # S leaves its lane for met2 here, clear of the landing
A1_MCONS = 1215                 # beside the A1 pad, clear of Y's met1
SECOND_MCON = 360
BAR = 230                       # met1 over one mcon row
Y_PIN_MCONS = MET1_LOW + 60


def build() -> Cell:
    cell = Cell("hewfet_mux2i_1")
    frame(cell, SITES)
    width = cell.boundary.x1
    low_cut, high_cut = GATE_CUTS["low"][0], GATE_CUTS["high"][0]

    # DEVICES
    nmos = chain("n", NMOS, WN, [Node("VGND"), Gate("S"), Node("n1", contacts=False, width=WIDE_NODE), Gate("A1"),
                                 Node("Y"), Gate("S_N"), Node("n0", contacts=False, width=310), Gate("A0"),
                                 Node("VGND")], implants=False)
    pmos = chain("p", PMOS, WP, [Node("VPWR"), Gate("A1"), Node("p1", contacts=False, width=310), Gate("S_N"),
                                 Node("Y"), Gate("A0"), Node("p0", contacts=False, width=310), Gate("S"),
                                 Node("VPWR")], implants=False)
    n = cell.merge(nmos, Transform(N_LEFT, N_TOP - WN))
    p = cell.merge(pmos, Transform(P_LEFT, P_BOTTOM))

    # GATES
    pads = {}
    for net in ("A1", "S_N", "A0"):
        low, high = n[f"gate:{net}"][0], p[f"gate:{net}"][0]
        gate_column(cell, low, high)
        pads[net] = gate_contact(cell, centre(low), HEIGHTS[net])
    s_n, s_p = n["gate:S"][0], p["gate:S"][0]
    pads["S n"] = gate_contact(cell, centre(s_n), HEIGHTS["S n"])
    pads["S p"] = gate_contact(cell, centre(s_p), HEIGHTS["S p"])
    cell.rect("poly", s_n.x0, s_n.y1 - 150, s_n.x1, pads["S n"].y0)
    cell.rect("poly", s_p.x0, pads["S p"].y1, s_p.x1, s_p.y0 + 150)
    npc_band(cell)

    # SUPPLIES
    for strap in n["VGND"]:
        to_rail(cell, strap, "VGND")
    for strap in p["VPWR"]:
        to_rail(cell, strap, "VPWR")

    # S
    # S runs on its lane to the n pad, and over met2 from a drop on the lane to the p pad.
    s_row = PINS["S"][1]
    s_pad = pads["S n"]
    edge_pin(cell, "S", "left", s_row, s_pad.x1)
    cell.rect("li1", S_DROP - HALF, high_cut - 80, s_pad.x1, high_cut + CUT + SECOND_MCON + 80)
    near = drop(cell, S_DROP, high_cut)
    far = drop(cell, centre(pads["S p"]), low_cut)
    cell.rect("met2", near.x0, near.y0, far.x1, near.y0 + CUT)
    cell.rect("met2", far.x0, far.y0, far.x1, near.y0 + CUT)

    # S_N
    # S_N climbs from its pin under the rows into the gap and runs under the high pads.
    sn_row = PINS["S_N"][1]
    sn_box = pin_box(PIN_INSET, sn_row, MET2_OFFSET + HALF)
    lane_row = GATE_CUTS["low"][1] + HALF
    cell.rect("li1", PIN_INSET, sn_box.y0, PIN_INSET + CUT, lane_row + HALF)
    cell.rect("li1", PIN_INSET, lane_row - HALF, centre(pads["S_N"]), lane_row + HALF)
    cell.pin("S_N", sn_box, "INPUT")

    # A1
    # A1 rises from mcons beside its pad to a met1 bar over the p row and comes down to its pin.
    a1_row = PINS["A1"][1]
    a1_pad = pads["A1"]
    cell.rect("li1", A1_MCONS - HALF, a1_pad.y0, a1_pad.x1, a1_pad.y1 - 30)
    gate = mcon_pair(cell, A1_MCONS, high_cut)
    a1_box = pin_box(PIN_INSET, a1_row, MET2_OFFSET + HALF)
    cell.rect("li1", PIN_INSET, a1_box.y0, MET2_OFFSET + HALF + SECOND_MCON, a1_box.y1)
    for x in (MET2_OFFSET, MET2_OFFSET + SECOND_MCON):
        cell.rect("mcon", x - HALF, a1_box.y0, x + HALF, a1_box.y1)
    bar = cell.rect("met1", MET2_OFFSET - HALF - 30, a1_box.y0 - 60, gate.x1, a1_box.y1 + 60)
    cell.rect("met1", gate.x0, gate.y0, gate.x1, bar.y1)
    cell.pin("A1", a1_box, "INPUT")

    # A0
    edge_pin(cell, "A0", "right", PINS["A0"][1], pads["A0"].x0)

    # Y
    # Y joins its two straps on met1 and runs under the n row to its pin.
    n_y, p_y = n["Y"][0], p["Y"][0]
    lower = mcon_pair(cell, centre(n_y), n_y.y0 + 80)
    upper = mcon_pair(cell, centre(p_y), p_y.y0 + 90)
    cell.rect("met1", lower.x0, lower.y0, lower.x1, upper.y0 + BAR)
    cell.rect("met1", lower.x0, upper.y0, upper.x1, upper.y0 + BAR)
    landing = width - MET2_OFFSET
    y_row = PINS["Y"][1]
    pin = mcon_pair(cell, landing, Y_PIN_MCONS)
    cell.rect("li1", landing - HALF, Y_PIN_MCONS - 80, width - PIN_INSET, Y_PIN_MCONS + CUT + SECOND_MCON + 80)
    cell.rect("met1", lower.x0, pin.y0, pin.x1, pin.y0 + BAR)
    cell.rect("met1", lower.x0, pin.y0, lower.x1, lower.y1)
    cell.pin("Y", Rect("li1", width - MET2_OFFSET - HALF, y_row - HALF, width - PIN_INSET, y_row + HALF), "OUTPUT")

    well_pins(cell)
    return cell
