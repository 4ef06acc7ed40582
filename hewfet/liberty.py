import argparse
import json
import math
import os
import re
import sys
from itertools import product
from pathlib import Path

GENERATOR = "python3 -m hewfet.liberty"

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = ("rising_edge", "falling_edge")
CHECKS = ("setup_rising", "hold_rising")
PULSE = "min_pulse_width"
STATE = ("IQ", "IQ_N")
DIGITS = 10

RECORD_KEYS = ("cell", "corner", "process", "voltage", "temperature", "area",
               "pins", "ff", "leakage", "arcs", "input_power", "constraints")
INPUT_KEYS = ("name", "direction", "rise_capacitance", "fall_capacitance", "clock")
OUTPUT_KEYS = ("name", "direction", "function")
ARC_KEYS = ("pin", "related_pin", "when", "timing_sense", "timing_type", "index_1", "index_2",
            "cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
INPUT_POWER_KEYS = ("pin", "when", "index_1", "rise_power", "fall_power")
CHECK_KEYS = ("pin", "related_pin", "timing_type", "index_1", "index_2", "rise_constraint", "fall_constraint")
PULSE_KEYS = ("pin", "related_pin", "timing_type", "index_1", "rise_constraint", "fall_constraint")
CORNER_NAME = re.compile(r"([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)")


class LibertyError(ValueError):
    pass


# BOOLEAN EXPRESSIONS
# Liberty binds inversion first, then XOR, then AND (also * and plain juxtaposition), then OR (also +).
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


def _tokens(text: str) -> list[str]:
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"expression {text!r}: cannot read {text[position:]!r}")
        found.append(match.group(match.lastindex))
        position = match.end()
    if not found:
        raise LibertyError(f"expression {text!r} is empty")
    return found


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self) -> str | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self) -> str:
        token = self.peek()
        if token is None:
            raise LibertyError(f"expression {self.text!r} ends early")
        self.position += 1
        return token

    def whole(self):
        tree = self.either()
        if self.peek() is not None:
            raise LibertyError(f"expression {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return tree
            tree = ("and", tree, self.differ())

    def differ(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        token = self.take()
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise LibertyError(f"expression {self.text!r}: unbalanced parenthesis")
        elif token in ("0", "1"):
            tree = ("const", int(token))
        elif token[0].isalpha() or token[0] == "_":
            tree = ("var", token)
        else:
            raise LibertyError(f"expression {self.text!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text: str):
    if not isinstance(text, str):
        raise LibertyError(f"expression {text!r} is not a string")
    return _Parser(text).whole()


def variables(tree) -> set[str]:
    kind = tree[0]
    if kind == "var":
        return {tree[1]}
    if kind == "const":
        return set()
    return set().union(*(variables(branch) for branch in tree[1:]))


def evaluate(tree, values: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def sdf_condition(tree) -> str:
    """The same condition in SDF syntax, a literal written as A == 1'b1."""
    kind = tree[0]
    if kind == "var":
        return f"{tree[1]} == 1'b1"
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        if tree[1][0] == "var":
            return f"{tree[1][1]} == 1'b0"
        return f"!({sdf_condition(tree[1])})"
    symbol = {"and": "&&", "or": "||", "xor": "^"}[kind]
    parts = []
    for branch in tree[1:]:
        text = sdf_condition(branch)
        if branch[0] in ("and", "or", "xor") and branch[0] != kind:
            text = f"({text})"
        parts.append(text)
    return f" {symbol} ".join(parts)


def check_complements(complements, inputs) -> dict[str, str]:
    """Complementary inputs as complement: partner, each partner a plain input."""
    if not isinstance(complements, dict):
        raise LibertyError(f"complements {complements!r} is not a mapping")
    for pin, partner in complements.items():
        if pin == partner:
            raise LibertyError(f"{pin} is named as its own complement")
        if pin not in inputs or partner not in inputs or partner in complements:
            raise LibertyError(f"complement {pin!r} of {partner!r}: both must be inputs of "
                               f"{', '.join(inputs)}, and the partner no complement itself")
    return dict(complements)


def legal(state: dict[str, int], complements: dict[str, str]) -> bool:
    return all(state[pin] != state[partner] for pin, partner in complements.items())


def linked(pin: str, inputs, complements: dict[str, str]) -> list[str]:
    """The inputs that switch with pin: itself, its partner and the partner's complements."""
    root = complements.get(pin, pin)
    return [name for name in inputs if complements.get(name, name) == root]


def sense(function: str, pin: str, inputs, when: str | None = None, complements=None) -> str:
    """Timing sense of the output given by function towards input pin, over the states that when allows.

    With complements, only states that hold each complement opposite its partner count, and
    pin switches together with the inputs linked to it.
    """
    inputs = list(inputs)
    complements = check_complements(complements or {}, inputs)
    tree = parse(function)
    if pin not in inputs:
        raise LibertyError(f"{pin} is not among the inputs {', '.join(inputs)}")
    unknown = variables(tree) - set(inputs)
    if unknown:
        raise LibertyError(f"function {function!r} uses {', '.join(sorted(unknown))}, which is not an input")
    switching = linked(pin, inputs, complements)
    condition = None
    if when is not None:
        condition = parse(when)
        names = variables(condition)
        for name in switching:
            if name in names:
                raise LibertyError(f"when {when!r} names the switching pin {name}")
        unknown = names - set(inputs)
        if unknown:
            raise LibertyError(f"when {when!r} uses {', '.join(sorted(unknown))}, which is not an input")

    root = complements.get(pin, pin)
    others = [name for name in inputs if name not in switching and name not in complements]
    rises = falls = False
    allowed = 0
    for bits in product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        state |= {name: 1 - state[partner] for name, partner in complements.items() if partner in state}
        if condition is not None and not evaluate(condition, state):
            continue
        allowed += 1
        levels = []
        for level in (0, 1):
            driven = level if pin == root else 1 - level
            levels.append(evaluate(tree, state | {name: driven if name == root else 1 - driven
                                                  for name in switching}))
        low, high = levels
        rises |= high > low
        falls |= low > high

    under = f" under {when!r}" if when is not None else ""
    if not allowed:
        raise LibertyError(f"when {when!r} allows no input state")
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    raise LibertyError(f"function {function!r} does not depend on {pin}{under}")


# RECORD CHECKS
def _keys(item, required, optional, where):
    if not isinstance(item, dict):
        raise LibertyError(f"{where}: expected an object, found {type(item).__name__}")
    missing = [key for key in required if key not in item]
    if missing:
        raise LibertyError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(item) - set(required) - set(optional))
    if unknown:
        raise LibertyError(f"{where}: unknown key {', '.join(unknown)}")


def _number(value, where, positive=False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not finite")
    if positive and value <= 0:
        raise LibertyError(f"{where}: {value!r} must be above zero")
    return float(value)


def _text(value, where) -> str:
    if not isinstance(value, str) or not value.strip():
        raise LibertyError(f"{where}: {value!r} is not a name")
    return value


def _axis(values, where) -> list[float]:
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: expected a non-empty list")
    axis = [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]
    if axis[0] < 0:
        raise LibertyError(f"{where}: {axis[0]} is negative")
    for index in range(1, len(axis)):
        if axis[index] <= axis[index - 1]:
            raise LibertyError(f"{where}: not strictly increasing at entry {index}")
    return axis


def _row(values, size, where, positive=False) -> list[float]:
    if not isinstance(values, list):
        raise LibertyError(f"{where}: expected a list")
    if len(values) != size:
        raise LibertyError(f"{where}: {len(values)} entries for an axis of {size}")
    return [_number(value, f"{where}[{index}]", positive) for index, value in enumerate(values)]


def _table(rows, first, second, where, positive=False) -> list[list[float]]:
    if not isinstance(rows, list):
        raise LibertyError(f"{where}: expected a list of rows")
    if len(rows) != len(first):
        raise LibertyError(f"{where}: {len(rows)} rows for an index_1 of {len(first)}")
    return [_row(row, len(second), f"{where}[{index}]", positive) for index, row in enumerate(rows)]


def _legal_only(condition, inputs, complements) -> bool:
    """Whether every input state that condition allows holds each complement opposite its partner."""
    for bits in product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, bits))
        if evaluate(condition, state) and not legal(state, complements):
            return False
    return True


def _condition(when, names, where):
    if when is None:
        return None
    tree = parse(_text(when, where))
    unknown = variables(tree) - set(names)
    if unknown:
        raise LibertyError(f"{where}: {when!r} uses {', '.join(sorted(unknown))}, which is no pin of the cell")
    return tree


def check(record, cell: str, corner: str, ports: list[str] | None = None) -> dict:
    """Raise LibertyError unless record is a whole characterisation of cell at corner."""
    where = f"{cell}/{corner}"
    _keys(record, RECORD_KEYS, ("complements",), where)
    if record["cell"] != cell:
        raise LibertyError(f"{where}: record is for cell {record['cell']!r}")
    if record["corner"] != corner:
        raise LibertyError(f"{where}: record is for corner {record['corner']!r}")
    _text(record["process"], f"{where} process")
    _number(record["voltage"], f"{where} voltage", positive=True)
    _number(record["temperature"], f"{where} temperature")
    _number(record["area"], f"{where} area", positive=True)

    # PINS
    if not isinstance(record["pins"], list):
        raise LibertyError(f"{where}: pins is not a list")
    inputs, outputs = [], []
    for index, pin in enumerate(record["pins"]):
        at = f"{where} pins[{index}]"
        if not isinstance(pin, dict):
            raise LibertyError(f"{at}: expected an object")
        direction = pin.get("direction")
        if direction == "input":
            _keys(pin, INPUT_KEYS, ("max_transition",), at)
            _number(pin["rise_capacitance"], f"{at} rise_capacitance", positive=True)
            _number(pin["fall_capacitance"], f"{at} fall_capacitance", positive=True)
            if not isinstance(pin["clock"], bool):
                raise LibertyError(f"{at}: clock must be true or false")
            if "max_transition" in pin:
                _number(pin["max_transition"], f"{at} max_transition", positive=True)
            inputs.append(_text(pin["name"], f"{at} name"))
        elif direction == "output":
            _keys(pin, OUTPUT_KEYS, ("max_capacitance",), at)
            parse(_text(pin["function"], f"{at} function"))
            if "max_capacitance" in pin:
                _number(pin["max_capacitance"], f"{at} max_capacitance", positive=True)
            outputs.append(_text(pin["name"], f"{at} name"))
        else:
            raise LibertyError(f"{at}: direction {direction!r} is neither input nor output")
    names = [pin["name"] for pin in record["pins"]]
    if len(set(names)) != len(names) or set(names) & set(SUPPLIES):
        raise LibertyError(f"{where}: pins {', '.join(names)} repeat a name or hold a supply")
    if ports is not None:
        signals = [port for port in ports if port not in SUPPLIES]
        if sorted(names) != sorted(signals):
            raise LibertyError(f"{where}: pins {' '.join(names) or 'none'} differ from the schematic's "
                               f"{' '.join(signals) or 'none'}")
    pins = {pin["name"]: pin for pin in record["pins"]}
    complements = check_complements(record["complements"], inputs) if "complements" in record else {}

    # FLIP-FLOP
    state: tuple[str, ...] = ()
    flop = record["ff"]
    if flop is not None:
        _keys(flop, ("clocked_on", "next_state"), (), f"{where} ff")
        for key in ("clocked_on", "next_state"):
            unknown = variables(parse(_text(flop[key], f"{where} ff {key}"))) - set(inputs)
            if unknown:
                raise LibertyError(f"{where}: ff {key} uses {', '.join(sorted(unknown))}, which is not an input")
        state = STATE
    clocks = variables(parse(flop["clocked_on"])) if flop else set()
    flagged = {pin["name"] for pin in record["pins"] if pin["direction"] == "input" and pin["clock"]}
    if flagged != clocks:
        raise LibertyError(f"{where}: clock pins {' '.join(sorted(flagged)) or 'none'} differ from the ff's "
                           f"{' '.join(sorted(clocks)) or 'none'}")
    for name in outputs:
        unknown = variables(parse(pins[name]["function"])) - set(inputs) - set(state)
        if unknown:
            raise LibertyError(f"{where}: function of {name} uses {', '.join(sorted(unknown))}, "
                               "which is not an input")

    # LEAKAGE
    if not isinstance(record["leakage"], list):
        raise LibertyError(f"{where}: leakage is not a list")
    seen = set()
    for index, item in enumerate(record["leakage"]):
        at = f"{where} leakage[{index}]"
        _keys(item, ("when", "value"), (), at)
        condition = _condition(_text(item["when"], f"{at} when"), names + list(state), at)
        if complements and not _legal_only(condition, inputs + list(state), complements):
            raise LibertyError(f"{at}: state {item['when']!r} sets a complement equal to its partner")
        if _number(item["value"], f"{at} value") < 0:
            raise LibertyError(f"{at}: leakage {item['value']} is below zero")
        if item["when"] in seen:
            raise LibertyError(f"{at}: state {item['when']!r} is given twice")
        seen.add(item["when"])
    if names and not record["leakage"]:
        raise LibertyError(f"{where}: no leakage state")

    # DELAY ARCS
    if not isinstance(record["arcs"], list):
        raise LibertyError(f"{where}: arcs is not a list")
    arcs = set()
    for index, arc in enumerate(record["arcs"]):
        at = f"{where} arcs[{index}]"
        _keys(arc, ARC_KEYS, POWER_TABLES, at)
        if arc["pin"] not in outputs:
            raise LibertyError(f"{at}: pin {arc['pin']!r} is no output of the cell")
        if arc["related_pin"] not in inputs:
            raise LibertyError(f"{at}: related_pin {arc['related_pin']!r} is no input of the cell")
        at = f"{where} arc {arc['related_pin']}->{arc['pin']}" + (f" when {arc['when']}" if arc["when"] else "")
        condition = _condition(arc["when"], inputs, at)
        if condition is not None and set(linked(arc["related_pin"], inputs, complements)) & variables(condition):
            raise LibertyError(f"{at}: when names the switching pin")
        first = _axis(arc["index_1"], f"{at} index_1")
        second = _axis(arc["index_2"], f"{at} index_2")
        for key in ARC_TABLES:
            _table(arc[key], first, second, f"{at} {key}", positive=key.endswith("transition"))
        given = [key for key in POWER_TABLES if key in arc]
        if len(given) == 1:
            raise LibertyError(f"{at}: {given[0]} without its other edge")
        for key in given:
            _table(arc[key], first, second, f"{at} {key}")

        if arc["timing_sense"] not in SENSES:
            raise LibertyError(f"{at}: timing_sense {arc['timing_sense']!r}")
        function = pins[arc["pin"]]["function"]
        if arc["timing_type"] == "combinational":
            if variables(parse(function)) & set(STATE):
                raise LibertyError(f"{at}: a combinational arc to a stored output")
            expected = sense(function, arc["related_pin"], inputs, arc["when"], complements)
            if arc["timing_sense"] != expected:
                raise LibertyError(f"{at}: timing_sense {arc['timing_sense']} but {function!r} "
                                   f"gives {expected}")
        elif arc["timing_type"] in EDGES:
            if arc["related_pin"] not in clocks:
                raise LibertyError(f"{at}: {arc['timing_type']} from a pin that clocks no ff")
        else:
            raise LibertyError(f"{at}: timing_type {arc['timing_type']!r}")
        key = (arc["pin"], arc["related_pin"], arc["when"], arc["timing_type"])
        if key in arcs:
            raise LibertyError(f"{at}: arc given twice")
        arcs.add(key)

    # Every output needs a default arc from each input it depends on
    for name in outputs:
        if not any(key[0] == name for key in arcs):
            raise LibertyError(f"{where}: no arc to {name}")
        tree = parse(pins[name]["function"])
        if variables(tree) & set(state):
            needed = [(clock, edge) for clock in sorted(clocks) for edge in EDGES]
            if not any((name, clock, None, edge) in arcs for clock, edge in needed):
                raise LibertyError(f"{where}: no clock arc to {name}")
            continue
        # A complement switches with its partner, so each pin of a pair needs its own arc
        for pin in inputs:
            needed = set(linked(pin, inputs, complements)) & variables(tree)
            if needed and (name, pin, None, "combinational") not in arcs:
                raise LibertyError(f"{where}: no default arc {pin}->{name}")

    # INPUT POWER
    if not isinstance(record["input_power"], list):
        raise LibertyError(f"{where}: input_power is not a list")
    for index, item in enumerate(record["input_power"]):
        at = f"{where} input_power[{index}]"
        _keys(item, INPUT_POWER_KEYS, (), at)
        if item["pin"] not in inputs:
            raise LibertyError(f"{at}: pin {item['pin']!r} is no input of the cell")
        _condition(item["when"], [name for name in names if name != item["pin"]], at)
        first = _axis(item["index_1"], f"{at} index_1")
        for key in POWER_TABLES:
            _row(item[key], len(first), f"{at} {key}")

    # CONSTRAINTS
    if not isinstance(record["constraints"], list):
        raise LibertyError(f"{where}: constraints is not a list")
    checks = set()
    for index, item in enumerate(record["constraints"]):
        at = f"{where} constraints[{index}]"
        kind = item.get("timing_type") if isinstance(item, dict) else None
        if kind in CHECKS:
            _keys(item, CHECK_KEYS, (), at)
        elif kind == PULSE:
            _keys(item, PULSE_KEYS, (), at)
        else:
            raise LibertyError(f"{at}: timing_type {kind!r}")
        for key in ("pin", "related_pin"):
            if item[key] not in inputs:
                raise LibertyError(f"{at}: {key} {item[key]!r} is no input of the cell")
        if item["related_pin"] not in clocks:
            raise LibertyError(f"{at}: related_pin {item['related_pin']} clocks no ff")
        first = _axis(item["index_1"], f"{at} index_1")
        if kind == PULSE:
            if item["pin"] != item["related_pin"]:
                raise LibertyError(f"{at}: a pulse width belongs on its own clock pin")
            for key in ("rise_constraint", "fall_constraint"):
                _row(item[key], len(first), f"{at} {key}", positive=True)
        else:
            second = _axis(item["index_2"], f"{at} index_2")
            for key in ("rise_constraint", "fall_constraint"):
                _table(item[key], first, second, f"{at} {key}")
        key = (item["pin"], item["related_pin"], kind)
        if key in checks:
            raise LibertyError(f"{at}: {kind} of {item['pin']} given twice")
        checks.add(key)

    if flop is not None:
        clock = flop["clocked_on"]
        for pin in sorted(variables(parse(flop["next_state"]))):
            for kind in CHECKS:
                if (pin, clock, kind) not in checks:
                    raise LibertyError(f"{where}: no {kind} of {pin} against {clock}")
        if (clock, clock, PULSE) not in checks:
            raise LibertyError(f"{where}: no {PULSE} of {clock}")
    return record


def read(path: Path, cell: str, corner: str, ports: list[str] | None = None) -> dict:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{cell}/{corner}: no record {path}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: not JSON ({error})") from None
    return check(record, cell, corner, ports)


def _corner(records: list[dict], corner: str) -> tuple[str, float, float]:
    match = CORNER_NAME.fullmatch(corner)
    if not match:
        raise LibertyError(f"corner {corner!r} is not named as process_TEMPC_VvMM")
    process, minus, degrees, volts, hundredths = match.groups()
    temperature = -float(degrees) if minus else float(degrees)
    voltage = float(f"{volts}.{hundredths}")
    for record in records:
        given = (record["process"], float(record["voltage"]), float(record["temperature"]))
        if given != (process, voltage, temperature):
            raise LibertyError(f"{record['cell']}/{corner}: process, voltage and temperature {given} "
                               f"disagree with the corner's name")
    return process, voltage, temperature


# NUMBERS AND TEMPLATES
def number(value: float) -> str:
    text = f"{value:.{DIGITS}f}"
    if text.startswith("-") and not text.strip("-0."):
        text = text[1:]
    return text


def _row_text(values) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


class _Templates:
    """One template a kind and size; each table carries its own axes."""

    KINDS = {
        "delay": ("lu_table_template", "del_{}_{}", ("input_net_transition", "total_output_net_capacitance")),
        "check": ("lu_table_template", "vio_{}_{}", ("related_pin_transition", "constrained_pin_transition")),
        "pulse": ("lu_table_template", "pulse_{}", ("related_pin_transition",)),
        "output_power": ("power_lut_template", "power_outputs_{}_{}",
                         ("input_transition_time", "total_output_net_capacitance")),
        "input_power": ("power_lut_template", "power_inputs_{}", ("input_transition_time",)),
    }

    def __init__(self):
        self.used: dict[str, tuple[str, tuple[str, ...], tuple[int, ...]]] = {}

    def name(self, kind: str, *sizes: int) -> str:
        group, pattern, names = self.KINDS[kind]
        name = pattern.format(*sizes)
        self.used[name] = (group, names, sizes)
        return name

    def lines(self) -> list[str]:
        found = []
        for name in sorted(self.used):
            group, names, sizes = self.used[name]
            found.append(f'    {group} ("{name}") {{')
            for index, variable in enumerate(names, 1):
                found.append(f"        variable_{index} : \"{variable}\";")
            for index, size in enumerate(sizes, 1):
                found.append(f'        index_{index} ("{", ".join(str(step) for step in range(1, size + 1))}");')
            found.append("    }")
        return found


def _lookup(lines, indent, name, template, first, second=None, values=None):
    pad = " " * indent
    lines.append(f'{pad}{name} ("{template}") {{')
    lines.append(f"{pad}    index_1 ({_row_text(first)});")
    if second is not None:
        lines.append(f"{pad}    index_2 ({_row_text(second)});")
        rows = [_row_text(row) for row in values]
    else:
        rows = [_row_text(values)]
    joint = ", \\\n" + pad + " " * 12
    lines.append(f"{pad}    values ({joint.join(rows)});")
    lines.append(f"{pad}}}")


# CELLS
def _order(item) -> tuple:
    return (item.get("related_pin", ""), item.get("when") is not None, item.get("when") or "",
            item.get("timing_type", ""))


def _pg_pins(ports: list[str], lines: list[str]) -> None:
    kinds = {"VGND": ("primary_ground", "VNB"), "VPWR": ("primary_power", "VPB"),
             "VNB": ("pwell", None), "VPB": ("nwell", None)}
    for port in sorted(port for port in ports if port in SUPPLIES):
        kind, bias = kinds[port]
        lines.append(f'        pg_pin ("{port}") {{')
        lines.append(f'            pg_type : "{kind}";')
        if bias is None:
            lines.append('            physical_connection : "device_layer";')
        elif bias in ports:
            lines.append(f'            related_bias_pin : "{bias}";')
        lines.append(f'            voltage_name : "{port}";')
        lines.append("        }")


def _cell(record: dict, ports: list[str], templates: _Templates) -> list[str]:
    name = record["cell"]
    lines = [f'    cell ("{name}") {{', f"        area : {number(record['area'])};"]
    if record["pins"]:
        lines.append('        driver_waveform_fall : "ramp";')
        lines.append('        driver_waveform_rise : "ramp";')
    states = sorted(record["leakage"], key=lambda item: item["when"])
    if states:
        mean = math.fsum(item["value"] for item in states) / len(states)
        lines.append(f"        cell_leakage_power : {number(mean)};")
    for item in states:
        lines.append("        leakage_power () {")
        lines.append(f'            when : "{item["when"]}";')
        lines.append(f"            value : {number(item['value'])};")
        lines.append("        }")
    if record["ff"] is not None:
        lines.append('        ff ("IQ", "IQ_N") {')
        lines.append(f'            clocked_on : "{record["ff"]["clocked_on"]}";')
        lines.append(f'            next_state : "{record["ff"]["next_state"]}";')
        lines.append("        }")
    _pg_pins(ports, lines)

    for pin in sorted(record["pins"], key=lambda pin: ports.index(pin["name"])):
        pin_name = pin["name"]
        lines.append(f'        pin ("{pin_name}") {{')
        lines.append(f'            direction : "{pin["direction"]}";')
        lines.append('            related_ground_pin : "VGND";')
        lines.append('            related_power_pin : "VPWR";')
        if pin["direction"] == "input":
            _input_pin(record, pin, templates, lines)
        else:
            _output_pin(record, pin, templates, lines)
        lines.append("        }")
    lines.append("    }")
    return lines


def _input_pin(record, pin, templates, lines) -> None:
    name = pin["name"]
    rise, fall = pin["rise_capacitance"], pin["fall_capacitance"]
    lines.append(f'            clock : "{"true" if pin["clock"] else "false"}";')
    lines.append(f"            capacitance : {number(max(rise, fall))};")
    lines.append(f"            rise_capacitance : {number(rise)};")
    lines.append(f"            fall_capacitance : {number(fall)};")
    if "max_transition" in pin:
        lines.append(f"            max_transition : {number(pin['max_transition'])};")

    for item in sorted((item for item in record["input_power"] if item["pin"] == name), key=_order):
        lines.append("            internal_power () {")
        if item["when"] is not None:
            lines.append(f'                when : "{item["when"]}";')
        template = templates.name("input_power", len(item["index_1"]))
        for key in POWER_TABLES:
            _lookup(lines, 16, key, template, item["index_1"], values=item[key])
        lines.append("            }")

    for item in sorted((item for item in record["constraints"] if item["pin"] == name), key=_order):
        lines.append("            timing () {")
        lines.append(f'                related_pin : "{item["related_pin"]}";')
        lines.append(f'                timing_type : "{item["timing_type"]}";')
        for key in ("rise_constraint", "fall_constraint"):
            if item["timing_type"] == PULSE:
                template = templates.name("pulse", len(item["index_1"]))
                _lookup(lines, 16, key, template, item["index_1"], values=item[key])
            else:
                template = templates.name("check", len(item["index_1"]), len(item["index_2"]))
                _lookup(lines, 16, key, template, item["index_1"], item["index_2"], item[key])
        lines.append("            }")


def _output_pin(record, pin, templates, lines) -> None:
    name = pin["name"]
    arcs = sorted((arc for arc in record["arcs"] if arc["pin"] == name), key=_order)
    limit = min(arc["index_2"][-1] for arc in arcs)
    given = pin.get("max_capacitance", limit)
    if given > limit * (1 + 1e-9):
        raise LibertyError(f"{record['cell']}/{record['corner']}: max_capacitance {given} of {name} "
                           f"lies past its tables' last load {limit}")
    lines.append(f'            function : "{pin["function"]}";')
    lines.append(f"            max_capacitance : {number(given)};")
    lines.append('            power_down_function : "(!VPWR + VGND)";')

    for arc in arcs:
        if "rise_power" not in arc:
            continue
        template = templates.name("output_power", len(arc["index_1"]), len(arc["index_2"]))
        lines.append("            internal_power () {")
        lines.append(f'                related_pin : "{arc["related_pin"]}";')
        if arc["when"] is not None:
            lines.append(f'                when : "{arc["when"]}";')
        for key in POWER_TABLES:
            _lookup(lines, 16, key, template, arc["index_1"], arc["index_2"], arc[key])
        lines.append("            }")

    for arc in arcs:
        template = templates.name("delay", len(arc["index_1"]), len(arc["index_2"]))
        lines.append("            timing () {")
        lines.append(f'                related_pin : "{arc["related_pin"]}";')
        if arc["when"] is not None:
            lines.append(f'                when : "{arc["when"]}";')
            lines.append(f'                sdf_cond : "{sdf_condition(parse(arc["when"]))}";')
        lines.append(f'                timing_sense : "{arc["timing_sense"]}";')
        lines.append(f'                timing_type : "{arc["timing_type"]}";')
        for key in ARC_TABLES:
            _lookup(lines, 16, key, template, arc["index_1"], arc["index_2"], arc[key])
        lines.append("            }")


# LIBRARY
def _slews(records: list[dict]) -> list[float]:
    found = set()
    for record in records:
        for item in record["arcs"] + record["input_power"] + record["constraints"]:
            found.update(item["index_1"])
            if item.get("timing_type") in CHECKS:
                found.update(item["index_2"])
    return sorted(found)


def text(records: list[dict], ports: dict[str, list[str]], corner: str, command: str = GENERATOR) -> str:
    """The whole library hewfet__CORNER from the records of its cells."""
    if not records:
        raise LibertyError("no cells to write")
    for record in records:
        name = record.get("cell") if isinstance(record, dict) else None
        if not isinstance(name, str) or name not in ports:
            raise LibertyError(f"cell {name!r} has no port list")
        check(record, name, corner, ports[name])
    records = sorted(records, key=lambda record: record["cell"])
    names = [record["cell"] for record in records]
    if len(set(names)) != len(names):
        raise LibertyError(f"a cell is given twice in {', '.join(names)}")
    _, voltage, temperature = _corner(records, corner)

    templates = _Templates()
    cells = []
    for record in records:
        cells.append("")
        cells += _cell(record, ports[record["cell"]], templates)

    lines = [f"/* Generated by {command}; do not edit */",
             f'library ("hewfet__{corner}") {{',
             '    technology ("cmos");',
             '    delay_model : "table_lookup";',
             '    time_unit : "1ns";',
             '    voltage_unit : "1V";',
             '    current_unit : "1mA";',
             '    pulling_resistance_unit : "1kohm";',
             '    leakage_power_unit : "1nW";',
             '    capacitive_load_unit (1, "pf");',
             "    default_cell_leakage_power : 0;",
             "    default_fanout_load : 1;",
             "    default_inout_pin_cap : 0;",
             "    default_input_pin_cap : 0;",
             "    default_output_pin_cap : 0;",
             "    nom_process : 1;",
             f"    nom_temperature : {number(temperature)};",
             f"    nom_voltage : {number(voltage)};",
             f'    default_operating_conditions : "{corner}";',
             f'    operating_conditions ("{corner}") {{',
             "        process : 1;",
             f"        temperature : {number(temperature)};",
             f"        voltage : {number(voltage)};",
             '        tree_type : "balanced_tree";',
             "    }",
             "    input_threshold_pct_fall : 50;",
             "    input_threshold_pct_rise : 50;",
             "    output_threshold_pct_fall : 50;",
             "    output_threshold_pct_rise : 50;",
             "    slew_lower_threshold_pct_fall : 20;",
             "    slew_lower_threshold_pct_rise : 20;",
             "    slew_upper_threshold_pct_fall : 80;",
             "    slew_upper_threshold_pct_rise : 80;",
             "    slew_derate_from_library : 1;"]
    for port in SUPPLIES:
        level = 0.0 if port in ("VGND", "VNB") else voltage
        lines.append(f'    voltage_map ("{port}", {number(level)});')
    lines += templates.lines()

    # The ramp runs 0% to 100% in slew / 0.6, as the 20% to 80% slew is measured on it
    slews = _slews(records)
    if slews:
        lines += ['    lu_table_template ("driver_waveform_template") {',
                  '        variable_1 : "input_net_transition";',
                  '        variable_2 : "normalized_voltage";',
                  '        index_1 ("1, 2");',
                  '        index_2 ("1, 2");',
                  "    }",
                  '    normalized_driver_waveform ("driver_waveform_template") {',
                  '        driver_waveform_name : "ramp";']
        levels = (0.0, 0.5, 1.0)
        lines.append(f"        index_1 ({_row_text(slews)});")
        lines.append(f"        index_2 ({_row_text(levels)});")
        rows = [_row_text([level * slew / 0.6 for level in levels]) for slew in slews]
        lines.append("        values (" + (", \\\n" + " " * 16).join(rows) + ");")
        lines.append("    }")
    lines += cells
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(records: list[dict], path: Path | str, ports: dict[str, list[str]], corner: str | None = None,
          command: str = GENERATOR) -> str:
    """Write the library for records to path at once, so a failure leaves no partial file."""
    if corner is None:
        corners = {record.get("corner") for record in records}
        if len(corners) != 1:
            raise LibertyError(f"records span corners {sorted(map(str, corners))}")
        corner = corners.pop()
    body = text(records, ports, corner, command)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".partial")
    scratch.write_text(body)
    os.replace(scratch, path)
    return body


def _shown(path: str) -> str:
    resolved = Path(path).resolve()
    try:
        return str(resolved.relative_to(Path.cwd().resolve()))
    except ValueError:
        return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--corner", required=True, help="corner name, for example tt_025C_1v80")
    parser.add_argument("--records", default="build/char", help="folder of CELL/CORNER/record.json")
    parser.add_argument("--cells", default="cells", help="folder of the CELL.cdl schematics")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("names", nargs="*", metavar="CELL", help="cells (default: the library)")
    args = parser.parse_args(argv)

    # hewfet.build loads the layout packages, which callers of sense() should not pay for
    from .build import ports as read_ports
    from .cells import NAMES

    command = " ".join([GENERATOR, "--corner", args.corner, "--records", _shown(args.records),
                        "--cells", _shown(args.cells), "--out", _shown(args.out), *args.names])
    args.names = args.names or list(NAMES)
    try:
        ports, records = {}, []
        for name in args.names:
            schematic = Path(args.cells) / f"{name}.cdl"
            if not schematic.is_file():
                raise LibertyError(f"{name}: no schematic {schematic}")
            try:
                ports[name] = read_ports(schematic, name)
            except ValueError as error:
                raise LibertyError(str(error)) from None
            record = Path(args.records) / name / args.corner / "record.json"
            records.append(read(record, name, args.corner, ports[name]))
        write(records, args.out, ports, args.corner, command)
    except LibertyError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {len(records)} cells at {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
