import argparse
import itertools
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, liberty, ngspice
from .flop_timing import crossing, integral, parse_waves
from .ngspice import CORNERS, NgspiceError, check_log, number

CharacteriseError = NgspiceError

LIBERTY_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# GRID
# Input slews are 20-80% times. A straight ramp spends 60% of its length between 20% and
# 80%, so the applied 0-100% ramp is the table slew over 0.6.
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)     # ns
SLEW_SPAN = 0.6
CAPACITANCE_SLEW = 2        # index of the slew at which pin capacitance is read
# The load axis of the kit's xor2_1, for every combinational cell
LOADS = (0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143)     # pF

# STIMULUS
# Every transient starts from the operating point of the state before its edge, so the cell
# holds nothing of an earlier edge: a node between series devices that an edge leaves
# charged leaks away in a held state (p0 of the mux after S rises). The driven input
# moves once, at EDGE, and the window after it must leave every output settled.
EDGE = 0.2                  # ns
TIME_STEP = 0.001           # ns

# Time steps of 20 ps put fall transitions at small loads 3 ps off those of 5 ps steps on
# the kit's first slews, so the step follows the input slew and the load group.
FAST_SLEW = 0.1             # ns
SETTLED = 0.02              # of the supply, at both ends of a window
END_SLACK = 1e-12           # s, for rounding of the last time point
TIMEOUT = 1800              # seconds for one ngspice run, against a hung ngspice only

# Records hold Liberty units: ns, pF, pJ and nW
PICO = 1e12
NANO = 1e9


@dataclass(frozen=True)
class Logic:
    functions: dict         # output pin: Liberty function
    loads: tuple
    complements: dict = field(default_factory=dict)     # input: the driven input it always opposes


# The mux's function reads S alone, as its Verilog model does, so that a tool that does not
# know the pair still finds S non-unate. With S_N in it, S would read as negative unate.
CELLS = {
    "hewfet_xor_xnor_1": Logic({"X": "(A&!B)|(!A&B)", "XN": "(A&B)|(!A&!B)"}, LOADS),
    "hewfet_cgen_1": Logic({"X": "(A&B)|(A&C)|(B&C)"}, LOADS),
    "hewfet_aoi21_1": Logic({"Y": "!((A1&A2)|B1)"}, LOADS),
    "hewfet_mux2i_1": Logic({"Y": "!((S&A1)|(!S&A0))"}, LOADS, {"S_N": "S"}),
    "hewfet_inv_1": Logic({"Y": "!A"}, LOADS),
}
FLOPS = ("hewfet_tspc_dff_1",)
NO_LOGIC = ("hewfet_tap_1", "hewfet_fill_1", "hewfet_fill_2", "hewfet_fill_4")


# FUNCTIONS

def evaluate(function, state):
    try:
        return liberty.evaluate(liberty.parse(function), state)
    except liberty.LibertyError as error:
        raise CharacteriseError(f"cannot evaluate {function!r}: {error}") from None
    except KeyError as error:
        raise CharacteriseError(f"cannot evaluate {function!r} in the state {when_of(state) or 'of no input'}: "
                                f"no value for {error.args[0]}") from None


def sense(function, pin, inputs, when=None, complements=None):
    try:
        return liberty.sense(function, pin, inputs, when, complements)
    except liberty.LibertyError as error:
        raise CharacteriseError(str(error)) from None


