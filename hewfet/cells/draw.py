"""Small drawing steps shared by the slices."""

from dataclasses import replace

from ..floorplan import GATE_CUTS, HEIGHT, LI_RAIL_WIDTH, MET2_OFFSET, frame, pad_span, well_pins
from ..geometry import Cell, Rect
from ..rules import relaxed

CUT = 170
HALF = CUT // 2
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
PIN_INSET = 95                 # half of li.3
JOINT = 170                    # overlap of a moved strap column with the strap it joins
PAD_BAR = 170                  # met1 joining two mcon pads
VIA = 150


def gate_contact(cell: Cell, x: int, height: str) -> Rect:
    """Two stacked poly cuts on a gate column at "low" or "high"; returns the li1 pad."""
    bottom, top = pad_span(height)
    side = HALF + relaxed("licon.8")
    cell.rect("poly", x - side, bottom, x + side, top)
    for cut in GATE_CUTS[height]:
        cell.rect("licon1", x - HALF, cut, x + HALF, cut + CUT)
    return cell.rect("li1", x - HALF, bottom, x + HALF, top)


def npc_band(cell: Cell) -> Rect:
    """One npc band over every gate contact of the slice, so no two npc shapes sit too close."""
    width = cell.boundary.x1
    grow = relaxed("licon.15")
    inset = relaxed("npc.2") // 2
    return cell.rect("npc", inset, GATE_CUTS["low"][0] - grow, width - inset,
                     GATE_CUTS["high"][1] + CUT + grow)


def mcon_pair(cell: Cell, x: int, bottom: int) -> Rect:
    """Two mcons stacked from `bottom` at column x; returns their met1 pad."""
    pitch = CUT + relaxed("ct.2")
    for k in range(2):
        y = bottom + k * pitch
        cell.rect("mcon", x - HALF, y, x + HALF, y + CUT)
    side = HALF + relaxed("m1.4")
    ends = relaxed("m1.5")
    return cell.rect("met1", x - side, bottom - ends, x + side, bottom + pitch + CUT + ends)


def via_pair(cell: Cell, x: int, bottom: int) -> Rect:
    """Two via1 cuts stacked from `bottom` at column x with their met1 pad; returns the met2 pad."""
    pitch = VIA + relaxed("via.2")
    top = bottom + pitch + VIA
    for k in range(2):
        cell.rect("via", x - VIA // 2, bottom + k * pitch, x + VIA // 2, bottom + k * pitch + VIA)
    side, ends = VIA // 2 + relaxed("via.4a"), relaxed("via1.5a")
    cell.rect("met1", x - side, bottom - ends, x + side, top + ends)
    side, ends = VIA // 2 + relaxed("m2.4"), relaxed("m2.5")
    return cell.rect("met2", x - side, bottom - ends, x + side, top + ends)


def drop(cell: Cell, x: int, mcon_bottom: int) -> Rect:
    """mcon pair and via pair stacked on the same li1 at column x; returns the met2 pad."""
    mcon_pair(cell, x, mcon_bottom)
    return via_pair(cell, x, mcon_bottom + 30)


def pad_bar(cell: Cell, left: Rect, right: Rect) -> Rect:
    """met1 across the middle of two mcon pads at the same height."""
    middle = (left.y0 + left.y1) // 2
    return cell.rect("met1", left.x0, middle - PAD_BAR // 2, right.x1, middle + PAD_BAR // 2)


def strap_column(cell: Cell, n_strap: Rect, p_strap: Rect, pad: Rect, side: str) -> Rect:
    """li1 joining an n strap to the p strap above it, moved past the gate pad on one side."""
    if side == "left":
        x1 = pad.x0 - relaxed("li.3")
        x0 = x1 - n_strap.width
    else:
        x0 = pad.x1 + relaxed("li.3")
        x1 = x0 + n_strap.width
    return cell.rect("li1", x0, n_strap.y1 - JOINT, x1, p_strap.y0 + JOINT)


def gate_column(cell: Cell, low: Rect, high: Rect) -> Rect:
    """Poly from the n gate's end cap up to the p gate's."""
    return cell.rect("poly", low.x0, low.y0, low.x1, high.y1)


def to_rail(cell: Cell, strap: Rect, rail: str) -> Rect:
    """Extend an li1 strap into the li1 rail on the bottom (VGND) or top (VPWR) edge."""
    if rail == "VGND":
        return cell.rect("li1", strap.x0, 0, strap.x1, strap.y1)
    return cell.rect("li1", strap.x0, strap.y0, strap.x1, HEIGHT)


def centre(rect: Rect) -> int:
    return (rect.x0 + rect.x1) // 2


def pin_box(x0: int, y_centre: int, x1: int) -> Rect:
    """An li1 pin on a port row: 0.17 um tall and as wide as asked."""
    half = LI_RAIL_WIDTH // 2
    return Rect("li1", x0, y_centre - half, x1, y_centre + half)


def edge_pin(cell: Cell, name: str, edge: str, row: int, reach: int, direction: str = "INPUT") -> None:
    """An li1 pin at the left or right edge over its landing, with a lane in to x = reach."""
    width = cell.boundary.x1
    landing = MET2_OFFSET + HALF
    if edge == "left":
        box = pin_box(PIN_INSET, row, landing)
        if reach > box.x1:
            cell.add(replace(box, x1=reach))
    else:
        box = pin_box(width - landing, row, width - PIN_INSET)
        if reach < box.x0:
            cell.add(replace(box, x0=reach))
    cell.pin(name, box, direction)



def fill(name: str, sites: int) -> Cell:
    """Rails, n-well, implants and well pins of a logic slice, with no devices."""
    cell = Cell(name)
    frame(cell, sites)
    well_pins(cell)
    return cell
