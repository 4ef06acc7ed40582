"""Small drawing steps shared by the slices."""

from ..floorplan import HEIGHT, LI_RAIL_WIDTH
from ..geometry import Cell, Rect
from ..rules import relaxed

CUT = 170
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"


def poly_contact(cell: Cell, x: int, y: int, pad: bool = True) -> Rect:
    """A poly contact centred on (x, y); returns its licon. npc is drawn by the caller.

    pad=False leaves out the poly pad where the gate is already wide enough around the cut.
    """
    half = CUT // 2
    cut = cell.rect("licon1", x - half, y - half, x + half, y + half)
    if pad:
        side, ends = relaxed("licon.8"), relaxed("licon.8a")
        cell.rect("poly", x - half - side, y - half - ends, x + half + side, y + half + ends)
    return cut


def li_to_contact(cell: Cell, cut: Rect, x_from: int) -> Rect:
    """A horizontal li1 run from x_from to a contact, past its far side by the li.5 enclosure."""
    ends = relaxed("li.5")
    if x_from <= cut.x0:
        return cell.rect("li1", x_from, cut.y0, cut.x1 + ends, cut.y1)
    return cell.rect("li1", cut.x0 - ends, cut.y0, x_from, cut.y1)


def npc_over(cell: Cell, cuts: list[Rect]) -> Rect:
    """One npc rectangle over a group of poly contacts, so that no two npc shapes sit too close."""
    grow = relaxed("licon.15")
    return cell.rect("npc", min(c.x0 for c in cuts) - grow, min(c.y0 for c in cuts) - grow,
                     max(c.x1 for c in cuts) + grow, max(c.y1 for c in cuts) + grow)


def to_rail(cell: Cell, strap: Rect, rail: str) -> Rect:
    """Extend an li1 strap into the li1 rail on the bottom (VGND) or top (VPWR) edge."""
    if rail == "VGND":
        return cell.rect("li1", strap.x0, 0, strap.x1, strap.y1)
    return cell.rect("li1", strap.x0, strap.y0, strap.x1, HEIGHT)


def pin_box(x0: int, y_centre: int, x1: int) -> Rect:
    """An li1 pin on a port row: 0.17 um tall and as wide as asked."""
    half = LI_RAIL_WIDTH // 2
    return Rect("li1", x0, y_centre - half, x1, y_centre + half)