def when_of(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def state_key(state, inputs):
    return when_of({pin: state[pin] for pin in inputs})


@dataclass(frozen=True)
class Event:
    """One input pin driven up and down with the others held."""
    pin: str
    side: tuple             # (pin, value) pairs of the held inputs
    pairs: tuple = ()       # (complement, partner) pairs of the cell

    @property
    def name(self):
        held = "_".join(f"{pin}{value}" for pin, value in self.side)
        return f"{self.pin}_{held}" if held else self.pin

    def state(self, value):
        return complete(dict(self.side) | {self.pin: value}, self.pairs)

    def followers(self):
        """The complements that ramp with the driven pin, the other way."""
        return [pin for pin, partner in self.pairs if partner == self.pin]

    def rest(self, pin):
        """Level of an input on a copy outside the running group, where every partner sits at 0."""
        return int(any(pin == complement for complement, _ in self.pairs))


def complete(state, pairs):
    return state | {pin: 1 - state[partner] for pin, partner in pairs}


def inputs_of(logic):
    names = set(logic.complements)
    for function in logic.functions.values():
        names |= liberty.variables(liberty.parse(function))
    return sorted(names)


def driven_of(logic, inputs):
    """The inputs that a bench drives; each complement follows its partner."""
    return [pin for pin in inputs if pin not in logic.complements]


def pairs_of(logic, inputs):
    """The (complement, partner) pairs of a cell, checked against its inputs and functions.

    Only states with every complement opposite its partner are legal, and each function
    must give a value in every one of them.
    """
    try:
        pairs = tuple(sorted(liberty.check_complements(logic.complements, inputs).items()))
    except liberty.LibertyError as error:
        raise CharacteriseError(str(error)) from None
    for state in states_of(inputs, logic.complements).values():
        for function in logic.functions.values():
            evaluate(function, state)
    return pairs


def events(logic, inputs):
    """Every (pin, side state), split into those that switch an output and those that do not.

    Only driven inputs switch, and every state holds each complement opposite its partner.
    """
    pairs = pairs_of(logic, inputs)
    driven = driven_of(logic, inputs)
    switching, quiet = [], []
    for pin in driven:
        others = [name for name in driven if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            event = Event(pin, tuple(zip(others, values)), pairs)
            moved = [output for output, function in logic.functions.items()
                     if evaluate(function, event.state(0)) != evaluate(function, event.state(1))]
            (switching if moved else quiet).append(event)
    return switching, quiet


# DECK
# Copies are grouped by how long their outputs take to settle, and each run drives one
# group. Sources are set for every run with alter, because reset after alterparam costs
# as much as the transient itself. The copies of the other groups are held at 0 V.

@dataclass(frozen=True)
class Group:
    name: str
    settle: float           # ns after the end of a ramp, before the run stops
    step: float             # ns, the largest time step from FAST_SLEW up
    fast_step: float        # ns, below FAST_SLEW


# A far run at 20 ps steps stopped with 'timestep too small' at the start of a 17 ps ramp
# after 5 ns of flat waveforms, so fast ramps take shorter steps in every group.
NEAR = Group("near", 1.5, 0.01, 0.005)
FAR = Group("far", 5.0, 0.02, 0.01)
QUIET = Group("quiet", 2.1, 0.005, 0.005)
GROUPS = (NEAR, FAR, QUIET)
NEAR_LOADS = 4              # the first loads of a cell go in the near group


@dataclass(frozen=True)
class Copy:
    name: str
    group: Group
    loads: tuple            # (output pin, pF) pairs
    slew: float | None = None     # quiet copies each have their own slew


def ramp(slew):
    return slew / SLEW_SPAN


def window(slew, group):
    return ramp(slew) + group.settle


def stop(slew, group):
    return EDGE + window(slew, group)


def max_step(slew, group):
    return group.fast_step if slew < FAST_SLEW else group.step


def run_slew(group, slew):
    """The slew that sets a run's windows: a quiet run takes the longest, for every copy."""
    return max(SLEWS) if group == QUIET else slew


def copies_for(logic, outputs):
    """One copy for each output and load, and for a cell of several outputs a bare copy."""
    copies = []
    for output in outputs:
        for index, load in enumerate(logic.loads):
            group = NEAR if index < NEAR_LOADS else FAR
            copies.append(Copy(f"{output.lower()}{index}", group, ((output, load),)))
    if len(outputs) > 1:
        copies.append(Copy("bare", NEAR, ()))
    copies += [Copy(f"quiet{index}", QUIET, tuple((output, logic.loads[0]) for output in outputs), slew)
               for index, slew in enumerate(SLEWS)]
    return copies


def copies_in_use(copies, quiet, pins):
    """The copies that the runs of some pins drive, without the quiet ones where no event of theirs is quiet."""
    has_quiet = any(event.pin in pins for event in quiet)
    return [copy for copy in copies if copy.group != QUIET or has_quiet]


def deck(cell, ports, netlist, corner_name, inputs, outputs, copies, pdk_root, title, rest):
    """The cell's copies and their sources, each input at its level in the rest state until altered."""
    corner = CORNERS[corner_name]
    lines = [
        f"* {cell} at {corner_name}: {title}",
        f".lib {ngspice.models(pdk_root)} {corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temperature:g}",
    ]
    for copy in copies:
        nets = {pin: f"{pin.lower()}_{copy.name}" for pin in [*inputs, *outputs]}
        nets |= {"VPWR": f"vpwr_{copy.name}", "VPB": f"vpwr_{copy.name}", "VGND": "0", "VNB": "0"}
        upper = {name.upper(): net for name, net in nets.items()}
        missing = [port for port in ports if port.upper() not in upper]
        if missing:
            raise CharacteriseError(f"{cell} has ports {' '.join(missing)} that the bench does not drive")
        lines += [
            f"* COPY {copy.name.upper()}",
            f"VPWR_{copy.name} vpwr_{copy.name} 0 {corner.supply:g}",
            *(f"V{pin}_{copy.name} {pin.lower()}_{copy.name} 0 PWL(0 {level:g} 1 {level:g})"
              for pin, level in ((pin, rest[pin] * corner.supply) for pin in inputs)),
            f"X{copy.name} {' '.join(upper[port.upper()] for port in ports)} {cell}",
            *(f"C{output}_{copy.name} {output.lower()}_{copy.name} 0 {load:.9g}p" for output, load in copy.loads),
        ]
    return "\n".join(lines) + "\n"


def wave_names(inputs, outputs, copies):
    names = []
    for copy in copies:
        names += [f"v({pin.lower()}_{copy.name})" for pin in [*inputs, *outputs]]
        names += [f"i(vpwr_{copy.name})"]
        names += [f"i(v{pin.lower()}_{copy.name})" for pin in inputs]
    return names


def source_points(copy, pin, event, slew, group, direction, supply):
    """(s, V) corners of one input of a copy in a run of a group at a slew.

    The driven pin moves once at EDGE, up for a rise and down for a fall, and its
    complements move the other way on the same ramp. The held pins sit at their levels, and
    copies outside the running group sit at 0 V with every complement at the supply.
    """
    if direction not in ("rise", "fall"):
        raise CharacteriseError(f"an edge that is neither rise nor fall: {direction}")
    if copy.group != group:
        return [(0.0, event.rest(pin) * supply)]
    if pin != event.pin and pin not in event.followers():
        return [(0.0, event.state(0)[pin] * supply)]
    length = ramp(copy.slew if copy.slew is not None else slew) * 1e-9
    start = EDGE * 1e-9
    before = 0.0 if direction == "rise" else supply
    if pin != event.pin:
        before = supply - before
    return [(0.0, before), (start, before), (start + length, supply - before)]


def alter_line(source, points):
    return f"alter @{source}[pwl] = [ " + " ".join(f"{time:.12g} {level:.12g}" for time, level in points) + " ]"


def control_lines(run, alters, end, step, wave_file, names):
    # Every transient leaves a plot, and with a plot kept for each of 180 runs the mux ran a third slower
    return [*alters, f"tran {TIME_STEP:g}n {end:.9g}n 0 {step:g}n",
            f"wrdata {wave_file} {' '.join(names)}", "destroy all", f"echo @@run {run}"]


# MEASUREMENT

def settled(level, value, supply):
    return abs(level - value * supply) <= SETTLED * supply


def edge(times, wave, rising, after, supply):
    """50% time and 20-80% transition of the first edge after a moment, in seconds."""
    middle = crossing(times, wave, 0.5 * supply, rising, after)
    first = crossing(times, wave, (0.2 if rising else 0.8) * supply, rising, after)
    last = crossing(times, wave, (0.8 if rising else 0.2) * supply, rising, first)
    return middle, last - first


def delivered(times, waves, copy, inputs, supply, start, end):
    """Energy in J that VPWR and every input source deliver to a copy between two moments."""
    energy = -supply * integral(times, waves[f"i(vpwr_{copy.name})"], start, end)
    for pin in inputs:
        power = [-voltage * current for voltage, current in
                 zip(waves[f"v({pin.lower()}_{copy.name})"], waves[f"i(v{pin.lower()}_{copy.name})"])]
        energy += integral(times, power, start, end)
    return energy


def level_before(times, wave, moment):
    for index in range(len(times) - 1, -1, -1):
        if times[index] <= moment:
            return wave[index]
    raise CharacteriseError(f"no sample before {moment * 1e9:.3f} ns")


def measure(text, event, slew, group, direction, logic, inputs, copies, supply, leakage):
    """Delays, transitions, energies and input charges of one edge of an event on one group.

    Delay and transition are read only where the output moves; energy is what VPWR and
    the inputs deliver, less leakage and less C V^2 of each loaded output that rises. The
    charge of each complement that follows the driven pin is kept under its own edge.
    """
    outputs = list(logic.functions)
    times, waves = parse_waves(text, wave_names(inputs, outputs, copies), stop(slew, group) * 1e-9 - END_SLACK)
    start, finish = EDGE * 1e-9, times[-1]
    if direction not in ("rise", "fall"):
        raise CharacteriseError(f"an edge that is neither rise nor fall: {direction}")
    value = 1 if direction == "rise" else 0
    before, after = event.state(1 - value), event.state(value)
    leak = (leakage[state_key(before, inputs)] + leakage[state_key(after, inputs)]) / 2
    moved = {output: evaluate(function, after) for output, function in logic.functions.items()
             if evaluate(function, before) != evaluate(function, after)}
    figures = {"delay": {}, "transition": {}, "energy": {}, "charge": {}, "moved": moved,
               "paired": {pin: {} for pin in event.followers()}}
    for copy in copies:
        own = copy.slew if copy.slew is not None else slew
        source = waves[f"v({event.pin.lower()}_{copy.name})"]
        start_50, _ = edge(times, source, bool(value), start - END_SLACK, supply)
        for output, function in logic.functions.items():
            wave = waves[f"v({output.lower()}_{copy.name})"]
            if not settled(level_before(times, wave, start), evaluate(function, before), supply):
                raise CharacteriseError(f"{output} of copy {copy.name} is off its rail when {event.pin} {direction}s "
                                        f"({event.name}, {own:g} ns)")
            if not settled(level_before(times, wave, finish), evaluate(function, after), supply):
                raise CharacteriseError(f"{output} of copy {copy.name} has not settled {window(slew, group):g} ns "
                                        f"after {event.pin} {direction}s ({event.name}, {own:g} ns)")
        for output, load in copy.loads:
            if output in moved and copy.slew is None:
                middle, transition = edge(times, waves[f"v({output.lower()}_{copy.name})"], bool(moved[output]),
                                          start, supply)
                figures["delay"][(output, load)] = middle - start_50
                figures["transition"][(output, load)] = transition
        rising_load = sum(load for output, load in copy.loads if moved.get(output) == 1)
        energy = delivered(times, waves, copy, inputs, supply, start, finish)
        energy -= leak * (finish - start) + rising_load * 1e-12 * supply ** 2
        figures["energy"][copy.name] = energy
        charge = integral(times, waves[f"i(v{event.pin.lower()}_{copy.name})"], start, finish)
        figures["charge"][copy.name] = -charge if value else charge
        for pin in event.followers():
            charge = integral(times, waves[f"i(v{pin.lower()}_{copy.name})"], start, finish)
            figures["paired"][pin][copy.name] = charge if value else -charge
    return figures


# OPERATING POINTS

OP_LINE = re.compile(r"^\s*(i\(v\w+\))\s*=\s*(\S+)", re.IGNORECASE)


def parse_leakage(log, states, copy, inputs, supply):
    """Leakage in W of every input state from the operating points printed after @@op markers."""
    sections = re.split(r"^@@op (\S+)\s*$", log, flags=re.MULTILINE)
    found = {}
    for name, body in zip(sections[1::2], sections[2::2]):
        if name not in states:
            raise CharacteriseError(f"an operating point {name} that was not asked for")
        currents = {}
        for line in body.splitlines():
            match = OP_LINE.match(line)
            if match:
                currents[match.group(1).lower()] = number(match.group(1), match.group(2))
        wanted = [f"i(vpwr_{copy})"] + [f"i(v{pin.lower()}_{copy})" for pin in inputs]
        missing = [current for current in wanted if current not in currents]
        if missing:
            raise CharacteriseError(f"the operating point {name} has no {', '.join(missing)}")
        state = states[name]
        power = -supply * currents[f"i(vpwr_{copy})"]
        power -= sum(state[pin] * supply * currents[f"i(v{pin.lower()}_{copy})"] for pin in inputs)
        found[state_key(state, inputs)] = power
    missing = [state_key(state, inputs) for state in states.values() if state_key(state, inputs) not in found]
    if missing:
        raise CharacteriseError(f"no operating point for {', '.join(missing)}")
    return found


# ONE CELL AT ONE CORNER

def run_ngspice(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice gave no answer in {TIMEOUT} s ({folder})") from None
    log = done.stdout
    (folder / "ngspice.log").write_text(log)
    check_log(log)
    if done.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {done.returncode} ({folder})")
    return log


def states_of(inputs, complements=None):
    """Every legal input state: the driven inputs in all combinations, each complement opposite its partner."""
    complements = complements or {}
    driven = [pin for pin in inputs if pin not in complements]
    states = {}
    for index, values in enumerate(itertools.product((0, 1), repeat=len(driven))):
        state = complete(dict(zip(driven, values)), complements.items())
        states[f"state{index}"] = {pin: state[pin] for pin in inputs}
    return states


def cell_runs(netlist, cell, corner_name, folder, pins=None, pdk_root=None):
    """Every transient that drives the given input pins (all by default), and the leakage of
    every input state. One ngspice process loads the models once and runs them all from its
    .control block.
    """
    logic = CELLS[cell]
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    supply = CORNERS[corner_name].supply
    inputs, outputs = inputs_of(logic), list(logic.functions)
    ports = ngspice.subcircuit_ports(netlist, cell, sorted([*inputs, *outputs, "VGND", "VNB", "VPB", "VPWR"]))
    switching, quiet = events(logic, inputs)
    copies = copies_for(logic, outputs)
    folder = Path(folder)
    states = states_of(inputs, logic.complements)
    pins = list(pins or driven_of(logic, inputs))
    unknown = [pin for pin in pins if pin not in inputs]
    if unknown:
        raise CharacteriseError(f"{cell} has no input {', '.join(unknown)}")
    following = [pin for pin in pins if pin in logic.complements]
    if following:
        raise CharacteriseError(f"{', '.join(following)} of {cell} only follows its partner and is not driven alone")

    used = copies_in_use(copies, quiet, pins)
    runs, control = [], [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, state in states.items():
        control += [alter_line(f"v{name.lower()}_{copy.name}", [(0.0, value * supply)])
                    for copy in used for name, value in state.items()]
        control += ["op", f"echo @@op {index}",
                    f"print i(vpwr_{used[0].name}) " + " ".join(f"i(v{name.lower()}_{used[0].name})" for name in inputs)]

    def run(event, slew, group):
        members = [copy for copy in used if copy.group == group]
        step = max_step(min(SLEWS) if group == QUIET else slew, group)
        for direction in ("rise", "fall"):
            alters = [alter_line(f"v{name.lower()}_{copy.name}",
                                 source_points(copy, name, event, slew, group, direction, supply))
                      for copy in used for name in inputs]
            wave_file = f"wave_{len(runs):03d}.txt"
            control.extend(control_lines(len(runs), alters, stop(run_slew(group, slew), group), step, wave_file,
                                         wave_names(inputs, outputs, members)))
            runs.append((event, run_slew(group, slew), group, direction, members, wave_file))

    for event in [event for event in switching if event.pin in pins]:
        for slew in SLEWS:
            for group in (NEAR, FAR):
                run(event, slew, group)
    for event in [event for event in quiet if event.pin in pins]:
        run(event, max(SLEWS), QUIET)
    control += ["quit", ".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "runs.json").write_text(json.dumps(
        {"supply": supply, "inputs": inputs, "outputs": outputs,
         "runs": [{"wave": wave_file, "pin": event.pin, "paired": event.followers(), "group": group.name,
                   "direction": direction,
                   "copies": {copy.name: copy.slew if copy.slew is not None else slew for copy in members}}
                  for event, slew, group, direction, members, wave_file in runs]}, indent=1) + "\n")
    text = deck(cell, ports, netlist, corner_name, inputs, outputs, used, pdk_root,
                f"{' '.join(pins)} in {len(runs)} transients, {len(states)} operating points",
                states["state0"]) + "\n".join(control) + "\n"
    log = run_ngspice(folder, text)

    leakage = parse_leakage(log, states, used[0].name, inputs, supply)
    measured = {}
    for event, slew, group, direction, members, wave_file in runs:
        try:
            wave_text = (folder / wave_file).read_text()
        except OSError:
            raise CharacteriseError(f"ngspice wrote no {wave_file} ({folder})") from None
        figures = measure(wave_text, event, slew, group, direction, logic, inputs, members, supply, leakage)
        measured.setdefault((event, slew if group != QUIET else None, group.name), {})[direction] = figures
    return {"pins": pins, "leakage": leakage, "measured": measured}


# TABLES
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


def slowest(candidates):
    """The candidate with the greatest delay; the first of equals."""
    best = None
    for candidate in candidates:
        if best is None or candidate["delay"] > best["delay"]:
            best = candidate
    if best is None:
        raise CharacteriseError("no measurement to choose from")
    return best


def group_of(index):
    return "near" if index < NEAR_LOADS else "far"


def energy_share(measured, event, slew, direction, output, index, outputs):
    """Energy for one output's table: with several moving outputs, each takes its own loaded
    copy less its share of the bare copy, so the shares add up to the event's energy."""
    figures = measured[(event, slew, group_of(index))][direction]
    energy = figures["energy"][f"{output.lower()}{index}"]
    moving = len(figures["moved"])
    if len(outputs) > 1 and moving > 1:
        energy -= measured[(event, slew, "near")][direction]["energy"]["bare"] * (moving - 1) / moving
    return energy


def arc_tables(logic, output, measured, entries, power=True):
    """Delay, transition and energy tables from (event, input direction) entries that move output.

    At each grid point the slowest entry gives delay, transition and energy alike. Without
    power only the delay and transition tables are returned.
    """
    outputs = list(logic.functions)
    tables = {name: [[None] * len(logic.loads) for _ in SLEWS]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(logic.loads):
            for edge_name, target in (("rise", 1), ("fall", 0)):
                candidates = []
                for event, direction in entries:
                    figures = measured[(event, slew, group_of(column))][direction]
                    if figures["moved"].get(output) != target:
                        continue
                    candidates.append({
                        "delay": figures["delay"][(output, load)],
                        "transition": figures["transition"][(output, load)],
                        "energy": energy_share(measured, event, slew, direction, output, column, outputs),
                    })
                if not candidates:
                    raise CharacteriseError(f"no entry moves {output} to {edge_name}")
                chosen = slowest(candidates)
                tables[f"cell_{edge_name}"][row][column] = chosen["delay"] * NANO
                tables[f"{edge_name}_transition"][row][column] = chosen["transition"] * NANO
                tables[f"{edge_name}_power"][row][column] = chosen["energy"] * PICO
    return tables if power else {key: tables[key] for key in liberty.ARC_TABLES}


def assemble(logic, parts, supply):
    """The record's pins, leakage, arcs and input power from the runs of every input pin."""
    inputs, outputs = inputs_of(logic), list(logic.functions)
    switching, quiet = events(logic, inputs)
    driven = driven_of(logic, inputs)
    covered = sorted(pin for part in parts for pin in part["pins"])
    if covered != sorted(driven):
        raise CharacteriseError(f"runs for {', '.join(covered)}, expected {', '.join(driven)}")
    measured = {}
    for part in parts:
        measured |= part["measured"]
    leakage = parts[0]["leakage"]

    # A complement's arcs are its partner's edges seen from the complement, because half the
    # pair's edges move the output through the complement's gates alone. They carry no power,
    # so that each edge of the pair is counted once.
    complements = logic.complements
    arcs = []
    for output, function in logic.functions.items():
        for pin in inputs:
            driver = complements.get(pin, pin)
            power = driver == pin
            moving = [event for event in switching if event.pin == driver
                      and evaluate(function, event.state(0)) != evaluate(function, event.state(1))]
            if not moving:
                continue
            overall = sense(function, pin, inputs, complements=complements)
            base = {"pin": output, "related_pin": pin, "timing_type": "combinational",
                    "index_1": list(SLEWS), "index_2": list(logic.loads)}
            if overall == "non_unate":
                for event in moving:
                    when = when_of(dict(event.side))
                    arcs.append(base | {"when": when, "timing_sense": sense(function, pin, inputs, when, complements)}
                                | arc_tables(logic, output, measured, [(event, "rise"), (event, "fall")], power))
            entries = [(event, direction) for event in moving for direction in ("rise", "fall")]
            arcs.append(base | {"when": None, "timing_sense": overall}
                        | arc_tables(logic, output, measured, entries, power))

    pins = []
    slew = SLEWS[CAPACITANCE_SLEW]
    for pin in inputs:
        # A complement is charged by its own source while its partner is driven, on the other edge
        partner = logic.complements.get(pin)
        charges = {"rise": [], "fall": []}
        for (event, at, group), figures in measured.items():
            if event.pin != (partner or pin) or at not in (slew, None):
                continue
            for direction in charges:
                if partner:
                    found = figures[OTHER_EDGE[direction]]["paired"][pin]
                else:
                    found = figures[direction]["charge"]
                for name, charge in found.items():
                    copy_slew = SLEWS[int(name[len("quiet"):])] if group == "quiet" else at
                    if copy_slew == slew:
                        charges[direction].append(charge)
        if not charges["rise"] or not charges["fall"]:
            raise CharacteriseError(f"no input charge of {pin} at {slew:g} ns")
        pins.append({"name": pin, "direction": "input", "clock": False,
                     "rise_capacitance": max(charges["rise"]) / supply * PICO,
                     "fall_capacitance": max(charges["fall"]) / supply * PICO})
    for output, function in logic.functions.items():
        pins.append({"name": output, "direction": "output", "function": function, "max_capacitance": logic.loads[-1]})

    input_power = []
    for pin in inputs:
        quiet_events = [event for event in quiet if event.pin == pin]
        if not quiet_events:
            continue
        rows = {"rise": [], "fall": []}
        for index in range(len(SLEWS)):
            for direction in rows:
                rows[direction].append(max(measured[(event, None, "quiet")][direction]["energy"][f"quiet{index}"]
                                           for event in quiet_events) * PICO)
        input_power.append({"pin": pin, "when": None, "index_1": list(SLEWS),
                            "rise_power": rows["rise"], "fall_power": rows["fall"]})

    return {"pins": pins, "ff": None, "complements": dict(complements),
            "leakage": [{"when": when, "value": power * NANO} for when, power in leakage.items()],
            "arcs": arcs, "input_power": input_power, "constraints": []}


# APPLIED EDGES
EDGE_TOLERANCE = 0.01       # of the table slew


def check_edges(folder):
    """Every applied input edge of a cell at a corner has the 20-80% time of its table slew.

    The edges of a complement that ramps with the driven pin are checked too, and must
    start where the driven pin's do. Returns the number of edges checked and raises on the
    first that is off.
    """
    pin_folders = sorted(path.parent for path in Path(folder).glob("*/runs.json"))
    if not pin_folders:
        raise CharacteriseError(f"no runs.json under {folder}")
    checked = 0
    for pin_folder in pin_folders:
        try:
            plan = json.loads((pin_folder / "runs.json").read_text())
            supply, inputs, outputs, runs = plan["supply"], plan["inputs"], plan["outputs"], plan["runs"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CharacteriseError(f"{pin_folder / 'runs.json'}: cannot read it ({error})") from None
        for run in runs:
            try:
                wave_file, pin, paired, copies, direction = (run[key] for key in
                                                             ("wave", "pin", "paired", "copies", "direction"))
                text = (pin_folder / wave_file).read_text()
            except (KeyError, TypeError) as error:
                raise CharacteriseError(f"{pin_folder / 'runs.json'}: a run without {error}") from None
            except OSError:
                raise CharacteriseError(f"{pin_folder}: no {wave_file}") from None
            if direction not in ("rise", "fall"):
                raise CharacteriseError(f"{pin_folder / 'runs.json'}: {wave_file} has the direction {direction!r}")
            rising = direction == "rise"
            names = [f"v({each.lower()}_{name})" for each in [pin, *paired] for name in copies]
            times, waves = parse_waves(text, names, 0)
            for name, slew in copies.items():
                try:
                    driven_moment, driven_slew = edge(times, waves[f"v({pin.lower()}_{name})"], rising, times[0],
                                                      supply)
                except NgspiceError as error:
                    raise CharacteriseError(f"{pin_folder.name} {pin} on copy {name} in {wave_file} ({direction}): "
                                            f"{error}") from None
                seen = [(pin, rising, driven_slew)]
                for other in paired:
                    try:
                        moment, other_slew = edge(times, waves[f"v({other.lower()}_{name})"], not rising, times[0],
                                                  supply)
                    except NgspiceError as error:
                        raise CharacteriseError(f"{pin_folder.name} {other} on copy {name} in {wave_file} "
                                                f"({direction} of {pin}): {error}") from None
                    if abs(moment - driven_moment) > EDGE_TOLERANCE * slew * 1e-9:
                        raise CharacteriseError(
                            f"{pin_folder.name} {other} {'falling' if rising else 'rising'} on copy {name} in "
                            f"{wave_file}: its 50% point is {(moment - driven_moment) * NANO:.6g} ns from that of {pin}")
                    seen.append((other, not rising, other_slew))
                for each, up, transition in seen:
                    if abs(transition * NANO - slew) > EDGE_TOLERANCE * slew:
                        raise CharacteriseError(
                            f"{pin_folder.name} {each} {'rising' if up else 'falling'} on copy {name} in {wave_file}: 20-80% time "
                            f"{transition * NANO:.6g} ns, table slew {slew:g} ns")
                    checked += 1
    return checked


# LIBRARY JOBS

def area(lef):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {lef}: {error}") from None
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{lef} has no SIZE")
    return round(number("width", match.group(1)) * number("height", match.group(2)), 6)


def header(cell, corner_name, lef):
    corner = CORNERS[corner_name]
    return {"cell": cell, "corner": corner_name, "process": corner.process, "voltage": corner.supply,
            "temperature": float(corner.temperature), "area": area(lef)}


def jobs(cell, corner_name, build):
    """(name, callable) pairs, each one ngspice process, and how to merge their results."""
    netlist = Path(build, "extracted", f"{cell}.spice")
    folder = Path(build, "char", cell, corner_name)
    if cell in CELLS:
        logic = CELLS[cell]
        return [(f"{cell}/{corner_name}", lambda: cell_runs(netlist, cell, corner_name, folder / "runs"))], \
            lambda parts: assemble(logic, parts, CORNERS[corner_name].supply)
    if cell in FLOPS:
        from . import flop_tables
        return flop_tables.jobs(netlist, cell, corner_name, folder), flop_tables.merge
    if cell in NO_LOGIC:
        return [], lambda parts: {"pins": [], "ff": None, "leakage": [], "arcs": [], "input_power": [],
                                  "constraints": []}
    raise CharacteriseError(f"no characterisation for {cell}")


def characterise(names, corners, build, workers):
    started = time.monotonic()
    plans, work = {}, []
    for cell in names:
        for corner_name in corners:
            runs, merge = jobs(cell, corner_name, build)
            plans[(cell, corner_name)] = (len(runs), merge)
            work += [((cell, corner_name), name, job) for name, job in runs]

    def timed(job):
        begun = time.monotonic()
        result = job()
        return result, time.monotonic() - begun

    results, failures, seconds = {}, [], {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [(key, name, pool.submit(timed, job)) for key, name, job in work]
        for key, name, future in futures:
            try:
                result, spent = future.result()
            except NgspiceError as error:
                failures.append(f"{name}: {error}")
                continue
            results.setdefault(key, []).append(result)
            seconds[name] = spent
    if failures:
        raise CharacteriseError("\n".join(failures))

    for (cell, corner_name), (count, merge) in plans.items():
        parts = results.get((cell, corner_name), [])
        if len(parts) != count:
            raise CharacteriseError(f"{cell} at {corner_name}: {len(parts)} of {count} runs answered")
        record = header(cell, corner_name, Path(build, "lef", f"{cell}.lef")) | merge(parts)
        folder = Path(build, "char", cell, corner_name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "record.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return seconds, time.monotonic() - started


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hewfet.characterise",
                                     description="Characterise the extracted cells into build/char/CELL/CORNER/record.json.")
    parser.add_argument("--build", default="build", help="build folder holding extracted/ and lef/")
    parser.add_argument("--corner", action="append", choices=LIBERTY_CORNERS,
                        help="corner to characterise (default: every Liberty corner)")
    # The cores this process may run on, so a run under taskset starts no more processes than it has cores
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at a time (default: the usable cores)")
    parser.add_argument("--check-edges", metavar="FOLDER",
                        help="only check the applied input edges of the runs under FOLDER (build/char/CELL/CORNER)")
    parser.add_argument("cells", nargs="*", help="cells (default: the library)")
    options = parser.parse_args(arguments)

    if options.check_edges:
        try:
            checked = check_edges(options.check_edges)
        except NgspiceError as error:
            sys.exit(f"characterise: applied edge: {error}")
        print(f"{checked} applied edges have the 20-80% time of their table slew")
        return

    names = options.cells or list(cells.NAMES)
    unknown = [name for name in names if name not in (*CELLS, *FLOPS, *NO_LOGIC)]
    if unknown:
        parser.error(f"no characterisation for {', '.join(unknown)}")
    try:
        seconds, wall = characterise(names, options.corner or list(LIBERTY_CORNERS), options.build, options.jobs)
    except NgspiceError as error:
        sys.exit(f"characterise: {error}")
    for name, spent in sorted(seconds.items()):
        print(f"{name}: {spent:.1f} s")
    print(f"characterised in {wall:.1f} s, {sum(seconds.values()):.1f} s summed over the jobs")


if __name__ == "__main__":
    main()
