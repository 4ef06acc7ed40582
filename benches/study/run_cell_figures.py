#!/usr/bin/env python3

import argparse
import itertools
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ngspice_log import MODELS, STUDY_CORNERS as CORNERS, LogError, parse_log

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "study" / "cell_figures"
DRIVER = "sky130_fd_sc_hd__inv_1"

PERIOD = 2e-9
RAMP = 100e-12
LOAD = 5e-15
SETTLED = 0.95          # fraction of a period where levels are read and charge and energy windows end
RAIL_MARGIN = 0.1
TIMEOUT = 1800          # seconds, against a hung ngspice only
DRIVER_SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
CELL_SUPPLY_NETS = {"VPWR": "vcell", "VPB": "vcell", "VGND": "vgnd", "VNB": "vgnd"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Function:
    inputs: tuple
    outputs: dict


@dataclass(frozen=True)
class Edge:
    period: int
    pin: str
    rising: bool
    before: dict
    after: dict

    @property
    def label(self):
        side = " ".join(f"{name}={level}" for name, level in self.before.items() if name != self.pin)
        return f"{self.pin} {'rise' if self.rising else 'fall'}, {side}"


# CELL FUNCTIONS
FUNCTIONS = {
    "hewfet_xor_xnor_1": Function(("A", "B"), {"X": "A ^ B", "XN": "not (A ^ B)"}),
    "hewfet_aoi21_1": Function(("A1", "A2", "B1"), {"Y": "not ((A1 and A2) or B1)"}),
    "sky130_fd_sc_hd__xor2_1": Function(("A", "B"), {"X": "A ^ B"}),
    "sky130_fd_sc_hd__xnor2_1": Function(("A", "B"), {"Y": "not (A ^ B)"}),
    "sky130_fd_sc_hd__a21oi_1": Function(("A1", "A2", "B1"), {"Y": "not ((A1 and A2) or B1)"}),
    "hewfet_cgen_1": Function(("A", "B", "C"), {"X": "(A and B) or (A and C) or (B and C)"}),
    "sky130_fd_sc_hd__maj3_1": Function(("A", "B", "C"), {"X": "(A and B) or (A and C) or (B and C)"}),
    "sky130_fd_sc_hd__inv_1": Function(("A",), {"Y": "not A"}),
}


def evaluate(function, state):
    return {output: int(bool(eval(expression, {"__builtins__": {}}, dict(state))))
            for output, expression in function.outputs.items()}


def schedule(function):
    # Each pin rises and falls once for every state of the other inputs. The period before
    # the rise sets up the side state, and edges there are not measured.
    states, edges = [], []
    for pin in function.inputs:
        others = [name for name in function.inputs if name != pin]
        for side in itertools.product((0, 1), repeat=len(others)):
            side_state = dict(zip(others, side))
            low = {name: side_state.get(name, 0) for name in function.inputs}
            high = low | {pin: 1}
            states.append(low)
            for state, rising in ((high, True), (low, False)):
                edges.append(Edge(len(states), pin, rising, states[-1], state))
                states.append(state)
    return states, edges


def switching(function, edges, output, rising):
    return [edge for edge in edges
            if evaluate(function, edge.before)[output] != evaluate(function, edge.after)[output]
            and evaluate(function, edge.after)[output] == rising]


def worst(candidates):
    if not candidates:
        raise StudyError("no transition to take the worst of")
    return max(candidates, key=lambda candidate: candidate[0])


def on_rail(level, high, supply, margin=RAIL_MARGIN):
    # 1 nV of slack so a level exactly at the limit is not lost to float rounding
    target = supply if high else 0.0
    return abs(level - target) <= margin * supply + 1e-9


# NETLISTS

def subcircuit_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {netlist}: {error.strerror}") from None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise StudyError(f"{netlist} holds no subcircuit {cell}")


def instance(name, cell, ports, nets):
    if sorted(ports) != sorted(nets):
        raise StudyError(f"{cell} has ports {' '.join(ports)}, expected {' '.join(sorted(nets))}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def cell_nets(function, ports):
    nets = {pin: pin.lower() for pin in (*function.inputs, *function.outputs)}
    return nets | {port: CELL_SUPPLY_NETS[port] for port in ports if port in CELL_SUPPLY_NETS}


# DECK

def spice_time(seconds):
    return f"{seconds * 1e9:.6g}n"


def ramp_points(levels, supply):
    points = [(0.0, levels[0])]
    for period, (previous, level) in enumerate(itertools.pairwise(levels), start=1):
        if level != previous:
            points += [(period * PERIOD, previous), (period * PERIOD + RAMP, level)]
    return " ".join(f"{spice_time(moment)} {supply * level:g}" for moment, level in points)


def measurements(function, states, edges, half):
    # Power into an input pin turns negative where the pin returns charge to its driver
    input_power = " + ".join(f"v({pin.lower()})*i(vsense_{pin.lower()})" for pin in function.inputs)
    lines = ["let cell_power = -v(vcell)*i(vcell)", f"let input_power = {input_power}"]
    names = []
    for period, state in enumerate(states):
        for output in function.outputs:
            name = f"level_{period:02d}_{output.lower()}"
            lines.append(f"meas tran {name} find v({output.lower()}) at={spice_time((period + SETTLED) * PERIOD)}")
            names.append(name)

    for edge in edges:
        start = edge.period * PERIOD
        pin = edge.pin.lower()
        name = f"charge_{edge.period:02d}"
        lines.append(f"meas tran {name} integ i(vsense_{pin}) from={spice_time(start)} to={spice_time(start + SETTLED * PERIOD)}")
        names.append(name)

        before, after = evaluate(function, edge.before), evaluate(function, edge.after)
        if before != after:
            window = f"from={spice_time(start)} to={spice_time(start + SETTLED * PERIOD)}"
            lines += [f"meas tran supply_{edge.period:02d} integ cell_power {window}",
                      f"meas tran inputs_{edge.period:02d} integ input_power {window}"]
            names += [f"supply_{edge.period:02d}", f"inputs_{edge.period:02d}"]
        for output in function.outputs:
            if before[output] == after[output]:
                continue
            name = f"delay_{edge.period:02d}_{output.lower()}"
            trigger = f"v({pin}) val={half:g} {'rise' if edge.rising else 'fall'}=1 td={spice_time(start)}"
            target = f"v({output.lower()}) val={half:g} {'rise' if after[output] else 'fall'}=1 td={spice_time(start)}"
            lines.append(f"meas tran {name} trig {trigger} targ {target}")
            names.append(name)
    return lines, names


def deck(cell, corner_name, netlist, driver_netlist, pdk_root, load=LOAD):
    function, corner = FUNCTIONS[cell], CORNERS[corner_name]
    ports = subcircuit_ports(netlist, cell)
    driver_ports = subcircuit_ports(driver_netlist, DRIVER)
    states, edges = schedule(function)

    lines = [
        f"* {cell} at {corner_name}, inv_1 on every input, {load * 1e15:g} fF on every output",
        f".lib {Path(pdk_root, MODELS)} {corner.process}",
        # One file can hold both cells (the kit's library, or inv_1 measured against itself)
        *(f".include {path}" for path in dict.fromkeys((netlist, driver_netlist))),
        f".temp {corner.temperature:g}",
        "",
        "* SUPPLIES",
        "* VCELL feeds the cell alone (VPWR and VPB), and its current gives the cell's energy.",
        f"VPWR vpwr 0 {corner.supply:g}",
        f"VCELL vcell 0 {corner.supply:g}",
        "VGND vgnd 0 0",
        "",
        "* DRIVERS",
        "* The sense source sits between each driver and its pin, + on the driver side.",
    ]
    for pin in function.inputs:
        node = pin.lower()
        # Driver input is the complement of the pin
        levels = [1 - state[pin] for state in states]
        driver_nets = {"A": f"drive_{node}", "Y": f"driven_{node}"} | DRIVER_SUPPLY_NETS
        lines += [
            f"VDRIVE_{node} drive_{node} 0 PWL({ramp_points(levels, corner.supply)})",
            instance(f"XDRIVER_{node}", DRIVER, driver_ports, driver_nets),
            f"VSENSE_{node} driven_{node} {node} 0",
        ]

    lines += ["", "* CELL AND LOADS", instance("XDUT", cell, ports, cell_nets(function, ports))]
    lines += [f"C{output} {output.lower()} 0 {load * 1e15:g}f" for output in function.outputs]

    meas, _ = measurements(function, states, edges, corner.supply / 2)
    lines += ["", ".control", "set num_threads=1", f"tran 1p {spice_time(len(states) * PERIOD)} 0 5p", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES

def figures(cell, corner_name, log):
    function, supply = FUNCTIONS[cell], CORNERS[corner_name].supply
    states, edges = schedule(function)
    _, names = measurements(function, states, edges, supply / 2)
    values = parse_log(log, names)

    for period, state in enumerate(states):
        for output, high in evaluate(function, state).items():
            level = values[f"level_{period:02d}_{output.lower()}"]
            if not on_rail(level, high, supply):
                raise StudyError(f"{output} is {level:.3f} V at the end of period {period}, "
                                 f"not within {RAIL_MARGIN:.0%} of {'VPWR' if high else 'VGND'}")

    delays, energies = {}, {}
    for output in function.outputs:
        for rising in (True, False):
            candidates = []
            for edge in switching(function, edges, output, rising):
                delay = values[f"delay_{edge.period:02d}_{output.lower()}"]
                if delay <= 0:
                    raise StudyError(f"{output} crossed before {edge.pin} on {edge.label}")
                candidates.append((delay, edge.label))
            delays[output, rising] = worst(candidates)

            candidates = [(values[f"supply_{edge.period:02d}"] + values[f"inputs_{edge.period:02d}"], edge.label)
                          for edge in switching(function, edges, output, rising)]
            highest = worst(candidates)
            energies[output, rising] = (sum(energy for energy, _ in candidates) / len(candidates), highest)

    # A falling pin returns charge to its driver. Its figure is the integral negated.
    charges = {}
    for pin in function.inputs:
        for rising in (True, False):
            sign = 1 if rising else -1
            charges[pin, rising] = worst([(sign * values[f"charge_{edge.period:02d}"], edge.label)
                                          for edge in edges if edge.pin == pin and edge.rising == rising])
    return delays, charges, energies


def run(cell, corner_name, netlist, driver_netlist, folder=None, load=LOAD):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, MODELS).is_file():
        raise StudyError(f"no {MODELS} under PDK_ROOT ({pdk_root or 'not set'})")

    folder = Path(folder or BUILD / cell / corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(cell, corner_name, Path(netlist).resolve(), Path(driver_netlist).resolve(), pdk_root, load)
    (folder / "deck.sp").write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise StudyError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice ran past {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode}")

    return figures(cell, corner_name, log)


# REPORT

def table(results):
    lines = ["| Cell | Corner | Output | Rise (ps) | Worst rise | Fall (ps) | Worst fall |",
             "|---|---|---|---|---|---|---|"]
    for (cell, corner_name), (delays, _, _) in results.items():
        for output in FUNCTIONS[cell].outputs:
            (rise, rise_label), (fall, fall_label) = delays[output, True], delays[output, False]
            lines.append(f"| {cell} | {corner_name} | {output} | {rise * 1e12:.1f} | {rise_label} "
                         f"| {fall * 1e12:.1f} | {fall_label} |")

    lines += ["", "| Cell | Corner | Input | Rise (fC) | Fall (fC) |", "|---|---|---|---|---|"]
    for (cell, corner_name), (_, charges, _) in results.items():
        for pin in FUNCTIONS[cell].inputs:
            lines.append(f"| {cell} | {corner_name} | {pin} | {charges[pin, True][0] * 1e15:.2f} "
                         f"| {charges[pin, False][0] * 1e15:.2f} |")

    lines += ["", "| Cell | Corner | Output | Rise mean (fJ) | Rise worst (fJ) | Worst rise "
                  "| Fall mean (fJ) | Fall worst (fJ) | Worst fall |", "|---|---|---|---|---|---|---|---|---|"]
    for (cell, corner_name), (_, _, energies) in results.items():
        for output in FUNCTIONS[cell].outputs:
            cells = []
            for rising in (True, False):
                mean, (energy, label) = energies[output, rising]
                cells += [f"{mean * 1e15:.2f}", f"{energy * 1e15:.2f}", label]
            lines.append(f"| {cell} | {corner_name} | {output} | {' | '.join(cells)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+", choices=sorted(FUNCTIONS), metavar="CELL")
    parser.add_argument("--netlist", help="extracted netlist of a single cell (default build/extracted/CELL.spice)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at a time")
    arguments = parser.parse_args()
    if arguments.netlist and len(arguments.cells) > 1:
        parser.error("--netlist takes a single cell")
    if arguments.jobs < 1:
        parser.error("--jobs takes 1 or more")

    runs = [(cell, corner_name) for cell in arguments.cells for corner_name in CORNERS]
    driver_netlist = EXTRACTED / f"{DRIVER}.spice"
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {(cell, corner_name): pool.submit(run, cell, corner_name,
                                                    arguments.netlist or EXTRACTED / f"{cell}.spice", driver_netlist)
                   for cell, corner_name in runs}

    results, failures = {}, []
    for (cell, corner_name), future in futures.items():
        try:
            results[cell, corner_name] = future.result()
        except (StudyError, LogError) as error:
            failures.append(f"{cell} {corner_name}: {error}")
    if failures:
        sys.exit("\n".join(failures))
    print(table(results))


if __name__ == "__main__":
    main()
