"""Y = !A."""

from ..floorplan import N_TOP, P_BOTTOM, PORTS, frame, well_pins
from ..geometry import Cell, Transform
from ..pcells.fet import Gate, Node, chain
from .draw import NMOS, PMOS, centre, edge_pin, gate_column, gate_contact, npc_band, strap_column, to_rail

SITES = 3
LEFT = 315                      # first diffusion edge
WN, WP = 650, 1000
PINS = {name: (port.edge, port.row) for name, port in PORTS["hewfet_inv_1"].items()}


def build() -> Cell:
    cell = Cell("hewfet_inv_1")
    frame(cell, SITES)

    # DEVICES
    nmos = chain("n", NMOS, WN, [Node("VGND"), Gate("A"), Node("Y")], implants=False)
    pmos = chain("p", PMOS, WP, [Node("VPWR"), Gate("A"), Node("Y")], implants=False)
    n = cell.merge(nmos, Transform(LEFT, N_TOP - WN))
    p = cell.merge(pmos, Transform(LEFT, P_BOTTOM))

    # GATE
    low, high = n["gate:A"][0], p["gate:A"][0]
    gate_column(cell, low, high)
    pad = gate_contact(cell, centre(low), "low")
    npc_band(cell)

    # SUPPLIES
    to_rail(cell, n["VGND"][0], "VGND")
    to_rail(cell, p["VPWR"][0], "VPWR")

    # OUTPUT
    # Y joins its straps on li1 moved out past the gate pad.
    column = strap_column(cell, n["Y"][0], p["Y"][0], pad, "right")

    # PINS
    edge_pin(cell, "A", "left", PINS["A"][1], pad.x1)
    edge_pin(cell, "Y", "right", PINS["Y"][1], column.x0, "OUTPUT")

    well_pins(cell)
    return cell
