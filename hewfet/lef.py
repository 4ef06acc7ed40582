"""LEF abstracts of slices."""

from pathlib import Path

from .floorplan import SITE
from .geometry import Cell, GeometryError, Rect, um
from .layers import LAYERS

METALS = [name for name, layer in LAYERS.items() if layer.routing]

# Conductors and the cuts between them, bottom up. Diffusion is left out: a
# device's diffusion runs under its gate, so a touch test would join source and drain.
STACK = ("poly", "licon1", "li1", "mcon", "met1", "via", "met2")
CUTS = ("licon1", "mcon", "via")


def _touching(a: Rect, b: Rect) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _connected(seed: Rect, shapes: list[Rect]) -> list[Rect]:
    """Shapes on the seed's layer that touch it, directly or through each other."""
    found = [seed]
    rest = [shape for shape in shapes if shape != seed]
    grew = True
    while grew:
        grew = False
        for shape in list(rest):
            if any(_touching(shape, member) for member in found):
                found.append(shape)
                rest.remove(shape)
                grew = True
    return found


def _joined(a: Rect, b: Rect) -> bool:
    """Same conductor touching, or a cut overlapping the conductor above or below it."""
    if a.layer == b.layer:
        return a.layer not in CUTS and _touching(a, b)
    low, high = sorted((STACK.index(a.layer), STACK.index(b.layer)))
    if high - low != 1:
        return False
    return a.overlaps(b)


def net(cell: Cell, seed: Rect) -> list[Rect]:
    """Every shape of STACK that the cell joins to seed, seed included."""
    shapes = []
    for shape in cell.shapes:
        if shape.layer not in STACK:
            continue
        if not isinstance(shape, Rect):
            raise GeometryError(f"cell {cell.name}: net trace takes rectangles only, not {shape.describe()}")
        shapes.append(shape)
    shapes += [pin.rect for pin in cell.pins if pin.rect.layer in STACK]
    found, frontier = [seed], [seed]
    rest = [shape for shape in shapes if shape is not seed]
    while frontier:
        shape = frontier.pop()
        for other in [other for other in rest if _joined(shape, other)]:
            rest.remove(other)
            found.append(other)
            frontier.append(other)
    return found


def _rect(rect: Rect) -> str:
    return f"        RECT {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)} ;"


def _sorted(shapes) -> list[Rect]:
    return sorted(set(shapes), key=lambda shape: shape.coordinates())


def macro(cell: Cell, generator: str, order: list[str], klass: str = "CORE") -> str:
    if cell.boundary is None:
        raise ValueError(f"cell {cell.name} has no boundary")
    for shape in cell.shapes:
        if shape.layer in METALS and not isinstance(shape, Rect):
            raise ValueError(f"cell {cell.name}: LEF writer takes rectangles only, not {shape.describe()}")
    names = [pin.name for pin in cell.pins]
    if sorted(names) != sorted(order):
        raise ValueError(f"cell {cell.name}: pins {sorted(names)} differ from the schematic's ports {sorted(order)}")

    # PIN METAL
    owner: dict[int, str] = {}
    ports: dict[str, list[Rect]] = {}
    for pin in cell.pins:
        if pin.rect.layer not in STACK:
            ports[pin.name] = [pin.rect]
            continue
        shapes = net(cell, pin.rect)
        for shape in shapes:
            other = owner.setdefault(id(shape), pin.name)
            if other != pin.name:
                raise ValueError(f"cell {cell.name}: pins {other} and {pin.name} are joined by {shape.describe()}")
        ports[pin.name] = [shape for shape in shapes if shape.layer in METALS]

    lines = [
        f"MACRO {cell.name}",
        f"  CLASS {klass} ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(cell.boundary.width)} BY {um(cell.boundary.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    for pin in sorted(cell.pins, key=lambda p: order.index(p.name)):
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND") and pin.rect.layer in METALS:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in [pin.rect.layer] + [name for name in METALS if name != pin.rect.layer]:
            shapes = [shape for shape in ports[pin.name] if shape.layer == layer]
            if shapes:
                lines.append(f"      LAYER {layer} ;")
                lines += [_rect(shape) for shape in _sorted(shapes)]
        lines += ["    END", f"  END {pin.name}"]

    # INTERNAL NETS
    obstructions = []
    for layer in METALS:
        rest = [s for s in cell.shapes if s.layer == layer and id(s) not in owner]
        if rest:
            obstructions.append(f"    LAYER {layer} ;")
            obstructions += ["  " + _rect(s) for s in _sorted(rest)]
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines.append(f"END {cell.name}")
    header = [f"# Generated by {generator}; do not edit.", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;',
              'DIVIDERCHAR "/" ;', ""]
    return "\n".join(header + lines + ["", "END LIBRARY", ""])


def write(cell: Cell, path: Path, generator: str, order: list[str], klass: str = "CORE") -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(macro(cell, generator, order, klass))
