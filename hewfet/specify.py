import argparse
import re
import subprocess
import sys
from pathlib import Path

GENERATOR = "python3 -m hewfet.specify"
SLEW = 0.05     # ns
LOAD = 0.005    # pF
TOOL_SECONDS = 60
ENDMODULE = re.compile(r"^\s*endmodule\b", re.MULTILINE)
REAL_DELAY = re.compile(r"^.*Warning: Replacing floating point parameter \S+\.T_\w+ = \S+ with string\.$",
                        re.MULTILINE)
PORT = re.compile(r"\b(?:input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)")


class SpecifyError(ValueError):
    pass


def nearest(axis: list[float], target: float) -> int:
    """Index of the axis entry nearest target; of two at the same distance, the lower."""
    if not axis:
        raise SpecifyError("empty axis")
    return min(range(len(axis)), key=lambda index: (abs(axis[index] - target), index))


def number(value: float) -> str:
    """All the digits the Liberty gave, so the delay is exactly a table entry."""
    text = f"{value:.10f}".rstrip("0")
    text = text + "0" if text.endswith(".") else text
    return "0.0" if text == "-0.0" else text


# LIBERTY READING
def plain(value) -> str:
    return str(getattr(value, "value", value))


def _numbers(text, where: str) -> list[float]:
    try:
        return [float(part) for part in plain(text).replace("\\\n", "").split(",")]
    except ValueError:
        raise SpecifyError(f"{where}: cannot read numbers in {plain(text)!r}") from None


def liberty_table(timing, name: str, where: str, two_axes: bool):
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise SpecifyError(f"{where}: {len(groups)} {name} tables")
    table = groups[0]
    first = _numbers(table["index_1"][0], f"{where} {name} index_1") if table["index_1"] else None
    second = _numbers(table["index_2"][0], f"{where} {name} index_2") if table["index_2"] else None
    rows = [_numbers(row, f"{where} {name} values") for row in (table["values"] or [])]
    if first is None or (two_axes and second is None):
        raise SpecifyError(f"{where}: {name} carries no axes of its own")
    if two_axes:
        if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
            raise SpecifyError(f"{where}: {name} values do not fit its axes")
    elif len(rows) != 1 or len(rows[0]) != len(first):
        raise SpecifyError(f"{where}: {name} values do not fit its axis")
    return first, second, rows


def _entry(timing, name: str, where: str, targets: tuple[float, ...]):
    """Value of a table at the entry nearest targets, with the axis values chosen."""
    first, second, rows = liberty_table(timing, name, where, len(targets) == 2)
    row = nearest(first, targets[0])
    if len(targets) == 1:
        return rows[0][row], (first[row],)
    column = nearest(second, targets[1])
    return rows[row][column], (first[row], second[column])


def _same(point, other, where: str) -> None:
    # The block states one point a line, so both values of a line must come from it
    if point != other:
        raise SpecifyError(f"{where}: the tables of one line have their nearest entries at {point} and {other}")


def cell_group(library, name: str):
    found = [cell for cell in library.get_groups("cell") if cell.args and plain(cell.args[0]) == name]
    if len(found) != 1:
        raise SpecifyError(f"{name}: {len(found)} cell groups in the Liberty")
    return found[0]


