import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, specify
from .ngspice import CORNERS, NgspiceError, SUPPLY_NETS, check_log

HeldArcError = NgspiceError

# STIMULUS
# Table slews are 20-80% times of a straight ramp, as in the library. Each copy starts from
# the operating point of its held state, so nothing of an earlier edge is left in the cell.
SLEW_SPAN = 0.6
EDGE = 0.2e-9               # s
SETTLE = 2.5e-9             # s after the longest ramp
MAX_STEP = 2e-12            # s
TIMEOUT = 600               # s, against a hung ngspice only
START_BAND = 0.1            # of the supply: the output must sit at its old rail when the edge starts

# LIMIT
# The library must re-simulate within 5% or 2 ps. Every point here is slower than 40 ps, where
# 5% is the larger, so the bench reports the relative error and refuses a faster figure.
LEAST = 40e-12              # s

PICO = 1e12


@dataclass(frozen=True)
class Case:
    """One edge of the driven pin with every other input held."""
    pin: str
    rising: bool
    held: tuple             # (pin, level) pairs


@dataclass(frozen=True)
class Check:
    """One timing group of the Liberty: its related pin, output edge and when (None for the default group)."""
    related: str
    output: str
    output_rises: bool
    when: str | None
    cases: tuple            # the cases the group covers; the default group holds the slowest
    points: tuple           # (slew in ns, load in pF) on the library's grid


# CHECKS
# The mux's select has sat in its state for a long time in a datapath, and p0, between MPA0 and
# MPS, leaks down while S is held high. CGEN's two states of C falling have nearly equal delays
# and slews 10% apart, so a small error of delay picks the other slew.
SELECT_FALLS = Case("S", False, (("A0", 0), ("A1", 1)))
SELECT_RISES = Case("S", True, (("A0", 1), ("A1", 0)))
SELECT_POINTS = ((0.01, 0.0005), (0.01, 0.00620138), (0.122474, 0.0005), (1.5, 0.0005))
CARRY_POINTS = ((0.01, 0.00620138), (0.122474, 0.00620138))

CHECKS = {
    "hewfet_mux2i_1": (
        Check("S", "Y", True, "!A0&A1", (SELECT_FALLS,), SELECT_POINTS),
        Check("S", "Y", True, None, (SELECT_FALLS, SELECT_RISES), SELECT_POINTS),
        Check("S_N", "Y", True, "!A0&A1", (SELECT_FALLS,), SELECT_POINTS),
        Check("S_N", "Y", True, None, (SELECT_FALLS, SELECT_RISES), SELECT_POINTS),
    ),
    "hewfet_cgen_1": (
        Check("C", "X", False, None, (Case("C", False, (("A", 1), ("B", 0))),
                                      Case("C", False, (("A", 0), ("B", 1)))), CARRY_POINTS),
    ),
}
COMPLEMENTS = {"hewfet_mux2i_1": {"S_N": "S"}}      # input: the pin it always opposes
OUTPUTS = {"hewfet_mux2i_1": ("Y",), "hewfet_cgen_1": ("X",)}


@dataclass(frozen=True)
class Copy:
    index: int
    case: Case
    slew: float             # ns
    load: float             # pF

    @property
    def name(self):
        return f"c{self.index}"


def copies_of(checks):
    """One copy for each case and point that some check reads."""
    found = []
    for check in checks:
        for case in check.cases:
            for slew, load in check.points:
                if not any((copy.case, copy.slew, copy.load) == (case, slew, load) for copy in found):
                    found.append(Copy(len(found), case, slew, load))
    return found


def find_copy(copies, case, slew, load):
    return next(copy for copy in copies if (copy.case, copy.slew, copy.load) == (case, slew, load))


def ramp(slew):
    return slew / SLEW_SPAN * 1e-9


def end_time(copies):
    return EDGE + max(ramp(copy.slew) for copy in copies) + SETTLE


