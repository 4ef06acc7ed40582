"""Well and substrate taps."""

from ..geometry import Cell, GeometryError
from ..rules import relaxed
from .fet import well_around

CUT = 170


def tap(name: str, kind: str, width: int, contacts: int = 2, implants: bool = True) -> Cell:
    """A tap from x = 0, y = 0: p+ to the substrate or n+ in an n-well.

    The contacts sit in a row when the width holds them, else in a column.
    Terminal "li1" is the strap over the licons.
    """
    if kind not in ("n", "p"):
        raise GeometryError(f"{name}: tap type is n or p, not {kind!r}")
    if contacts < 2:
        raise GeometryError(f"{name}: a tap has two contacts at least")
    space = relaxed("licon.2")
    side = relaxed("licon.5a")
    ends = relaxed("licon.7")
    strap_end = relaxed("li.5")
    row = contacts * CUT + (contacts - 1) * space

    cell = Cell(name)
    if width >= row + 2 * side:
        height = CUT + 2 * ends
        x0 = (width - row) // 2
        x0 -= x0 % 5
        cuts = [(x0 + k * (CUT + space), ends) for k in range(contacts)]
        strap = (x0 - strap_end, ends, x0 + row + strap_end, ends + CUT)
    elif width >= CUT + 2 * side:
        height = row + 2 * ends
        x0 = (width - CUT) // 2
        x0 -= x0 % 5
        cuts = [(x0, ends + k * (CUT + space)) for k in range(contacts)]
        strap = (x0, ends - strap_end, x0 + CUT, ends + row + strap_end)
    else:
        raise GeometryError(f"{name}: a tap {width} nm wide holds no two contacts")

    cell.rect("tap", 0, 0, width, height)
    for x, y in cuts:
        cell.rect("licon1", x, y, x + CUT, y + CUT)
    cell.terminal("li1", cell.rect("li1", *strap))
    if implants:
        implant = relaxed("n/psdm.5b")
        cell.rect("nsdm" if kind == "n" else "psdm", -implant, -implant, width + implant, height + implant)
        if kind == "n":
            well_around(cell, 0, 0, width, height, relaxed("difftap.10"))
    return cell