# SPECIFY LINES
def _lines(cell, name: str) -> list[tuple[str, str, tuple[float, ...]]]:
    """(line, kind, point) for every arc and check of a Liberty cell."""
    pins = {plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
    flops = cell.get_groups("ff")
    data = plain(flops[0]["next_state"]) if len(flops) == 1 and flops[0]["next_state"] else None
    found = []

    for output, pin in pins.items():
        defaults: dict[tuple[str, str], object] = {}
        for timing in pin.get_groups("timing"):
            kind = plain(timing["timing_type"] or "combinational")
            if kind not in ("combinational", "rising_edge", "falling_edge") or timing["when"] is not None:
                continue
            related = plain(timing["related_pin"])
            if (related, kind) in defaults:
                raise SpecifyError(f"{name}: two default {kind} arcs {related}->{output}")
            defaults[(related, kind)] = timing
        for (related, kind), timing in sorted(defaults.items()):
            where = f"{name} {related}->{output}"
            rise, point = _entry(timing, "cell_rise", where, (SLEW, LOAD))
            fall, other = _entry(timing, "cell_fall", where, (SLEW, LOAD))
            _same(point, other, where)
            if kind == "combinational":
                path = f"({related} => {output})"
            else:
                edge = "posedge" if kind == "rising_edge" else "negedge"
                function = plain(pin["function"] or "")
                polarity = {"IQ": "+:", "IQ_N": "-:"}.get(function)
                if data in pins and polarity:
                    path = f"({edge} {related} => ({output} {polarity} {data}))"
                else:
                    path = f"({edge} {related} => {output})"
            found.append((f"{path} = ({number(rise)}, {number(fall)});", "delay", point))

    for constrained, pin in pins.items():
        checks: dict[tuple[str, str], object] = {}
        for timing in pin.get_groups("timing"):
            kind = plain(timing["timing_type"] or "")
            if kind in ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "min_pulse_width"):
                key = (plain(timing["related_pin"]), kind)
                if key in checks:
                    raise SpecifyError(f"{name}: two {kind} groups on {constrained}")
                checks[key] = timing
        for (related, kind), timing in sorted(checks.items()):
            where = f"{name} {kind} {constrained}"
            if kind == "min_pulse_width":
                high, point = _entry(timing, "rise_constraint", where, (SLEW,))
                low, other = _entry(timing, "fall_constraint", where, (SLEW,))
                _same(point, other, where)
                found.append((f"$width(posedge {constrained}, {number(high)});", "pulse", point))
                found.append((f"$width(negedge {constrained}, {number(low)});", "pulse", point))
            elif kind.startswith("setup"):
                edge = kind.split("_")[1]
                hold = checks.get((related, f"hold_{edge}"))
                if hold is None:
                    raise SpecifyError(f"{name}: {kind} of {constrained} has no hold_{edge}")
                reference = "posedge" if edge == "rising" else "negedge"
                for table, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    setup, point = _entry(timing, table, where, (SLEW, SLEW))
                    held, other = _entry(hold, table, f"{name} hold_{edge} {constrained}", (SLEW, SLEW))
                    _same(point, other, where)
                    found.append((f"$setuphold({reference} {related}, {data_edge} {constrained}, "
                                  f"{number(setup)}, {number(held)});", "check", point))
            elif (related, kind.replace("hold", "setup")) not in checks:
                raise SpecifyError(f"{name}: {kind} of {constrained} has no setup")
    return found


def _point(kind: str, point: tuple[float, ...]) -> str:
    if kind == "delay":
        return f"{point[0]:g} ns input slew and {point[1]:g} pF load"
    if kind == "check":
        return f"{point[0]:g} ns clock slew and {point[1]:g} ns data slew"
    return f"{point[0]:g} ns clock slew"


def block(cell, name: str) -> list[str]:
    """The specify block of one cell, empty when the cell has no arc."""
    found = _lines(cell, name)
    if not found:
        return []
    words = {"delay": "Delays", "check": "Setup and hold", "pulse": "Pulse widths"}
    targets = {"delay": f"{SLEW:g} ns and {LOAD:g} pF", "check": f"{SLEW:g} ns on both axes",
               "pulse": f"{SLEW:g} ns"}
    lines = ["    specify"]
    for kind in ("delay", "check", "pulse"):
        chosen = [(line, point) for line, each, point in found if each == kind]
        if not chosen:
            continue
        points = {point for _, point in chosen}
        if len(points) == 1:
            lines.append(f"        // {words[kind]} at {_point(kind, points.pop())}, "
                         f"the entries nearest {targets[kind]}")
            body = [f"        {line}" for line, _ in chosen]
        else:
            lines.append(f"        // {words[kind]} at the entries nearest {targets[kind]}")
            body = [f"        {line}  // {_point(kind, point)}" for line, point in chosen]
        if kind == "pulse":
            # read_verilog -specify stops at $width, so Yosys is kept from seeing it
            body = ["`ifndef YOSYS", *body, "`endif"]
        lines += body
    lines.append("    endspecify")
    return lines


