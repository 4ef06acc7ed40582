from dataclasses import dataclass

import klayout.db as db

from ..geometry import GRID_NM, Cell, GeometryError, Polygon, Rect, Transform, nm, um
from ..layers import LAYERS
from ..rules import Rule, RuleTableError, load

EUCLIDIAN = db.Region.Euclidian


class SpacingError(ValueError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    message: str
    relaxed_um: float
    measured_um: float | None           # None where there is no distance to give
    location: tuple[float, float]       # um

    def __str__(self) -> str:
        return self.message


# DERIVED LAYERS
DERIVED = {
    "gate": lambda get: get("poly") & get("diff"),
    "pdiff": lambda get: get("diff") & get("psdm"),
    "ndiff": lambda get: get("diff") & get("nsdm"),
    "ntap": lambda get: get("tap") & get("nsdm"),
    "ptap": lambda get: get("tap") & get("psdm"),
    "difftap": lambda get: get("diff") | get("tap"),
    "diffcon": lambda get: get("licon1") & get("diff"),
    "tapcon": lambda get: get("licon1") & get("tap"),
    "polycon": lambda get: (get("licon1") & get("poly")) - get("difftap"),
    "npsdm": lambda get: get("nsdm") | get("psdm"),
}

# Device layers and the two layers that form them, conductor first.
DEVICES = {"gate": ("poly", "diff")}

# Poly over diff is the gate itself, so a spacing rule between the two measures
# only facing edges and leaves the overlap to the device and extension rules.
OVERLAP_ALLOWED = {frozenset(pair) for pair in DEVICES.values()}

KNOWN = set(LAYERS) | set(DERIVED)


class Layers:
    def __init__(self, cell):
        self.cell = cell
        self.regions: dict[str, db.Region] = {}
        for name, shapes in cell.by_layer().items():
            region = db.Region()
            for shape in shapes:
                if isinstance(shape, Rect):
                    region.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
                elif isinstance(shape, Polygon):
                    region.insert(db.Polygon([db.Point(x, y) for x, y in shape.points]))
                else:
                    raise SpacingError(f"cell {cell.name}: cannot measure shape {shape!r} on {name}")
            region.merge()
            self.regions[name] = region

    def get(self, name: str) -> db.Region:
        if name not in self.regions:
            if name in DERIVED:
                region = DERIVED[name](self.get)
                region.merge()
            elif name in LAYERS:
                region = db.Region()
            else:
                raise SpacingError(f"cell {self.cell.name}: unknown layer {name!r}")
            self.regions[name] = region
        return self.regions[name]


# REPORTING
def _where(point: db.Point) -> tuple[float, float]:
    return point.x / 1000, point.y / 1000


def _at(location: tuple[float, float]) -> str:
    return f"({location[0]:.3f}, {location[1]:.3f}) um"


def _violation(rule: Rule, point: db.Point, measured: int | None, text: str) -> Violation:
    location = _where(point)
    return Violation(rule.name, f"{rule.name} at {_at(location)}: {text}", rule.relaxed_um,
                     None if measured is None else measured / 1000, location)


def _short(rule: Rule, point: db.Point, measured: int, what: str) -> Violation:
    text = f"{what} {um(measured)} um is below the relaxed {um(rule.relaxed_nm)} um"
    return _violation(rule, point, measured, text)


def _pairs(rule: Rule, pairs: db.EdgePairs, what: str) -> list[Violation]:
    return [_short(rule, pair.bbox().center(), pair.distance(), what) for pair in pairs.each()]


def _outside(rule: Rule, inner: db.Region, outer: db.Region) -> list[Violation]:
    return [_violation(rule, polygon.bbox().center(), None, f"{rule.layer} is not inside {rule.other}")
            for polygon in (inner - outer).each_merged()]


def _largest(fits, limit: int) -> int:
    """The largest value in 0..limit for which fits() holds, given it holds at 0 and is monotone."""
    low, high = 0, limit
    while low < high:
        middle = (low + high + 1) // 2
        if fits(middle):
            low = middle
        else:
            high = middle - 1
    return low


# KINDS
def _width(rule: Rule, layers: Layers) -> list[Violation]:
    pairs = layers.get(rule.layer).width_check(rule.relaxed_nm, metrics=EUCLIDIAN)
    return _pairs(rule, pairs, f"{rule.layer} width")


def _spacing(rule: Rule, layers: Layers) -> list[Violation]:
    region = layers.get(rule.layer)
    if not rule.other or rule.other == rule.layer:
        return _pairs(rule, region.space_check(rule.relaxed_nm, metrics=EUCLIDIAN), f"{rule.layer} spacing")

    # Abutting and corner-touching shapes come back from the edge check at zero distance.
    other = layers.get(rule.other)
    found = _pairs(rule, region.separation_check(other, rule.relaxed_nm, metrics=EUCLIDIAN),
                   f"{rule.layer} to {rule.other} spacing")
    if frozenset((rule.layer, rule.other)) not in OVERLAP_ALLOWED:
        found += [_violation(rule, polygon.bbox().center(), None, f"{rule.layer} overlaps {rule.other}")
                  for polygon in (region & other).each_merged()]
    return found


def _enclosure(rule: Rule, layers: Layers) -> list[Violation]:
    inner, outer = layers.get(rule.layer), layers.get(rule.other)
    pairs = outer.enclosing_check(inner, rule.relaxed_nm, metrics=EUCLIDIAN)
    return _outside(rule, inner, outer) + _pairs(rule, pairs, f"{rule.other} enclosure of {rule.layer}")


def _swept(polygon: db.Polygon, x0: int, y0: int, x1: int, y1: int) -> db.Region:
    return db.Region(polygon.minkowski_sum(db.Edge(x0, y0, x1, y1), False))


def _opposite(rule: Rule, layers: Layers) -> list[Violation]:
    inner, outer = layers.get(rule.layer), layers.get(rule.other)
    value = rule.relaxed_nm
    found = []
    for polygon in inner.each_merged():
        outside = db.Region(polygon) - outer
        if not outside.is_empty():
            found.append(_violation(rule, outside.bbox().center(), None, f"{rule.layer} is not inside {rule.other}"))
            continue
        if (_swept(polygon, -value, 0, value, 0) - outer).is_empty():
            continue
        if (_swept(polygon, 0, -value, 0, value) - outer).is_empty():
            continue

        # Measure each side to report the better of the two pairs
        reach = {}
        for side, (dx, dy) in {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}.items():
            def fits(distance, dx=dx, dy=dy):
                return (_swept(polygon, 0, 0, dx * distance, dy * distance) - outer).is_empty()
            reach[side] = _largest(fits, value)
        measured = max(min(reach["left"], reach["right"]), min(reach["bottom"], reach["top"]))
        found.append(_short(rule, polygon.bbox().center(), measured,
                            f"{rule.other} enclosure of {rule.layer} on its better pair of opposite sides"))
    return found


def _sides(layers: Layers, device: str, partner: str):
    """Each device polygon with the parts of its edges that lie on the partner layer's edges."""
    partner_edges = layers.get(partner).edges()
    for polygon in layers.get(device).each_merged():
        yield polygon, db.Region(polygon).edges() & partner_edges


def _extension(rule: Rule, layers: Layers) -> list[Violation]:
    # poly.8 measures poly past the gate edges that lie on diff edges (the gate
    # ends); poly.7 measures diff past the gate edges that lie on poly edges.
    layer = layers.get(rule.layer)
    conductor, active = DEVICES[rule.other]
    partner = active if rule.layer == conductor else conductor
    value = rule.relaxed_nm
    found = []
    for polygon, edges in _sides(layers, rule.other, partner):
        if edges.is_empty():
            found.append(_violation(rule, polygon.bbox().center(), None,
                                    f"{rule.other} has no edge on {partner}, so {rule.layer} cannot extend past it"))
            continue
        for edge in edges.each():
            single = db.Edges([edge])

            def fits(distance, single=single):
                return distance == 0 or (single.extended_out(distance) - layer).is_empty()

            if fits(value):
                continue
            found.append(_short(rule, edge.bbox().center(), _largest(fits, value),
                                f"{rule.layer} extension past {rule.other}"))
    return found


def _exact(rule: Rule, layers: Layers) -> list[Violation]:
    value = rule.relaxed_nm
    found = []
    for polygon in layers.get(rule.layer).each_merged():
        box = polygon.bbox()
        if polygon.is_box() and box.width() == value and box.height() == value:
            continue
        shape = "cut" if polygon.is_box() else "cut is not a rectangle and"
        text = (f"{rule.layer} {shape} spans {um(box.width())} x {um(box.height())} um, "
                f"not exactly {um(value)} um square")
        measured = max(box.width(), box.height(), key=lambda side: abs(side - value)) if polygon.is_box() else None
        found.append(_violation(rule, box.center(), measured, text))
    return found


def _area(rule: Rule, layers: Layers) -> list[Violation]:
    least = round(rule.relaxed_um * 1_000_000)     # um^2 to nm^2
    found = []
    for polygon in layers.get(rule.layer).each_merged():
        area = polygon.area()
        if area < least:
            location = _where(polygon.bbox().center())
            text = (f"{rule.name} at {_at(location)}: {rule.layer} area {area / 1e6:.6f} um^2 "
                    f"is below the relaxed {rule.relaxed_um} um^2")
            found.append(Violation(rule.name, text, rule.relaxed_um, area / 1e6, location))
    return found


def _lies_on(edges: db.Edges, *sides: db.Edge) -> bool:
    return all((db.Edges([side]) - edges).is_empty() for side in sides)


def _device(rule: Rule, layers: Layers) -> list[Violation]:
    conductor, active = DEVICES[rule.layer]
    conductor_edges, active_edges = layers.get(conductor).edges(), layers.get(active).edges()
    found = []
    for polygon in layers.get(rule.layer).each_merged():
        box = polygon.bbox()
        if not polygon.is_box():
            found.append(_violation(rule, box.center(), None,
                                    f"{rule.layer} is not a rectangle, so its width cannot be measured"))
            continue

        left = db.Edge(box.left, box.bottom, box.left, box.top)
        right = db.Edge(box.right, box.bottom, box.right, box.top)
        bottom = db.Edge(box.left, box.bottom, box.right, box.bottom)
        top = db.Edge(box.left, box.top, box.right, box.top)
        vertical = _lies_on(active_edges, bottom, top) and _lies_on(conductor_edges, left, right)
        horizontal = _lies_on(active_edges, left, right) and _lies_on(conductor_edges, bottom, top)
        if vertical and horizontal:
            width = min(box.width(), box.height())
        elif vertical:
            width = box.height()
        elif horizontal:
            width = box.width()
        else:
            found.append(_violation(rule, box.center(), None,
                                    f"{conductor} does not cross {active} from edge to edge"))
            continue
        if width < rule.relaxed_nm:
            found.append(_short(rule, box.center(), width, "transistor width"))
    return found


MEASURES = {
    "width": _width,
    "spacing": _spacing,
    "enclosure": _enclosure,
    "opposite": _opposite,
    "extension": _extension,
    "exact": _exact,
    "area": _area,
    "device": _device,
}

NEEDS_OTHER = {"enclosure", "opposite", "extension"}
TAKES_OTHER = NEEDS_OTHER | {"spacing"}


# TABLE CHECKS
def _validate(rule: Rule) -> None:
    if not isinstance(rule, Rule):
        raise RuleTableError(f"rule table entry {rule!r} is not a rule")
    if rule.kind not in MEASURES:
        raise RuleTableError(f"rule {rule.name}: the spacing check cannot measure kind {rule.kind!r}")
    for role, name in (("layer", rule.layer), ("other", rule.other)):
        if name and name not in KNOWN:
            raise RuleTableError(
                f"rule {rule.name}: unknown {role} {name!r}; known layers: {', '.join(sorted(KNOWN))}")
    if rule.kind in NEEDS_OTHER and not rule.other:
        raise RuleTableError(f"rule {rule.name}: kind {rule.kind} needs an other layer")
    if rule.kind not in TAKES_OTHER and rule.other:
        raise RuleTableError(f"rule {rule.name}: kind {rule.kind} takes no other layer, got {rule.other!r}")
    if rule.kind == "device" and rule.layer not in DEVICES:
        raise RuleTableError(f"rule {rule.name}: a device rule measures one of {', '.join(DEVICES)}")
    if rule.kind == "extension" and (rule.other not in DEVICES or rule.layer not in DEVICES[rule.other]):
        raise RuleTableError(f"rule {rule.name}: an extension rule measures one of the layers of "
                             f"{', '.join(DEVICES)} past that device, not {rule.layer} past {rule.other}")
    try:
        if rule.kind == "area":
            nm(rule.relaxed_um * 1000)      # um^2 to whole nm^2
        elif rule.relaxed_nm % GRID_NM:
            raise GeometryError(f"{rule.relaxed_um} um is off the {GRID_NM} nm grid")
    except (GeometryError, TypeError) as error:
        raise RuleTableError(f"rule {rule.name}: relaxed value {rule.relaxed_um!r} is unusable: {error}") from None


def check(cell, table: dict[str, Rule] | None = None) -> list[Violation]:
    table = load() if table is None else table
    if not isinstance(table, dict) or not table:
        raise RuleTableError(f"cell {cell.name}: the rule table is empty or not a table of rules")
    for rule in table.values():
        _validate(rule)

    layers = Layers(cell)
    found: list[Violation] = []
    for rule in table.values():
        for violation in MEASURES[rule.kind](rule, layers):
            if violation not in found:
                found.append(violation)
    return found


def check_or_raise(cell, table: dict[str, Rule] | None = None) -> None:
    found = check(cell, table)
    if found:
        lines = "\n".join(f"  {violation.message}" for violation in found)
        raise SpacingError(f"cell {cell.name}: {len(found)} spacing violation(s)\n{lines}")


def check_in_row(cell, table: dict[str, Rule] | None = None) -> list[Violation]:
    """Check a slice among copies of itself: beside it plain and flipped, and in the
    mirrored bits above and below.

    Implants and wells are drawn to the cell edge or past it and are only whole in a row,
    so the slice is judged where it abuts. Violations outside the slice are left to the copies.
    """
    if cell.boundary is None:
        raise GeometryError(f"cell {cell.name} has no boundary")
    width, height = cell.boundary.width, cell.boundary.height
    found: list[Violation] = []
    for flipped in (False, True):
        row = Cell(f"{cell.name}_row")
        for offset in (-width, 0, width):
            for dy, mirrored in ((0, False), (0, True), (2 * height, True)):
                if offset and flipped:
                    transform = Transform(offset + width, dy, mirror_x=mirrored, mirror_y=True)
                else:
                    transform = Transform(offset, dy, mirror_x=mirrored)
                row.merge(cell, transform)
                for pin in cell.pins:
                    if LAYERS[pin.rect.layer].routing:
                        row.add(pin.rect.transformed(transform))
        for violation in check(row, table):
            x, y = (value * 1000 for value in violation.location)
            if 0 <= x <= width and 0 <= y <= height and violation not in found:
                found.append(violation)
    return found
