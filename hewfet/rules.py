"""The rule table: kit minimums beside the relaxed values we draw to."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .geometry import GRID_NM, nm
from .layers import LAYERS

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sky130.toml"

KINDS = {"width", "spacing", "enclosure", "opposite", "extension", "exact", "area", "device"}
DECKS = {"sky130A.lydrc", "sky130A.tech"}
DERIVED = {"gate", "pdiff", "ndiff", "ntap", "ptap", "difftap", "diffcon", "polycon", "tapcon", "npsdm"}
PAIRED = {"enclosure", "opposite", "extension"}  # kinds that need a second layer


class RuleTableError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str          # the kit's rule name, as the deck spells it
    deck: str          # sky130A.lydrc or sky130A.tech
    message: str       # the deck's message for this rule
    kind: str          # see KINDS; "opposite" is enclosure on one pair of opposite sides
    layer: str         # measured layer (or derived layer)
    other: str         # second layer for spacing, enclosure, extension; "" if none
    kit_um: float      # the kit minimum (um, or um^2 for area)
    relaxed_um: float  # what we draw to, never below kit_um

    @property
    def relaxed_nm(self) -> int:
        if self.kind == "area":
            raise RuleTableError(f"rule {self.name} is an area in um^2 and has no length in nm")
        return nm(self.relaxed_um)


FIELDS = ("name", "deck", "message", "kind", "layer", "kit_um", "relaxed_um")


def load(path: Path | str = TABLE) -> dict[str, Rule]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleTableError(f"{path}: cannot read the rule table: {error}") from None
    rows = data.get("rule")
    if not isinstance(rows, list) or not rows:
        raise RuleTableError(f"{path}: no [[rule]] rows")
    rules: dict[str, Rule] = {}
    for index, row in enumerate(rows, 1):
        missing = [key for key in FIELDS if key not in row]
        if missing:
            raise RuleTableError(f"{path}: row {index} lacks {', '.join(missing)}")
        unknown = set(row) - set(FIELDS) - {"other"}
        if unknown:
            raise RuleTableError(f"{path}: row {index} ({row['name']}) has unknown keys {sorted(unknown)}")
        if row["kind"] not in KINDS:
            raise RuleTableError(f"{path}: row {row['name']}: unknown kind {row['kind']!r}")
        if row["deck"] not in DECKS:
            raise RuleTableError(f"{path}: row {row['name']}: unknown deck {row['deck']!r}")
        for text in ("name", "deck", "message", "kind", "layer", "other"):
            if not isinstance(row.get(text, ""), str):
                raise RuleTableError(f"{path}: row {index}: {text} must be a string")
        if not row["name"] or not row["message"]:
            raise RuleTableError(f"{path}: row {index}: name and message must not be empty")
        for text in ("layer", "other"):
            value = row.get(text, "")
            if (value or text == "layer") and value not in LAYERS and value not in DERIVED:
                raise RuleTableError(f"{path}: row {row['name']}: unknown {text} {value!r}")
        if row["kind"] in PAIRED and not row.get("other"):
            raise RuleTableError(f"{path}: row {row['name']}: a {row['kind']} rule needs the other layer")

        values = (row["kit_um"], row["relaxed_um"])
        if any(isinstance(value, bool) or not isinstance(value, int | float) for value in values):
            raise RuleTableError(f"{path}: row {row['name']}: kit_um and relaxed_um must be numbers")
        kit, relaxed = float(values[0]), float(values[1])
        if kit <= 0:
            raise RuleTableError(f"{path}: row {row['name']}: kit minimum {kit} is not positive")
        if relaxed < kit:
            raise RuleTableError(f"{path}: row {row['name']}: relaxed {relaxed} is below the kit minimum {kit}")

        # Area rows are um^2 and stay off the 5 nm grid.
        if row["kind"] != "area":
            drawn = relaxed * 1000
            if abs(drawn - round(drawn)) > 1e-6 or round(drawn) % GRID_NM:
                raise RuleTableError(f"{path}: row {row['name']}: relaxed {relaxed} is not on the {GRID_NM} nm grid")
        key = row["name"] if row["name"] not in rules else f"{row['name']}/{row['layer']}/{row.get('other', '')}"
        if key in rules:
            raise RuleTableError(f"{path}: row {row['name']} appears twice")
        rules[key] = Rule(row["name"], row["deck"], row["message"], row["kind"], row["layer"],
                          row.get("other", ""), kit, relaxed)
    return rules


def relaxed(name: str, table: dict[str, Rule] | None = None) -> int:
    """The relaxed value of a rule, in nm."""
    table = table if table is not None else _default()
    try:
        return table[name].relaxed_nm
    except KeyError:
        raise RuleTableError(f"rule {name!r} is not in the table") from None


_cache: dict[str, Rule] | None = None


def _default() -> dict[str, Rule]:
    global _cache
    if _cache is None:
        _cache = load()
    return _cache
