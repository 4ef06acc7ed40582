import math
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

from .rules import Rule

# An unset PDK_ROOT leaves a path that does not exist, so reading a deck fails.
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech"
PATHS = {
    "sky130A.lydrc": KIT / "klayout" / "drc" / "sky130A.lydrc",
    "sky130A.tech": KIT / "magic" / "sky130A.tech",
}


class DeckError(ValueError):
    pass


# KLAYOUT
OUTPUT = re.compile(r'\.output\(\s*"([^"]*)"\s*,\s*"([^"]*)"\s*\)')
MESSAGE_VALUE = re.compile(r":\s*(\d+(?:\.\d+)?)\s*(?:um²|um)?\s*$")

# The deck sets backend_flow = AL, so its copper-flow blocks never run and
# their rules are left out.
COPPER = re.compile(r"if\s+ba(?:c)?kend_flow\s*=\s*CU\b")


def _klayout(path: Path) -> dict[tuple[str, str], float | None]:
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DeckError(f"{path}: cannot read the KLayout deck: {error}") from None
    script = root.findtext("text")
    if not script:
        raise DeckError(f"{path}: the KLayout deck has no script")

    rules: dict[tuple[str, str], float | None] = {}
    depth = 0
    for number, line in enumerate(script.splitlines(), 1):
        code = line.strip()
        if not code or code.startswith("#"):
            continue

        if depth:
            if re.match(r"if\b", code):
                depth += 1
            elif re.match(r"end\b", code):
                depth -= 1
            continue
        if COPPER.match(code):
            depth = 1
            continue

        if ".output(" not in code:
            continue
        match = OUTPUT.search(code)
        if not match:
            raise DeckError(f"{path}: script line {number}: cannot read the output call: {code}")
        name, message = match.groups()
        value = MESSAGE_VALUE.search(message)
        _add(rules, name, message, float(value.group(1)) if value else None, path, number)

    if depth:
        raise DeckError(f"{path}: a copper-flow block is never closed")
    return rules


# MAGIC
RULE_NAME = re.compile(r"\(([^()]+)\)\s*$")

# Word holding the value, counting the keyword as word 0. Area values are nm^2.
VALUE_WORD = {
    "width": 2, "maxwidth": 2, "cifwidth": 2, "cifmaxwidth": 2, "area": 2,
    "spacing": 3, "surround": 3, "overhang": 3, "extend": 3, "edge4way": 3, "cifspacing": 3,
    "widespacing": 4,
}
UNMEASURED = {"angles", "rect_only"}


def _magic(path: Path) -> dict[tuple[str, str], float | None]:
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: cannot read the Magic tech file: {error}") from None
    try:
        start = lines.index("drc") + 1
        stop = lines.index("end", start)
    except ValueError:
        raise DeckError(f"{path}: the Magic tech file has no complete drc section") from None

    # join continued lines
    statements: list[tuple[int, str]] = []
    pending, first = "", 0
    for number, line in enumerate(lines[start:stop], start + 1):
        if not pending:
            first = number
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        statements.append((first, pending + line))
        pending = ""
    if pending:
        raise DeckError(f"{path}: line {first}: continuation runs past the drc section")

    rules: dict[tuple[str, str], float | None] = {}
    scale = None
    for number, statement in statements:
        code = statement.strip()
        if not code or code.startswith("#"):
            continue
        words = code.split()
        if words[0] == "scalefactor":
            scale = words[1]
            continue
        if '"' not in code:
            continue

        # Two capm messages lack their closing quote; Magic reads them to the
        # end of the line, and so do we.
        head, _, message = code.partition('"')
        message = message.rstrip()
        if message.endswith('"'):
            message = message[:-1]
        if '"' in message:
            raise DeckError(f"{path}: line {number}: more than one message: {code}")
        rule = RULE_NAME.search(message)
        if not rule:
            raise DeckError(f"{path}: line {number}: message names no rule: {code}")

        words = head.split()
        keyword = words[0]
        if keyword in UNMEASURED:
            value = None
        elif keyword in VALUE_WORD:
            try:
                raw = int(words[VALUE_WORD[keyword]])
            except (IndexError, ValueError):
                raise DeckError(f"{path}: line {number}: cannot read the {keyword} value: {code}") from None
            value = raw / 1e6 if keyword == "area" else raw / 1e3
            if keyword == "cifmaxwidth" and raw == 0:
                value = None  # flags any shape of a derived layer; the limit is only in the text
        else:
            raise DeckError(f"{path}: line {number}: unknown drc keyword {keyword!r}")
        _add(rules, rule.group(1), message, value, path, number)

    # Values are read as nm, which holds only for the kit's scalefactor of 10
    # (10 nm internal units).
    if scale != "10":
        raise DeckError(f"{path}: drc scalefactor is {scale}, expected 10")
    return rules


# READING
def _add(rules, name, message, value, path, number):
    key = (name, message)
    if key in rules and rules[key] != value:
        raise DeckError(f"{path}: line {number}: {name} {message!r} has two values, {rules[key]} and {value}")
    rules[key] = value


READERS = {".lydrc": _klayout, ".tech": _magic}


@lru_cache(maxsize=None)
def _read(path: Path) -> dict[tuple[str, str], float | None]:
    reader = READERS.get(path.suffix)
    if reader is None:
        raise DeckError(f"{path}: not a KLayout .lydrc or Magic .tech file")
    if not path.is_file():
        raise DeckError(f"{path}: deck file not found")
    rules = reader(path)
    if not rules:
        raise DeckError(f"{path}: no rules found in the deck")
    return rules


def read(deck: str, path: Path | str | None = None) -> dict[tuple[str, str], float | None]:
    """Rules of a named deck, by (name, message), with their value in um (um^2 for area).

    A rule whose message carries no value maps to None.
    """
    if path is None:
        if deck not in PATHS:
            raise DeckError(f"unknown deck {deck!r}; known: {', '.join(PATHS)}")
        path = PATHS[deck]
    return dict(_read(Path(path)))


def confirm(table: dict[str, Rule], paths: dict[str, Path | str] | None = None) -> list[str]:
    """Rows whose rule, message or kit value the named deck does not bear out."""
    paths = paths or {}
    problems = []
    for rule in table.values():
        rules = read(rule.deck, paths.get(rule.deck))
        key = (rule.name, rule.message)
        if key not in rules:
            messages = [message for name, message in rules if name == rule.name]
            if messages:
                problems.append(f"{rule.name}: message {rule.message!r} is not in {rule.deck}, "
                                f"which has {messages}")
            else:
                problems.append(f"{rule.name}: no such rule in {rule.deck}")
            continue
        value = rules[key]
        if value is None:
            problems.append(f"{rule.name}: {rule.deck} gives no value for {rule.message!r}")
        elif not math.isclose(value, rule.kit_um, abs_tol=1e-9):
            problems.append(f"{rule.name}: kit_um is {rule.kit_um} but {rule.deck} has {value}")
    return problems
