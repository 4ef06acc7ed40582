from pathlib import Path

import klayout.db as db

from .geometry import Cell, Rect
from .layers import LAYERS

UNIT_NM = 5                     # one .mag unit under magscale 1 2

# Layers painted under the Magic type of their LAYERS entry
PLAIN = ("nwell", "li1", "mcon", "met1", "met2")

# Magic regrows these from the diffusion and the poly contacts on output, so the drawn boxes
# go in as mask hints, which Magic adds to what it generates.
HINTS = {"nsdm": "NSDM", "psdm": "PSDM", "npc": "NPC"}

# Magic's via1 type carries the met1 and met2 border that its GDS output strips again
# (squares-grid 55 in the cifoutput of sky130A.tech), so each via is painted that much larger.
VIA_BORDER = 55

# Contacts by what the licon1 sits on
CONTACTS = {"ndiff": "ndiffc", "pdiff": "pdiffc", "ntap": "nsubdiffcont", "ptap": "psubdiffcont",
            "poly": "polycont"}

# Wells go first, because Magic turns ndiff into pdiff when nwell is painted over it.
ORDER = ("nwell", "pwell", "nmos", "pmos", "ndiff", "pdiff", "ndiffc", "pdiffc", "psubdiff", "nsubdiff",
         "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali", "viali", "metal1", "via1", "metal2")

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}
USES = {"SIGNAL": "signal", "POWER": "power", "GROUND": "ground"}


class MagError(ValueError):
    pass


def _regions(cell: Cell) -> dict[str, db.Region]:
    regions = {name: db.Region() for name in LAYERS}
    for name, shapes in cell.by_layer().items():
        for shape in shapes:
            if isinstance(shape, Rect):
                regions[name].insert(db.Box(*shape.coordinates()))
                continue
            polygon = db.Polygon([db.Point(x, y) for x, y in shape.points])
            if not polygon.is_rectilinear():
                raise MagError(f"cell {cell.name}: .mag takes Manhattan shapes only, not {shape.describe()}")
            regions[name].insert(polygon)
    for region in regions.values():
        region.merge()
    return regions


