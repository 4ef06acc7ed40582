import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import klayout.db as db

from .. import cells
from ..layers import CUT_BELOW, LAYERS
from ..pcells.via import ENCLOSURE, LEVELS
from ..rules import relaxed

GENERATOR = "python3 -m hewfet.checks.contacts (make)"

# A licon lands on the first of these that lies under it
LICON_BASES = ("diff", "tap", "poly")
CONDUCTORS = ("diff", "tap", "poly", "li1", "met1", "met2")
WORDS = {"diff": "diffusion", "tap": "tap", "poly": "poly", "li1": "li1", "met1": "met1", "met2": "met2"}
IMPLANTS = {"diff": ("ndiff", "pdiff"), "tap": ("ntap", "ptap")}
AXES = ("wide", "high")
GATE_RULE = "licon.11"
FITS = "a second cut fits in the drawn overlap"


class ContactError(ValueError):
    pass


@dataclass
class Layout:
    name: str
    regions: dict[str, db.Region]
    labels: list[tuple[str, str, int, int]]     # conductor, text, x, y (nm)

    def get(self, name: str) -> db.Region:
        return self.regions.get(name, db.Region())


@dataclass(frozen=True)
class Single:
    layer: str
    node: str
    place: tuple[int, int]          # twice the cut centre (nm)
    reason: str


@dataclass(frozen=True)
class Result:
    cell: str
    joints: int
    singles: list[Single]


# READING
def _nm(value: float, scale: float, path: Path) -> int:
    scaled = value * scale
    whole = round(scaled)
    if abs(scaled - whole) > 1e-3:
        raise ContactError(f"{path}: coordinate {value} is not a whole number of nanometres")
    return whole


def _at(box: db.Box) -> str:
    return f"({(box.left + box.right) / 2000:.3f}, {(box.bottom + box.top) / 2000:.3f}) um"


