"""Fingered FETs and diffusion chains of series or shared devices."""

from dataclasses import dataclass

from ..geometry import Cell, GeometryError, Rect
from ..rules import relaxed

MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
CUT = 170


@dataclass(frozen=True)
class Gate:
    net: str
    length: int = 150


@dataclass(frozen=True)
class Node:
    net: str
    contacts: bool = True
    width: int = 0          # strip width when drawn wider than the rules need (0: as needed)


def _contact_count(span: int) -> int:
    """Cuts of one column that fit in `span` at the relaxed licon pitch."""
    space = relaxed("licon.2")
    return max(0, (span + space) // (CUT + space))


def chain(name: str, model: str, width: int, items: list, contact_rows: int = 1,
          implants: bool = True) -> Cell:
    """A diffusion strip alternating nodes and gates, left to right from x = 0, y = 0.

    items is [Node, Gate, Node, Gate, ..., Node]. Terminals are the li1 strap of each
    contacted node (keyed by net) and the gate poly over the diffusion (keyed "gate:NET").
    """
    if model not in MODELS:
        raise GeometryError(f"{name}: unknown device model {model!r}")
    if len(items) < 3 or len(items) % 2 == 0:
        raise GeometryError(f"{name}: a chain is node, gate, node, ... node")
    if width < relaxed("difftap.2"):
        raise GeometryError(f"{name}: W {width} nm is below the minimum {relaxed('difftap.2')} nm")
    for gate in items[1::2]:
        if gate.length < relaxed("poly.1a"):
            raise GeometryError(f"{name}: L {gate.length} nm is below the minimum {relaxed('poly.1a')} nm")

    cell = Cell(name)
    to_gate = relaxed("licon.11")
    end = relaxed("licon.5c")
    bare = max(relaxed("poly.7"), relaxed("poly.2"))
    space = relaxed("licon.2")
    endcap = relaxed("poly.8")
    strap_end = relaxed("li.5")
    column = CUT * contact_rows + space * (contact_rows - 1)

    # NODE STRIP WIDTHS
    x = 0
    spans = []
    last = len(items) - 1
    for index, item in enumerate(items):
        if isinstance(item, Gate):
            spans.append((x, x + item.length))
            x += item.length
            continue
        outer = index in (0, last)
        if item.contacts:
            strip = column + to_gate + (end if outer else to_gate)
        else:
            strip = bare
        if item.width:
            if item.width < strip:
                raise GeometryError(f"{name}: node {item.net} is {item.width} nm, below the {strip} nm it needs")
            strip = item.width
        spans.append((x, x + strip))
        x += strip
    length = x

    cell.rect("diff", 0, 0, length, width)

    # GATES
    for item, (x0, x1) in zip(items, spans):
        if isinstance(item, Gate):
            poly = cell.rect("poly", x0, -endcap, x1, width + endcap)
            cell.terminal(f"gate:{item.net}", poly)

    # CONTACTS AND STRAPS
    # Every cut has at least licon.5c of diffusion towards both neighbours along the strip,
    # so across the strip licon.5a alone binds.
    count = _contact_count(width - 2 * relaxed("licon.5a"))
    if count < 1:
        raise GeometryError(f"{name}: W {width} nm holds no contact")
    stack = count * CUT + (count - 1) * space
    y0 = (width - stack) // 2
    y0 -= y0 % 5
    for index, (item, (x0, x1)) in enumerate(zip(items, spans)):
        if isinstance(item, Gate) or not item.contacts:
            continue
        if index == 0:
            cx = x0 + end
        elif index == last:
            cx = x0 + to_gate
        else:
            cx = (x0 + x1 - column) // 2
            cx -= cx % 5
        for row in range(contact_rows):
            left = cx + row * (CUT + space)
            for k in range(count):
                bottom = y0 + k * (CUT + space)
                cell.rect("licon1", left, bottom, left + CUT, bottom + CUT)
        strap = cell.rect("li1", cx, y0 - strap_end, cx + column, y0 + stack + strap_end)
        cell.terminal(item.net, strap)

    # IMPLANT AND WELL
    if implants:
        implant = relaxed("n/psdm.5a")
        kind = MODELS[model]
        cell.rect("nsdm" if kind == "n" else "psdm", -implant, -implant, length + implant, width + implant)
        if kind == "p":
            well_around(cell, 0, 0, length, width, relaxed("difftap.8"))
    return cell


def well_around(cell: Cell, x0: int, y0: int, x1: int, y1: int, enclosure: int) -> Rect:
    """An n-well around a box, grown where needed to the minimum n-well width."""
    minimum = relaxed("nwell.1")
    grow_x = max(enclosure, (minimum - (x1 - x0) + 9) // 10 * 5)
    grow_y = max(enclosure, (minimum - (y1 - y0) + 9) // 10 * 5)
    return cell.rect("nwell", x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


def fet(name: str, model: str, w: int, l: int = 150, fingers: int = 1, contact_rows: int = 1,
        implants: bool = True) -> Cell:
    """A fingered transistor: source and drain alternate, terminals S, D and gate:G."""
    items: list = [Node("S")]
    for finger in range(fingers):
        items += [Gate("G", l), Node("D" if finger % 2 == 0 else "S")]
    return chain(name, model, w, items, contact_rows, implants)