def _boxes(cell: Cell, region: db.Region) -> list[tuple[int, ...]]:
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise MagError(f"cell {cell.name}: {polygon} does not split into rectangles")
        box = polygon.bbox()
        values = (box.left, box.bottom, box.right, box.top)
        if any(value % UNIT_NM for value in values):
            raise MagError(f"cell {cell.name}: {box} is off the {UNIT_NM} nm grid of the .mag")
        boxes.append(tuple(value // UNIT_NM for value in values))
    return sorted(boxes, key=lambda box: (box[1], box[0], box[3], box[2]))


def _contact(cell: Cell, cut: db.Polygon, bases: dict[str, db.Region]) -> str:
    on = [name for name, base in bases.items() if not base.overlapping(db.Region(cut)).is_empty()]
    if len(on) != 1 or (db.Region(cut) - bases[on[0]]).count():
        where = " and ".join(on) if on else "nothing"
        raise MagError(f"cell {cell.name}: licon1 at {cut.bbox()} nm sits on {where}; it must lie on exactly one "
                       "of ndiff, pdiff, ntap, ptap or poly")
    return CONTACTS[on[0]]


def paint(cell: Cell, drawn: dict[str, db.Region] | None = None) -> dict[str, db.Region]:
    """Each Magic type and its area, in nm."""
    drawn = drawn or _regions(cell)
    implant = drawn["nsdm"] | drawn["psdm"]
    both = drawn["nsdm"] & drawn["psdm"]
    for name in ("diff", "tap"):
        for problem, region in (("no implant", drawn[name] - implant), ("both implants", drawn[name] & both)):
            if not region.is_empty():
                raise MagError(f"cell {cell.name}: {name} at {region.bbox()} nm has {problem}")
    if not (drawn["poly"] & drawn["tap"]).is_empty():
        raise MagError(f"cell {cell.name}: poly crosses tap at {(drawn['poly'] & drawn['tap']).bbox()} nm")

    bases = {
        "ndiff": drawn["diff"] & drawn["nsdm"],
        "pdiff": drawn["diff"] & drawn["psdm"],
        "ntap": drawn["tap"] & drawn["nsdm"],
        "ptap": drawn["tap"] & drawn["psdm"],
        "poly": drawn["poly"] - drawn["diff"],
    }
    types = {name: db.Region() for name in ORDER}
    for cut in drawn["licon1"].each():
        types[_contact(cell, cut, bases)].insert(cut)
    for name in PLAIN:
        types[LAYERS[name].magic] = drawn[name].dup()
    types["via1"] = drawn["via"].sized(VIA_BORDER)
    for pin in cell.pins:
        if pin.rect.layer == "pwell":
            types["pwell"].insert(db.Box(*pin.rect.coordinates()))

    # DEVICES AND DIFFUSIONS
    contacts = db.Region()
    for name in set(CONTACTS.values()):
        contacts |= types[name]
    types["nmos"] = drawn["poly"] & bases["ndiff"]
    types["pmos"] = drawn["poly"] & bases["pdiff"]
    types["ndiff"] = bases["ndiff"] - drawn["poly"] - contacts
    types["pdiff"] = bases["pdiff"] - drawn["poly"] - contacts
    types["nsubdiff"] = bases["ntap"] - contacts
    types["psubdiff"] = bases["ptap"] - contacts
    types["poly"] = drawn["poly"] - drawn["diff"] - contacts

    # CONTACTS CUT THEIR RESIDUES
    types["locali"] = types["locali"] - contacts - types["viali"]
    types["metal1"] = types["metal1"] - types["viali"] - types["via1"]
    types["metal2"] = types["metal2"] - types["via1"]
    return {name: region.merged() for name, region in types.items() if not region.is_empty()}


def text(cell: Cell, ports: list[str]) -> str:
    if cell.boundary is None:
        raise MagError(f"cell {cell.name} has no boundary")
    for shape in cell.shapes:
        if shape.layer == "prBoundary" and shape != cell.boundary:
            raise MagError(f"cell {cell.name}: {shape.describe()} is not the cell boundary")
    names = [pin.name for pin in cell.pins]
    if set(names) != set(ports) or len(set(ports)) != len(ports):
        raise MagError(f"cell {cell.name}: pins {sorted(set(names))} differ from the schematic's ports {ports}")

    drawn = _regions(cell)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for name, region in sorted(paint(cell, drawn).items(), key=lambda item: ORDER.index(item[0])):
        lines.append(f"<< {name} >>")
        lines += ["rect {} {} {} {}".format(*box) for box in _boxes(cell, region)]

    # LABELS
    lines.append("<< labels >>")
    for pin in sorted(cell.pins, key=lambda pin: ports.index(pin.name)):
        x0, y0, x1, y1 = (value // UNIT_NM for value in pin.rect.coordinates())
        lines.append(f"rlabel {LAYERS[pin.rect.layer].magic} {x0} {y0} {x1} {y1} 0 {pin.name}")
        lines.append(f"port {ports.index(pin.name) + 1} nsew {USES[pin.use]} {DIRECTIONS[pin.direction]}")

    # PROPERTIES
    lines.append("<< properties >>")
    box = cell.boundary
    lines.append(f"string FIXED_BBOX {box.x0 // UNIT_NM} {box.y0 // UNIT_NM} {box.x1 // UNIT_NM} {box.y1 // UNIT_NM}")
    for layer, hint in HINTS.items():
        boxes = _boxes(cell, drawn[layer])
        if boxes:
            lines.append(f"string MASKHINTS_{hint} " + " ".join(str(value) for box in boxes for value in box))
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write(cell: Cell, path: Path, ports: list[str]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(cell, ports))