def load(path: Path | str, name: str | None = None) -> Layout:
    path = Path(path)
    if not path.is_file():
        raise ContactError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise ContactError(f"{path}: gdstk cannot read it ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        found = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise ContactError(f"{path}: needs exactly one top cell, has {len(tops)} ({found})")
    top = tops[0]
    if name is not None and top.name != name:
        raise ContactError(f"{path}: top cell is {top.name}, not {name}")

    scale = library.unit / 1e-9
    drawn = {layer.gds: layer.name for layer in LAYERS.values()}
    regions: dict[str, db.Region] = {}
    for polygon in top.get_polygons(depth=None):
        layer = drawn.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        shape = db.Polygon([db.Point(_nm(x, scale, path), _nm(y, scale, path)) for x, y in polygon.points])
        if layer in CUT_BELOW and not shape.is_box():
            raise ContactError(f"{path}: {layer} polygon at {_at(shape.bbox())} is not a rectangle")
        regions.setdefault(layer, db.Region()).insert(shape)

    # Overlapping cuts count once, so they must still merge into rectangles
    for layer in CUT_BELOW:
        for shape in regions.get(layer, db.Region()).each_merged():
            if not shape.is_box():
                raise ContactError(f"{path}: overlapping {layer} cuts at {_at(shape.bbox())} form no rectangle")

    texts = {LAYERS[layer].label: layer for layer in CONDUCTORS if LAYERS[layer].label}
    labels = []
    for label in top.get_labels(depth=None):
        layer = texts.get((label.layer, label.texttype))
        if layer is not None:
            x, y = label.origin
            labels.append((layer, label.text, _nm(x, scale, path), _nm(y, scale, path)))
    return Layout(top.name, regions, sorted(labels))


# ROOM FOR CUTS
# Places are the lower-left corners of a cut drawn 1 nm smaller than the real one, so a
# span of places is 1 nm longer than the true one. A piece that holds the cut exactly
# then keeps a strip of places 1 nm wide, where the true corners would form a line of
# no area that KLayout drops.
def _inside(region: db.Region, x0: int, y0: int, x1: int, y1: int) -> db.Region:
    """Points p for which the box p + (x0, y0, x1, y1) lies inside region."""
    if region.is_empty():
        return db.Region()
    bbox = region.bbox()
    margin = max(abs(x0), abs(y0), abs(x1), abs(y1)) + 1
    outside = db.Region(bbox.enlarged(margin, margin)) - region
    return db.Region(bbox) - outside.minkowski_sum(db.Box(-x1, -y1, -x0, -y0))


def _bounds(region: db.Region, axis: int) -> tuple[int, int]:
    box = region.bbox()
    return (box.left, box.right) if axis == 0 else (box.bottom, box.top)


def _extent(region: db.Region, axis: int) -> int:
    low, high = _bounds(region, axis)
    return high - low - 1


@dataclass
class Room:
    layer: str
    options: list[tuple[db.Region, tuple[int, int], tuple[str | None, str | None]]]
    free: db.Region             # places inside the piece
    clear: db.Region            # and away from every gate


def _options(cut: str, layer: str) -> list[tuple[tuple[int, int], tuple[str | None, str | None]]]:
    """Enclosure in x and y with its rules: all round, plus the larger value on one pair of sides."""
    around, pair = ENCLOSURE[(cut, layer)]
    around_nm = relaxed(around) if around else 0
    pair_nm = relaxed(pair) if pair else 0
    if pair_nm <= around_nm:
        return [((around_nm, around_nm), (around, around))]
    return [((pair_nm, around_nm), (pair, around)), ((around_nm, pair_nm), (around, pair))]


def _room(piece: db.Region, cut: str, layer: str, gate: db.Region | None) -> Room:
    size = LEVELS[cut][0] - 1
    options = []
    free = db.Region()
    for (x, y), rules in _options(cut, layer):
        places = _inside(piece, -x, -y, size + x, size + y)
        options.append((places, (x, y), rules))
        free += places
    free.merge()
    clear = free
    if gate is not None and not gate.is_empty():
        away = relaxed(GATE_RULE)
        clear = free - gate.minkowski_sum(db.Box(-size - away, -size - away, away, away))
    return Room(layer, options, free, clear)


def _clearance(room: Room, axis: int, side: int) -> tuple[int, str | None]:
    bound = _bounds(room.clear, axis)[side]
    if bound != _bounds(room.free, axis)[side]:
        return relaxed(GATE_RULE), GATE_RULE
    reach = [(values[axis], rules[axis]) for places, values, rules in room.options
             if not places.is_empty() and _bounds(places, axis)[side] == bound]
    return min(reach, key=lambda item: item[0])


def _length(value: int) -> str:
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _axis(places: db.Region) -> int:
    return 0 if _extent(places, 0) >= _extent(places, 1) else 1


def _fits(places: db.Region, pitch: int) -> bool:
    return not places.is_empty() and max(_extent(places, 0), _extent(places, 1)) >= pitch


def _short_piece(room: Room, size: int, space: int, spacing_rule: str) -> str:
    word = WORDS[room.layer]
    if room.clear.is_empty():
        return f"{word} does not enclose the cut at the relaxed values"
    axis = _axis(room.clear)
    low, low_rule = _clearance(room, axis, 0)
    high, high_rule = _clearance(room, axis, 1)
    measured = _extent(room.clear, axis) + size + low + high
    need = 2 * size + space + low + high
    rules = [spacing_rule] + sorted({rule for rule in (low_rule, high_rule) if rule})
    return (f"{word} {_length(measured)} um {AXES[axis]} holds one cut; "
            f"two need {_length(need)} um ({', '.join(rules)})")


def reason(cut: str, lower: Room, upper: Room) -> str:
    size, spacing_rule = LEVELS[cut]
    space = relaxed(spacing_rule)
    pitch = size + space
    both = lower.clear & upper.clear
    if _fits(both, pitch):
        return FITS

    # Lower piece, upper piece, then their overlap
    for room in (lower, upper):
        if not _fits(room.clear, pitch):
            return _short_piece(room, size, space, spacing_rule)
    if both.is_empty():
        return f"{WORDS[lower.layer]} and {WORDS[upper.layer]} leave no common place for a cut"
    axis = _axis(both)
    return (f"{WORDS[lower.layer]} under {WORDS[upper.layer]} leaves {_length(_extent(both, axis) + size)} um "
            f"{AXES[axis]} for cuts; two need {_length(2 * size + space)} um ({spacing_rule})")


# JOINTS
class Pieces:
    def __init__(self, layout: Layout):
        self.layout = layout
        get = layout.get
        self.gate = get("poly") & get("diff")
        sources = {"diff": get("diff") - get("poly")}
        self.pieces: dict[str, list[db.Polygon]] = {}
        for layer in CONDUCTORS:
            region = sources.get(layer, get(layer))
            self.pieces[layer] = sorted(region.each_merged(), key=lambda shape: (
                shape.bbox().left, shape.bbox().bottom, shape.bbox().right, shape.bbox().top, str(shape)))

    def under(self, layer: str, box: db.Box) -> list[int]:
        cut = db.Region(box)
        return [index for index, shape in enumerate(self.pieces[layer])
                if shape.bbox().touches(box) and not (db.Region(shape) & cut).is_empty()]

    def holding(self, layer: str, x: int, y: int) -> list[int]:
        point = db.Point(x, y)
        return [index for index, shape in enumerate(self.pieces[layer]) if shape.inside(point)]

    def region(self, layer: str, index: int) -> db.Region:
        return db.Region(self.pieces[layer][index])

    def kind(self, layer: str, index: int) -> str:
        if layer not in IMPLANTS:
            return layer
        piece = self.region(layer, index)
        n = not (piece & self.layout.get("nsdm")).is_empty()
        p = not (piece & self.layout.get("psdm")).is_empty()
        if n != p:
            return IMPLANTS[layer][0 if n else 1]
        return layer


def _one(found: list[int], what: str, cut: str, box: db.Box, cell: str) -> int:
    if not found:
        raise ContactError(f"cell {cell}: {cut} cut at {_at(box)} has no {what} piece")
    if len(found) > 1:
        raise ContactError(f"cell {cell}: {cut} cut at {_at(box)} touches {len(found)} {what} pieces")
    return found[0]


def _joints(layout: Layout, pieces: Pieces) -> dict[tuple[str, str, int, int], list[db.Box]]:
    joints: dict[tuple[str, str, int, int], list[db.Box]] = {}
    for cut, (base, upper) in CUT_BELOW.items():
        for shape in layout.get(cut).each_merged():
            box = shape.bbox()
            bases = LICON_BASES if cut == "licon1" else (base,)
            lower, found = " or ".join(bases), []
            for layer in bases:
                found = pieces.under(layer, box)
                if found:
                    lower = layer
                    break
            low = _one(found, lower, cut, box, layout.name)
            high = _one(pieces.under(upper, box), upper, cut, box, layout.name)
            joints.setdefault((cut, lower, low, high), []).append(box)
    return joints


def _nets(layout: Layout, pieces: Pieces, joints) -> dict[tuple[str, int], str]:
    parent: dict[tuple[str, int], tuple[str, int]] = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for cut, lower, low, high in joints:
        parent[root((lower, low))] = root((CUT_BELOW[cut][1], high))
    names: dict[tuple[str, int], set[str]] = {}
    for layer, text, x, y in layout.labels:
        for index in pieces.holding(layer, x, y):
            names.setdefault(root((layer, index)), set()).add(text)
    return {node: ", ".join(sorted(names.get(root(node), ()))) or "internal" for node in list(parent)}


def check(layout: Layout) -> Result:
    pieces = Pieces(layout)
    joints = _joints(layout, pieces)
    nets = _nets(layout, pieces, joints)
    order = {layer: index for index, layer in enumerate(CONDUCTORS)}
    found = []
    for (cut, lower, low, high), boxes in joints.items():
        if len(boxes) > 1:
            continue
        upper = CUT_BELOW[cut][1]
        gate = pieces.gate if lower == "diff" else None
        below = _room(pieces.region(lower, low), cut, lower, gate)
        above = _room(pieces.region(upper, high), cut, upper, None)
        box = boxes[0]
        place = (box.left + box.right, box.bottom + box.top)
        single = Single(pieces.kind(lower, low), nets[(lower, low)], place, reason(cut, below, above))
        found.append((order[lower], place, single.node, single))
    return Result(layout.name, len(joints), [single for *_, single in sorted(found, key=lambda item: item[:3])])


# REPORT
def _place(place: tuple[int, int]) -> str:
    return f"{place[0] / 2000:.3f}, {place[1] / 2000:.3f}"


def report(results: list[Result]) -> str:
    lines = [
        f"Generated by {GENERATOR}; do not edit.",
        "",
        "# Contact report",
        "",
        "A joint is one piece of a conductor joined to one piece of the layer above through the cuts "
        "of one cut layer. We list every joint that has a single cut, with the reason a second cut "
        "does not fit at the relaxed rule values.",
        "",
        "| Cell | Joints | Single cut |",
        "|---|---|---|",
    ]
    lines += [f"| {result.cell} | {result.joints} | {len(result.singles)} |" for result in results]
    for result in results:
        lines += ["", f"## {result.cell}", ""]
        if not result.joints:
            lines.append("The cell has no cuts.")
        elif not result.singles:
            lines.append("Every joint has two or more cuts.")
        else:
            lines += ["| Layer | Node | Place (um) | Why |", "|---|---|---|---|"]
            lines += [f"| {single.layer} | {single.node} | {_place(single.place)} | {single.reason} |"
                      for single in result.singles]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hewfet.checks.contacts")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds files (default build/gds)")
    parser.add_argument("--out", default="build/reports/contacts.md", help="report to write")
    args = parser.parse_args(argv)

    try:
        results = [check(load(Path(args.gds) / f"{name}.gds", name)) for name in cells.NAMES]
    except ContactError as error:
        print(f"contact report: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(results))
    for result in results:
        print(f"{result.cell}: {len(result.singles)} single-cut joint(s) of {result.joints}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