def levels(case, complements, inputs):
    """Start and end level (0 or 1) of every input of a case; a complement opposes its partner."""
    start = dict(case.held) | {case.pin: 0 if case.rising else 1}
    end = dict(start) | {case.pin: 1 - start[case.pin]}
    for complement, partner in complements.items():
        start[complement], end[complement] = 1 - start[partner], 1 - end[partner]
    missing = [pin for pin in inputs if pin not in start]
    if missing:
        raise HeldArcError(f"the case {case.pin} with {dict(case.held)} holds no level for {', '.join(missing)}")
    return start, end


def spice_time(seconds):
    return f"{seconds * PICO:.6g}p"


def deck(cell, ports, netlist, header, supply, copies, complements):
    pins = [port.upper() for port in ports]
    inputs = [pin for pin in pins if pin not in SUPPLY_NETS and pin not in OUTPUTS[cell]]
    lines = [f"* {cell}: arcs from held input states", *header, f'.include "{netlist}"', "",
             f"VPWR vpwr 0 {supply:g}", "VGND vgnd 0 0"]
    for copy in copies:
        start, end = levels(copy.case, complements, inputs)
        nets = {pin: f"{pin.lower()}_{copy.name}" for pin in [*inputs, *OUTPUTS[cell]]} | SUPPLY_NETS
        lines += ["", f"* COPY {copy.name.upper()}: {copy.case.pin} {'rising' if copy.case.rising else 'falling'}, "
                      f"{copy.slew:g} ns, {copy.load * 1e3:g} fF"]
        for pin in inputs:
            low, high = start[pin] * supply, end[pin] * supply
            lines.append(f"V{pin}_{copy.name} {nets[pin]} 0 PWL(0 {low:g} {spice_time(EDGE)} {low:g} "
                         f"{spice_time(EDGE + ramp(copy.slew))} {high:g})")
        lines += [f"X{copy.name} {' '.join(nets[pin] for pin in pins)} {cell}",
                  *(f"CL{output}_{copy.name} {output.lower()}_{copy.name} 0 {copy.load * 1e3:g}f"
                    for output in OUTPUTS[cell])]

    lines += ["", ".control", "set num_threads=1", f"tran 1p {spice_time(end_time(copies))} 0 {spice_time(MAX_STEP)}"]
    for copy in copies:
        lines += measurements(cell, copy, complements, supply)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def driven_pins(case, complements):
    return [case.pin, *(complement for complement, partner in complements.items() if partner == case.pin)]


def measurements(cell, copy, complements, supply):
    lines = []
    for pin in driven_pins(copy.case, complements):
        rising = copy.case.rising if pin == copy.case.pin else not copy.case.rising
        lines.append(f"meas tran in_{pin.lower()}_{copy.name} when v({pin.lower()}_{copy.name})={supply / 2:g} "
                     f"{'rise' if rising else 'fall'}=1")
    for output in OUTPUTS[cell]:
        net = f"v({output.lower()}_{copy.name})"
        lines.append(f"meas tran start_{output.lower()}_{copy.name} find {net} at={spice_time(EDGE)}")
        for share in (20, 50, 80):
            lines.append(f"meas tran t{share}_{output.lower()}_{copy.name} when {net}={supply * share / 100:g} "
                         f"cross=1 td={spice_time(EDGE)}")
    return lines


def measure_names(cell, copies, complements):
    names = []
    for copy in copies:
        names += [f"in_{pin.lower()}_{copy.name}" for pin in driven_pins(copy.case, complements)]
        for output in OUTPUTS[cell]:
            names += [f"start_{output.lower()}_{copy.name}",
                      *(f"t{share}_{output.lower()}_{copy.name}" for share in (20, 50, 80))]
    return names


# FIGURES

def figures(values, copy, related, output, rises, supply):
    """Delay and 20-80% transition of an output edge in seconds, from the related pin's 50% point."""
    try:
        start = values[f"start_{output.lower()}_{copy.name}"]
        low, middle, high = (values[f"t{share}_{output.lower()}_{copy.name}"] for share in (20, 50, 80))
        driven = values[f"in_{related.lower()}_{copy.name}"]
    except KeyError as error:
        raise HeldArcError(f"copy {copy.name} has no measure {error}") from None
    old = 0 if rises else supply
    if abs(start - old) > START_BAND * supply:
        raise HeldArcError(f"{output} of copy {copy.name} is at {start:.3f} V when the edge starts, "
                           f"not at its {'low' if rises else 'high'} rail")
    transition = high - low if rises else low - high
    if not transition > 0:
        raise HeldArcError(f"{output} of copy {copy.name} does not move {'up' if rises else 'down'} "
                           f"through 20% to 80% in order")
    return middle - driven, transition