def model(source: str, lines: list[str], header: str, name: str, pins: list[str] = ()) -> str:
    """The hand-written model with the specify block placed before endmodule."""
    ends = list(ENDMODULE.finditer(source))
    if len(ends) != 1:
        raise SpecifyError(f"{name}: {len(ends)} endmodule lines in the source")
    if re.search(r"^\s*specify\b", source, re.MULTILINE):
        raise SpecifyError(f"{name}: the source already has a specify block")
    missing = [pin for pin in pins if pin not in PORT.findall(source)]
    if missing:
        raise SpecifyError(f"{name}: Liberty pin {', '.join(missing)} is no port of the Verilog model")
    start = ends[0].start()
    block_text = "".join(f"{line}\n" for line in lines)
    return f"{header}\n{source[:start]}{block_text}{source[start:]}"


def check(path: Path) -> None:
    """Yosys and Icarus Verilog must both read the model, with and without the power pins."""
    for define in ([], ["USE_POWER_PINS"]):
        flags = [f"-D{name}" for name in define]
        commands = [["yosys", "-q", "-p", f"read_verilog {' '.join(flags)} -specify {path}"],
                    ["iverilog", *flags, "-o", "/dev/null", str(path)]]
        for command in commands:
            try:
                result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_SECONDS)
            except FileNotFoundError:
                raise SpecifyError(f"{command[0]} is not on PATH") from None
            except subprocess.TimeoutExpired:
                raise SpecifyError(f"{command[0]} did not finish reading {path} in {TOOL_SECONDS} s") from None
            said = (result.stdout + result.stderr).strip()
            # Yosys keeps a fractional delay as a real parameter and warns on each, which is expected here
            left = REAL_DELAY.sub("", said)
            if result.returncode != 0 or re.search(r"error|warning", left, re.IGNORECASE):
                raise SpecifyError(f"{' '.join(command)}: exit {result.returncode}\n{said}")


def generate(liberty: Path, cells: Path, out: Path, names: list[str], command: str = GENERATOR,
             verify: bool = False) -> list[Path]:
    from liberty.parser import parse_liberty

    liberty, cells, out = Path(liberty), Path(cells), Path(out)
    if not liberty.is_file():
        raise SpecifyError(f"no Liberty {liberty}")
    try:
        library = parse_liberty(liberty.read_text())
    except Exception as error:  # the parser raises many kinds
        raise SpecifyError(f"{liberty}: liberty-parser cannot read it ({error})") from None

    # Every model is made before any is written, so a failure leaves no partial set
    models = {}
    for name in names:
        source = cells / f"{name}.v"
        if not source.is_file():
            raise SpecifyError(f"{name}: no Verilog source {source}")
        header = f"// Generated by {command} from {_shown(source)} and {_shown(liberty)}; do not edit."
        cell = cell_group(library, name)
        pins = [plain(pin.args[0]) for pin in cell.get_groups("pin")]
        models[name] = model(source.read_text(), block(cell, name), header, name, pins)

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in models.items():
        path = out / f"{name}.v"
        path.write_text(text)
        if verify:
            check(path)
        written.append(path)
    return written


def _shown(path) -> str:
    resolved = Path(path).resolve()
    try:
        return str(resolved.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--lib", required=True, help="typical-corner Liberty to take delays from")
    parser.add_argument("--cells", default="cells", help="folder of the hand-written CELL.v")
    parser.add_argument("--out", required=True, help="folder to write CELL.v into")
    parser.add_argument("--check", action="store_true", help="read each model with yosys and iverilog")
    parser.add_argument("names", nargs="*", metavar="CELL", help="cells (default: the library)")
    args = parser.parse_args(argv)

    command = " ".join([GENERATOR, "--lib", _shown(args.lib), "--cells", _shown(args.cells),
                        "--out", _shown(args.out), *(["--check"] if args.check else []), *args.names])
    if not args.names:
        from .cells import NAMES
        args.names = list(NAMES)
    try:
        written = generate(Path(args.lib), Path(args.cells), Path(args.out), args.names, command, args.check)
    except SpecifyError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {len(written)} models")
    return 0


if __name__ == "__main__":
    sys.exit(main())
