"""Doubled via stacks from diffusion, tap or poly up to met2."""

from ..geometry import Cell, GeometryError
from ..rules import relaxed

ORDER = ("li1", "met1", "met2")
BASES = ("poly", "diff", "tap")

# CUT, SIZE, SPACING RULE, ENCLOSURE RULES BELOW AND ABOVE (all sides, two opposite sides)
LEVELS = {
    "licon1": (170, "licon.2"),
    "mcon": (170, "ct.2"),
    "via": (150, "via.2"),
}
ENCLOSURE = {
    ("licon1", "poly"): ("licon.8", "licon.8a"),
    ("licon1", "diff"): ("licon.5a", "licon.5c"),
    ("licon1", "tap"): (None, "licon.7"),
    ("licon1", "li1"): (None, "li.5"),
    ("mcon", "li1"): (None, None),
    ("mcon", "met1"): ("m1.4", "m1.5"),
    ("via", "met1"): ("via.4a", "via1.5a"),
    ("via", "met2"): ("m2.4", "m2.5"),
}


def _enclosure(cut: str, layer: str) -> tuple[int, int]:
    around, ends = ENCLOSURE[(cut, layer)]
    around_nm = relaxed(around) if around else 0
    ends_nm = relaxed(ends) if ends else 0
    return around_nm, max(around_nm, ends_nm)


def via_stack(name: str, bottom: str, top: str, count: int = 2, vertical: bool = False) -> Cell:
    """A row of `count` cuts at every level from bottom to top, centred on (0, 0).

    Terminals are keyed by layer name. The row runs along x, or along y if vertical.
    """
    if count < 2:
        raise GeometryError(f"{name}: a via stack has two cuts at least at every level")
    if bottom not in BASES + ORDER or top not in ORDER:
        raise GeometryError(f"{name}: no stack from {bottom} to {top}")
    layers = [bottom] if bottom in BASES else []
    start = 0 if bottom in BASES else ORDER.index(bottom)
    layers += list(ORDER[start:ORDER.index(top) + 1])
    if len(layers) < 2:
        raise GeometryError(f"{name}: {bottom} to {top} is not a stack")

    cell = Cell(name)
    cuts = {("li1" if lower in BASES else lower, upper): cut
            for lower, upper, cut in (("poly", "li1", "licon1"), ("diff", "li1", "licon1"),
                                      ("tap", "li1", "licon1"), ("li1", "met1", "mcon"),
                                      ("met1", "met2", "via"))}
    pads: dict[str, list[int]] = {}
    for lower, upper in zip(layers, layers[1:]):
        cut = "licon1" if lower in BASES else cuts[(lower, upper)]
        size, spacing_rule = LEVELS[cut]
        pitch = size + relaxed(spacing_rule)
        row = size + pitch * (count - 1)
        for k in range(count):
            along = -row // 2 + k * pitch
            along -= along % 5
            x0, y0 = (along, -size // 2) if not vertical else (-size // 2, along)
            x0 -= x0 % 5
            y0 -= y0 % 5
            cell.rect(cut, x0, y0, x0 + size, y0 + size)
        first = -row // 2
        first -= first % 5
        span = (first, first + row)
        side = (-(size // 2) - (size // 2) % 5, -(size // 2) - (size // 2) % 5 + size)
        for layer in (lower, upper):
            around, ends = _enclosure(cut, layer)
            along0, along1 = span[0] - ends, span[1] + ends
            across0, across1 = side[0] - around, side[1] + around
            box = [along0, across0, along1, across1] if not vertical else [across0, along0, across1, along1]
            if layer in pads:
                old = pads[layer]
                box = [min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3])]
            pads[layer] = box
    for layer, (x0, y0, x1, y1) in pads.items():
        # li1 and met1 pads also meet their minimum width across the row
        minimum = {"li1": relaxed("li.1"), "met1": relaxed("m1.1"), "met2": relaxed("m2.1")}.get(layer, 0)
        if not vertical and y1 - y0 < minimum:
            grow = (minimum - (y1 - y0) + 9) // 10 * 5
            y0, y1 = y0 - grow, y1 + grow
        if vertical and x1 - x0 < minimum:
            grow = (minimum - (x1 - x0) + 9) // 10 * 5
            x0, x1 = x0 - grow, x1 + grow
        rect = cell.rect(layer, x0, y0, x1, y1)
        cell.terminal(layer, rect)
    return cell