def slowest(found):
    """The (delay, transition) of greatest delay; the first of equals."""
    best = None
    for item in found:
        if best is None or item[0] > best[0]:
            best = item
    if best is None:
        raise HeldArcError("no case to choose from")
    return best


def simulated(values, checks, copies, supply):
    """(check, slew, load): (delay, transition) in seconds, the slowest case for a group of several."""
    result = {}
    for check in checks:
        for slew, load in check.points:
            found = [figures(values, find_copy(copies, case, slew, load), check.related, check.output,
                             check.output_rises, supply) for case in check.cases]
            result[(check, slew, load)] = slowest(found)
    return result


# LIBERTY
# The tables are read as hewfet.specify reads them for the Verilog models.

def read_library(path):
    from liberty.parser import parse_liberty
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HeldArcError(f"cannot read {path}: {error}") from None
    try:
        return parse_liberty(text)
    except Exception as error:      # liberty-parser raises lark's own errors
        raise HeldArcError(f"{path}: liberty-parser cannot read it ({error})") from None


def table_value(library, cell, check, kind, slew, load):
    """Entry of a table of one timing group at a grid point, in seconds."""
    # liberty-parser asserts on an attribute given twice
    try:
        return lookup(library, cell, check, kind, slew, load)
    except (AssertionError, KeyError, ValueError, TypeError) as error:
        raise HeldArcError(f"{cell} {check.related} to {check.output}: cannot read the Liberty "
                           f"({type(error).__name__} {error})") from None


def lookup(library, cell, check, kind, slew, load):
    pins = [pin for pin in specify.cell_group(library, cell).get_groups("pin")
            if specify.plain(pin.args[0]) == check.output]
    if len(pins) != 1:
        raise HeldArcError(f"{cell} has {len(pins)} pins {check.output}")
    groups = [timing for timing in pins[0].get_groups("timing")
              if specify.plain(timing["related_pin"]) == check.related
              and (specify.plain(timing["when"]) if "when" in timing else None) == check.when]
    label = f"{cell} {check.related} to {check.output} ({check.when or 'default'})"
    if len(groups) != 1:
        raise HeldArcError(f"{label}: {len(groups)} timing groups")
    edge = "rise" if check.output_rises else "fall"
    name = f"cell_{edge}" if kind == "delay" else f"{edge}_transition"
    slews, loads, rows = specify.liberty_table(groups[0], name, label, True)
    row = [index for index, value in enumerate(slews) if abs(value - slew) <= 1e-9 * max(1.0, slew)]
    column = [index for index, value in enumerate(loads) if abs(value - load) <= 1e-9 * max(1.0, load)]
    if len(row) != 1 or len(column) != 1:
        raise HeldArcError(f"{label}: {slew:g} ns and {load:g} pF are not a point of {name}")
    return rows[row[0]][column[0]] * 1e-9


# COMPARISON

@dataclass(frozen=True)
class Row:
    label: str
    simulated: float        # s
    library: float          # s

    @property
    def error(self):
        return (self.library - self.simulated) / self.simulated


def compare(library, cell, checks, found):
    rows = []
    for check in checks:
        for slew, load in check.points:
            delay, transition = found[(check, slew, load)]
            for kind, value in (("delay", delay), ("transition", transition)):
                if value < LEAST:
                    raise HeldArcError(f"{check.related} to {check.output} {kind} at {slew:g} ns and {load:g} pF "
                                       f"is {value * PICO:.2f} ps, below the {LEAST * PICO:g} ps where 5% is "
                                       f"the larger tolerance")
                label = (f"{check.related}->{check.output} {'rise' if check.output_rises else 'fall'} "
                         f"{check.when or 'default'} {kind} {slew:g}ns {load * 1e3:g}fF")
                rows.append(Row(label, value, table_value(library, cell, check, kind, slew, load)))
    return rows


def report(rows):
    if not rows:
        raise HeldArcError("no point to compare")
    lines = [f"{row.label}: simulated {row.simulated * PICO:.2f} ps, Liberty {row.library * PICO:.2f} ps, "
             f"{row.error * 100:+.1f}%" for row in rows]
    worst = max(rows, key=lambda row: abs(row.error))
    lines += [f"points = {len(rows)}", f"worst_pct = {abs(worst.error) * 100:.2f}"]
    return lines


# RUN

def simulate(netlist, cell, folder, header, supply):
    """(check, slew, load): (delay, transition) in seconds of every check of the cell, from one ngspice run."""
    if cell not in CHECKS:
        raise HeldArcError(f"no held-state checks for {cell}")
    if not supply > 0:
        raise HeldArcError(f"a supply of {supply:g} V is not positive")
    complements = COMPLEMENTS.get(cell, {})
    expected = sorted({pin for check in CHECKS[cell] for case in check.cases
                       for pin in (case.pin, *dict(case.held))} | set(complements) | set(OUTPUTS[cell])
                      | set(SUPPLY_NETS))
    netlist = Path(netlist).resolve()
    ports = ngspice.subcircuit_ports(netlist, cell, expected)
    copies = copies_of(CHECKS[cell])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "held.sp").write_text(deck(cell, ports, netlist, header, supply, copies, complements))

    result = ngspice.batch(folder, "held.sp", TIMEOUT)

    check_log(result.stderr)
    values = ngspice.measures(result.stdout, measure_names(cell, copies, complements))
    return simulated(values, CHECKS[cell], copies, supply)


def run(netlist, cell, folder, header, supply, lib):
    library = read_library(lib)
    return compare(library, cell, CHECKS.get(cell, ()), simulate(netlist, cell, folder, header, supply))


def corner_header(corner_name, pdk_root):
    """Nominal model lines of a corner, for a run outside sign-off."""
    if corner_name not in CORNERS:
        raise HeldArcError(f"unknown corner {corner_name}")
    corner = CORNERS[corner_name]
    return [f".lib {ngspice.models(pdk_root).resolve()} {corner.process}", f".temp {corner.temperature:g}"], \
        corner.supply


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hewfet.held_arcs",
                                     description="Arcs of a cell from held input states against its Liberty tables")
    parser.add_argument("netlist", nargs="?", help="netlist holding the cell (omit with --from-env)")
    parser.add_argument("cell", help="subcircuit to run")
    parser.add_argument("--from-env", action="store_true",
                        help="take the models, corner and netlist from signoff's $SIGNOFF_HEADER, $SIGNOFF_CORNER "
                             "and $SIGNOFF_NETLIST and work in $SIGNOFF_DIR")
    parser.add_argument("--corner", help="corner of a run outside sign-off, with nominal models")
    parser.add_argument("--out", help="folder for the deck and log")
    parser.add_argument("--lib-dir", default="lib", help="folder of the Liberty files (default: lib)")
    args = parser.parse_args(argv)

    if args.from_env == (args.netlist is not None):
        parser.error("give either NETLIST or --from-env")
    if not args.from_env and not (args.out and args.corner):
        parser.error("give --out and --corner with a NETLIST")
    try:
        if args.from_env:
            netlist, header, folder, corner_name, vdd = ngspice.signoff_environment(
                ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"), args.out)
            if corner_name not in CORNERS:
                raise HeldArcError(f"unknown corner {corner_name}")
            lines, supply = [f'.include "{Path(header).resolve()}"'], ngspice.supply("SIGNOFF_VDD", vdd)
        else:
            netlist, folder, corner_name = args.netlist, args.out, args.corner
            lines, supply = corner_header(corner_name, os.environ.get("PDK_ROOT", ""))
        rows = run(netlist, args.cell, folder, lines, supply, Path(args.lib_dir, f"hewfet__{corner_name}.lib"))
    except HeldArcError as error:
        print(f"hewfet.held_arcs: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
