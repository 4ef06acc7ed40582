#!/usr/bin/env python3

import argparse
import bisect as search
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The study runs as a script from this folder, so the package is found from the project root
sys.path.insert(0, str(ROOT))

from hewfet.flop_timing import SLEW_SPAN, Session, bisect, on_rail, parse_waves  # noqa: E402
from hewfet.ngspice import CORNERS, MODELS, NgspiceError, models, number, subcircuit_ports  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"
LEF = ROOT / "lef"
LIBERTY = ROOT / "lib"
BUILD = ROOT / "build" / "study" / "sum_path"
KIT_LEF = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")

STUDY_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
VARIANTS = ("xor", "mux", "kit")
STAND_INS = ("hewfet_mux2i_1", "hewfet_inv_1")

SLEW = 50e-12               # 20-80% of CLK and of every data source
RAMP = SLEW / SLEW_SPAN
LAUNCH = 0.35               # data changes this fraction of a period after each rising edge, CLK still high
AGREEMENT = 1e-12           # clock edges on the waveform against the intended period
# A 20 ps step limit moved delays by under 1 ps and the total energy by 0.13% against 5 ps
# (xor at tt, 2 ns), at a third of the run time
MAX_STEP = 20e-12
STEPS = 8

# BRACKETS
# The long end must pass and the short end fail for every variant. The long end is also
# the period at which delays, energy and the load on C are read, the same for all three.
BRACKETS = {
    "tt_025C_1v80": (300e-12, 2000e-12),
    "ss_100C_1v60": (500e-12, 3500e-12),
}

# VECTORS
# State bits are A (4), B (2) and C (1). Vector j is on the D inputs from (j + LAUNCH)
# periods, the input flops take it at edge j + 1 and the output flops take its sum and
# carry at edge j + 2, so S and CO just before edge k hold vector k - 3.
STATES = 8
INPUTS = ("A", "B", "C")
OUTPUTS = ("S", "CO")
LATENCY = 3
INPUT_LATENCY = 2

HEIGHT = 5.44
KIT_HEIGHT = 2.72
TAP = "hewfet_tap_1"


class StudyError(Exception):
    pass


# MODEL

def de_bruijn(states=STATES):
    """Every ordered pair of states once: the Lyndon words of length 1 and 2 in order, closed."""
    sequence = []
    for first in range(states):
        sequence.append(first)
        for second in range(first + 1, states):
            sequence += [first, second]
    return sequence + sequence[:1]


VECTORS = de_bruijn()
LAST_EDGE = len(VECTORS) - 1 + LATENCY


def bits(state):
    return {"A": state >> 2 & 1, "B": state >> 1 & 1, "C": state & 1}


def full_add(state):
    a, b, c = bits(state).values()
    return {"S": a ^ b ^ c, "CO": int(a + b + c >= 2)}


def expected_outputs(vectors=VECTORS):
    """Sum and carry of the output flops just before each edge from LATENCY on."""
    return {edge: full_add(vectors[edge - LATENCY]) for edge in range(LATENCY, len(vectors) + LATENCY)}


def expected_inputs(vectors=VECTORS):
    """A, B and C on the input flops' Q just before each edge from INPUT_LATENCY on."""
    return {edge: bits(vectors[edge - INPUT_LATENCY]) for edge in range(INPUT_LATENCY, len(vectors) + INPUT_LATENCY)}


# CIRCUIT

@dataclass(frozen=True)
class Part:
    name: str
    cell: str
    nets: dict
    supply: str             # in, logic or out: which sense source feeds VPWR and VPB


SUPPLIES = ("in", "logic", "out")
PORTS = {
    "hewfet_tspc_dff_1": ("CLK", "D", "Q"),
    "hewfet_xor_xnor_1": ("A", "B", "X", "XN"),
    "hewfet_cgen_1": ("A", "B", "C", "X"),
    "hewfet_inv_1": ("A", "Y"),
    "hewfet_mux2i_1": ("A0", "A1", "S", "S_N", "Y"),
    "sky130_fd_sc_hd__dfxtp_1": ("CLK", "D", "Q"),
    "sky130_fd_sc_hd__fa_1": ("A", "B", "CIN", "COUT", "SUM"),
}
SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")


def flops(cell):
    parts = [Part(f"XF{pin}", cell, {"CLK": "clk_in", "D": f"d{pin.lower()}", "Q": f"q{pin.lower()}"}, "in")
             for pin in INPUTS]
    parts += [Part("XFS", cell, {"CLK": "clk_out", "D": "sum", "Q": "s"}, "out"),
              Part("XFCO", cell, {"CLK": "clk_out", "D": "carry", "Q": "co"}, "out")]
    return parts


CARRY = Part("XCARRY", "hewfet_cgen_1", {"A": "a", "B": "b", "C": "c", "X": "carry"}, "logic")
PROPAGATE = Part("XP", "hewfet_xor_xnor_1", {"A": "a", "B": "b", "X": "p", "XN": "pn"}, "logic")
CIRCUITS = {
    "xor": [PROPAGATE,
            Part("XSUM", "hewfet_xor_xnor_1", {"A": "p", "B": "c", "X": "sum", "XN": "sum_n"}, "logic"),
            CARRY],
    "mux": [PROPAGATE,
            Part("XCN", "hewfet_inv_1", {"A": "c", "Y": "cn"}, "logic"),
            Part("XSUM", "hewfet_mux2i_1", {"A0": "cn", "A1": "c", "S": "p", "S_N": "pn", "Y": "sum"}, "logic"),
            CARRY],
    "kit": [Part("XFULL", "sky130_fd_sc_hd__fa_1",
                 {"A": "a", "B": "b", "CIN": "c", "COUT": "carry", "SUM": "sum"}, "logic")],
}
FLOPS = {"xor": "hewfet_tspc_dff_1", "mux": "hewfet_tspc_dff_1", "kit": "sky130_fd_sc_hd__dfxtp_1"}

# AREA
# Our bit is a tap at each end, the logic and the two output flops. The kit's bit is fa_1
# and two dfxtp_1 with no tap cell. The input flops belong to the previous stage.
BIT_CELLS = {
    "xor": [TAP, "hewfet_xor_xnor_1", "hewfet_xor_xnor_1", "hewfet_cgen_1",
            "hewfet_tspc_dff_1", "hewfet_tspc_dff_1", TAP],
    "mux": [TAP, "hewfet_xor_xnor_1", "hewfet_inv_1", "hewfet_mux2i_1", "hewfet_cgen_1",
            "hewfet_tspc_dff_1", "hewfet_tspc_dff_1", TAP],
    "kit": ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_1"],
}


def parts(variant):
    return flops(FLOPS[variant]) + CIRCUITS[variant]


def cells(variant):
    return list(dict.fromkeys(part.cell for part in parts(variant)))


# NETLISTS

def simulation_copy(schematic, folder):
    """A CDL with X in front of every M line, because the kit's models are subcircuits."""
    try:
        lines = Path(schematic).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {schematic}: {error.strerror}") from None
    lines = ["X" + line if line[:1] in ("M", "m") else line for line in lines]
    copy = Path(folder, Path(schematic).stem + ".sim.cdl")
    copy.write_text("\n".join(lines) + "\n")
    return copy


def netlists(variant, folder, stand_ins=()):
    """Netlist of every cell of a variant, extracted unless named as a schematic stand-in."""
    found = {}
    for cell in cells(variant):
        if cell in stand_ins:
            found[cell] = simulation_copy(Path(SCHEMATICS, f"{cell}.cdl"), folder)
            continue
        path = Path(EXTRACTED, f"{cell}.spice")
        if not path.is_file():
            raise StudyError(f"no extracted netlist {path.name}; run signoff extract for {cell}"
                             + (" or pass --stand-in" if cell in STAND_INS else ""))
        found[cell] = path.resolve()
    return found


# DECK

def moment(periods, offset=0.0):
    """A PWL time in periods plus an offset in seconds, as a deck expression."""
    return f"{{{periods:.6g}*period{offset * 1e12:+.6g}p}}"


def pwl(name, nets, points):
    # One point a line, because a long PWL line has stopped a transient with 'timestep too small'
    return "\n".join([f"{name} {nets} PWL(", *(f"+ {point}" for point in points), "+ )"])


def clock_points(supply, edges=LAST_EDGE):
    half = RAMP / 2
    points = ["0 0"]
    for edge in range(1, edges + 1):
        points += [f"{moment(edge, -half)} 0", f"{moment(edge, half)} {supply:g}"]
        if edge < edges:
            points += [f"{moment(edge + 0.5, -half)} {supply:g}", f"{moment(edge + 0.5, half)} 0"]
    return points


def data_points(pin, supply, vectors=VECTORS):
    half = RAMP / 2
    levels = [bits(state)[pin] for state in vectors]
    points = [f"0 {levels[0] * supply:g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [f"{moment(index + LAUNCH, -half)} {levels[index - 1] * supply:g}",
                       f"{moment(index + LAUNCH, half)} {levels[index] * supply:g}"]
    return points


def instance(part, ports):
    nets = part.nets | {"VPWR": f"vpwr_{part.supply}", "VPB": f"vpwr_{part.supply}", "VGND": "vgnd", "VNB": "vgnd"}
    return f"{part.name} {' '.join(nets[port.upper()] for port in ports)} {part.cell}"


def deck(variant, corner_name, paths, pdk_root, period):
    corner = CORNERS[corner_name]
    supply = corner.supply
    ports = {cell: subcircuit_ports(path, cell, PORTS[cell] + SUPPLY_PORTS) for cell, path in paths.items()}
    lines = [
        f"* Registered 3:2 bit, {variant} sum path, at {corner_name}",
        f".lib {Path(pdk_root, MODELS)} {corner.process}",
        *(f".include {path}" for path in dict.fromkeys(paths.values())),
        f".temp {corner.temperature:g}",
        f".param period={period * 1e12:.9g}p",
        "",
        "* SUPPLIES",
        "* The zero-volt sources split the supply and the clock between input flops, logic and output flops.",
        f"VPWR vpwr 0 {supply:g}",
        "VGND vgnd 0 0",
        *(f"VPWR_{name.upper()} vpwr vpwr_{name} 0" for name in SUPPLIES),
        "",
        "* CLOCK",
        pwl("VCLK", "clk 0", clock_points(supply)),
        "VCLK_IN clk clk_in 0",
        "VCLK_OUT clk clk_out 0",
        "",
        "* DATA",
        *(pwl(f"V{pin}", f"d{pin.lower()} 0", data_points(pin, supply)) for pin in INPUTS),
        "",
        "* FLOPS",
        *(instance(part, ports[part.cell]) for part in flops(FLOPS[variant])),
        "",
        "* LOAD SENSE",
        *(f"VQ{pin} q{pin.lower()} {pin.lower()} 0" for pin in INPUTS),
        "",
        "* LOGIC",
        *(instance(part, ports[part.cell]) for part in CIRCUITS[variant]),
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stop_time(period):
    return LAST_EDGE * period


def wave_end(period):
    return sample_time(LAST_EDGE, period)


def sample_time(edge, period):
    return edge * period - RAMP / 2


JUDGED = ["v(clk)", "v(a)", "v(b)", "v(c)", "v(s)", "v(co)"]
CURRENTS = [*(f"i(vpwr_{name})" for name in SUPPLIES), "i(vclk_in)", "i(vclk_out)",
            *(f"i(v{pin.lower()})" for pin in INPUTS), *(f"i(vq{pin.lower()})" for pin in INPUTS)]


def full_names(variant):
    return JUDGED + ["v(sum)", "v(carry)"] + (["v(p)"] if variant != "kit" else []) + CURRENTS


# NGSPICE OUTPUT

def read_waves(text, names, end):
    try:
        return parse_waves(text, names, end)
    except NgspiceError as error:
        raise StudyError(str(error)) from None


def level_at(times, levels, moment):
    index = search.bisect_left(times, moment)
    if index == 0 or index == len(times):
        if index < len(times) and times[index] == moment:
            return levels[index]
        raise StudyError(f"no sample at {moment * 1e9:.3f} ns")
    left, right = times[index - 1], times[index]
    if right == left:
        return levels[index]
    return levels[index - 1] + (levels[index] - levels[index - 1]) * (moment - left) / (right - left)


def crossings(times, levels, threshold):
    """Every crossing of threshold as (time, rising), in one pass."""
    found = []
    for index in range(1, len(times)):
        before, now = levels[index - 1], levels[index]
        if before < threshold <= now or before > threshold >= now:
            left, right = times[index - 1], times[index]
            found.append((left + (threshold - before) * (right - left) / (now - before), now > before))
    return found


def within(found, start, end):
    return [(moment, rising) for moment, rising in found if start <= moment < end]


class Running:
    """Running trapezoidal integral of a sampled waveform, read between any two moments."""

    def __init__(self, times, values):
        self.times, self.values = times, values
        self.sums = [0.0]
        for index in range(1, len(times)):
            step = times[index] - times[index - 1]
            self.sums.append(self.sums[-1] + (values[index] + values[index - 1]) / 2 * step)

    def at(self, moment):
        if not self.times[0] <= moment <= self.times[-1]:
            raise StudyError(f"no samples at {moment * 1e9:.3f} ns")
        index = max(search.bisect_right(self.times, moment) - 1, 0)
        if index == len(self.times) - 1:
            return self.sums[index]
        left, right = self.times[index], self.times[index + 1]
        level = self.values[index] + (self.values[index + 1] - self.values[index]) * (moment - left) / (right - left)
        return self.sums[index] + (self.values[index] + level) / 2 * (moment - left)

    def between(self, start, end):
        return self.at(end) - self.at(start)


def positive(values):
    return [max(value, 0.0) for value in values]


# PASS RULE

def check_clock(times, clock, period, supply):
    """The clock on the waveform rises at every intended edge, so the period was applied."""
    rising = [moment for moment, up in crossings(times, clock, supply / 2) if up]
    intended = [edge * period for edge in range(1, LAST_EDGE) if edge * period <= times[-1]]
    if len(rising) < len(intended):
        raise StudyError(f"the clock rises {len(rising)} times on the waveform, expected {len(intended)}")
    for edge, (seen, wanted) in enumerate(zip(rising, intended), 1):
        if abs(seen - wanted) > AGREEMENT:
            raise StudyError(f"clock edge {edge} is at {seen * 1e12:.2f} ps on the waveform, "
                             f"not {wanted * 1e12:.2f} ps")


def judge(times, waves, period, supply, vectors=VECTORS):
    """Edges before which a sample is wrong, for S and CO and for the input flops' A, B and C.

    Only S and CO decide a pass. The input flops' Q is reported because the logic can drag it
    off its rail.
    """
    check_clock(times, waves["v(clk)"], period, supply)
    errors = {}
    checks = [(edge, values) for edge, values in expected_inputs(vectors).items()]
    checks += [(edge, values) for edge, values in expected_outputs(vectors).items()]
    for edge, values in checks:
        moment = sample_time(edge, period)
        for name, value in values.items():
            if not on_rail(level_at(times, waves[f"v({name.lower()})"], moment), value, supply):
                errors.setdefault(name, []).append(edge)
    return errors


# FIGURES

def window(edge, period):
    """One cycle, from the start of an edge's ramp to the start of the next."""
    return sample_time(edge, period), sample_time(edge + 1, period)


def stage_windows(period):
    """Sixty-four periods for each stage, in which it handles each change of vector once.

    The input stage sees data changes 1 to 64 and edges 2 to 65, the logic the input flops'
    changes after edges 2 to 65, and the output stage edges 3 to 66 and their clock falls.
    """
    changes = len(VECTORS) - 1
    start = (1 + LAUNCH) * period - RAMP
    if start < period + RAMP / 2:
        raise StudyError(f"a period of {period * 1e12:g} ps is too short for the energy windows")
    return {"in": (start, start + changes * period),
            "logic": (sample_time(2, period), sample_time(2 + changes, period)),
            "out": (sample_time(3, period), sample_time(3 + changes, period))}


def last_arrival(found, start, end, value):
    moves = [moment for moment, rising in within(found, start, end) if rising == bool(value)]
    return moves[-1] if moves else None


def first_arrival(found, start, end, value):
    moves = [moment for moment, rising in within(found, start, end) if rising == bool(value)]
    return moves[0] if moves else None


def label(before, after):
    return f"ABC {before:03b} -> {after:03b}"


def delays(times, waves, period, supply, vectors=VECTORS):
    """Worst delay from each input flop's Q to the sum, the latest arrival at each output flop's D
    and the greatest clock-to-Q of each input flop.

    Cycle e is the one after edge e, in which the input flops show vector e - 1 in place
    of vector e - 2. A delay is taken where the input and the sum both move, from the
    input's 50% point to the sum's last 50% point of the cycle.
    """
    half = supply / 2
    found = {name: crossings(times, waves[f"v({name})"], half) for name in ("clk", "a", "b", "c", "sum", "carry")}
    clock_edges = [moment for moment, rising in found["clk"] if rising]
    worst = {pin: None for pin in INPUTS}
    arrival = {"sum": None, "carry": None}
    clock_to_q = {pin: None for pin in INPUTS}
    for edge in range(INPUT_LATENCY, len(vectors) - 1 + INPUT_LATENCY):
        before, after = vectors[edge - INPUT_LATENCY], vectors[edge - INPUT_LATENCY + 1]
        start, end = window(edge, period)
        clock = [moment for moment in clock_edges if start <= moment < end]
        if len(clock) != 1:
            raise StudyError(f"cycle {edge} holds {len(clock)} rising clock edges")
        outputs = {"sum": full_add(after)["S"], "carry": full_add(after)["CO"]}
        moved = {"sum": full_add(before)["S"] != outputs["sum"], "carry": full_add(before)["CO"] != outputs["carry"]}
        for net, value in outputs.items():
            if not moved[net]:
                continue
            seen = last_arrival(found[net], start, end, value)
            if seen is None:
                raise StudyError(f"{net} does not reach {value} in cycle {edge} ({label(before, after)})")
            delay = seen - clock[0]
            if arrival[net] is None or delay > arrival[net][0]:
                arrival[net] = (delay, label(before, after))
        finish = last_arrival(found["sum"], start, end, outputs["sum"])
        for pin in INPUTS:
            value = bits(after)[pin]
            if value == bits(before)[pin]:
                continue
            launch = first_arrival(found[pin.lower()], start, end, value)
            if launch is None:
                raise StudyError(f"{pin} does not reach {value} in cycle {edge} ({label(before, after)})")
            if clock_to_q[pin] is None or launch - clock[0] > clock_to_q[pin][0]:
                clock_to_q[pin] = (launch - clock[0], label(before, after))
            if moved["sum"] and (worst[pin] is None or finish - launch > worst[pin][0]):
                worst[pin] = (finish - launch, label(before, after))
    found = {"delay": worst, "arrival": arrival, "clock_to_q": clock_to_q}
    missing = [name for figure in found.values() for name, value in figure.items() if value is None]
    if missing:
        raise StudyError(f"no moving vector for {', '.join(missing)}")
    return found


def energies(times, waves, period, supply):
    """Energy per change of vector in J, each part over its own stage window.

    A supply counts its net charge times VDD. The clock and data sources count only the
    charge they push out, times VDD, as a driver's pull-up would draw it. input_load is
    the charge the logic draws from the input flops' Q, and is part of input_flops.
    """
    windows = stage_windows(period)
    changes = len(VECTORS) - 1

    def charge(name, stage, pushed=False, sign=1):
        values = [sign * value for value in waves[name]]
        return Running(times, positive(values) if pushed else values).between(*windows[stage])

    parts = {
        "data": sum(charge(f"i(v{pin.lower()})", "in", True, -1) for pin in INPUTS),
        "input_flops": charge("i(vpwr_in)", "in"),
        "input_clock": charge("i(vclk_in)", "in", True),
        "input_load": sum(charge(f"i(vq{pin.lower()})", "logic", True) for pin in INPUTS),
        "logic": charge("i(vpwr_logic)", "logic"),
        "output_flops": charge("i(vpwr_out)", "out"),
        "output_clock": charge("i(vclk_out)", "out", True),
    }
    result = {name: value * supply / changes for name, value in parts.items()}
    result["bit"] = sum(result[name] for name in ("input_load", "logic", "output_flops", "output_clock"))
    result["total"] = sum(result[name] for name in ("data", "input_flops", "input_clock", "logic",
                                                     "output_flops", "output_clock"))
    return result


def input_loads(times, waves, period, supply, vectors=VECTORS):
    """Charge each input flop's Q gives the logic in a cycle where it rises, as capacitance in F."""
    loads = {}
    for pin in INPUTS:
        running = Running(times, waves[f"i(vq{pin.lower()})"])
        charges = []
        for edge in range(INPUT_LATENCY, len(vectors) - 1 + INPUT_LATENCY):
            before, after = vectors[edge - INPUT_LATENCY], vectors[edge - INPUT_LATENCY + 1]
            if bits(after)[pin] and not bits(before)[pin]:
                charges.append(running.between(*window(edge, period)))
        if not charges:
            raise StudyError(f"{pin} never rises")
        loads[pin] = {"mean": sum(charges) / len(charges) / supply, "least": min(charges) / supply,
                      "greatest": max(charges) / supply}
    return loads


def figures(text, variant, period, supply):
    times, waves = read_waves(text, full_names(variant), wave_end(period))
    errors = judge(times, waves, period, supply)
    if not passes(errors):
        raise StudyError(f"the figure run at {period * 1e12:g} ps fails: {describe(errors)}")
    return delays(times, waves, period, supply) | {"energy": energies(times, waves, period, supply),
                                                   "load": input_loads(times, waves, period, supply)}


def passes(errors):
    return not any(name in errors for name in OUTPUTS)


def describe(errors):
    return ", ".join(f"{name} wrong at {len(edges)} samples (first before edge {edges[0]})"
                     for name, edges in errors.items())


# READERS

def slower(arrivals):
    """The path whose latest arrival is the greatest."""
    if not arrivals:
        raise StudyError("no path to compare")
    return max(arrivals, key=lambda name: arrivals[name])


def shorter(periods):
    """The variant with the least period."""
    if not periods:
        raise StudyError("no period to compare")
    return min(periods, key=lambda name: periods[name])


def limiting(failures):
    """Outputs wrong at the longest failing period of a bisection, the path that sets the period."""
    if not failures:
        raise StudyError("the bisection has no failing period")
    return sorted(failures[max(failures)])


# AREA

def lef_size(text, macro):
    inside = False
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [macro]:
            break
        elif inside and words[:1] == ["SIZE"]:
            if len(words) != 4 or words[2] != "BY":
                raise StudyError(f"{macro}: cannot read the line {line.strip()}")
            try:
                return float(words[1]), float(words[3])
            except ValueError:
                raise StudyError(f"{macro}: cannot read the line {line.strip()}") from None
    raise StudyError(f"no SIZE for {macro}")


def bit_area(variant, lef_folder=None, kit_lef=None):
    """Area of the cells of one bit in um2, from their LEF sizes."""
    texts = {}
    total = 0.0
    kit_lef = kit_lef or Path(os.environ.get("PDK_ROOT", ""), KIT_LEF)
    for cell in BIT_CELLS[variant]:
        path = Path(kit_lef) if variant == "kit" else Path(lef_folder or LEF, f"{cell}.lef")
        if path not in texts:
            try:
                texts[path] = path.read_text()
            except OSError:
                raise StudyError(f"no LEF {path.name} for {cell}") from None
        width, height = lef_size(texts[path], cell)
        wanted = KIT_HEIGHT if variant == "kit" else HEIGHT
        if abs(height - wanted) > 1e-6:
            raise StudyError(f"{cell} is {height:g} um tall, not {wanted:g} um")
        total += width * height
    return total


# HAND CHECKS
# Figures of the xor variant against the Liberty of our cells. A ratio outside the band
# fails, so a factor of 2 either way is caught.
BAND = (2 / 3, 1.5)
NANO, PICO = 1e-9, 1e-12
XOR, CGEN, FLOP = "hewfet_xor_xnor_1", "hewfet_cgen_1", "hewfet_tspc_dff_1"


def in_band(figure, estimate, band=BAND):
    if not estimate > 0:
        raise StudyError(f"a hand estimate of {estimate:g} is not positive")
    return band[0] <= figure / estimate <= band[1]


def read_liberty(path):
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None


def unquote(value):
    return str(value).strip('"')


def numbers(text):
    words = str(text).translate(str.maketrans("[]\"',\\", "      ")).split()
    try:
        return [float(word) for word in words]
    except ValueError:
        raise StudyError(f"not a list of numbers: {text}") from None


def position(axis, value):
    """Index below and weight for linear interpolation, extrapolating past either end."""
    if len(axis) < 2:
        raise StudyError("a table axis needs two points")
    index = 0
    while index < len(axis) - 2 and value > axis[index + 1]:
        index += 1
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def lookup(table, first, second=None):
    rows = [list(row) for row in table.get_array("values")]
    row, across = position(numbers(table["index_1"]), first)
    if second is None:
        values = rows[0]
        return values[row] + (values[row + 1] - values[row]) * across
    column, down = position(numbers(table["index_2"]), second)

    def along(line):
        return rows[line][column] + (rows[line][column + 1] - rows[line][column]) * down
    return along(row) + (along(row + 1) - along(row)) * across


def cell_group(library, name):
    for cell in library.get_groups("cell"):
        if unquote(cell.args[0]) == name:
            return cell
    raise StudyError(f"the Liberty has no cell {name}")


def pin_group(library, cell, name):
    for pin in cell_group(library, cell).get_groups("pin"):
        if unquote(pin.args[0]) == name:
            return pin
    raise StudyError(f"{cell} has no pin {name} in the Liberty")


def capacitance(library, cell, pin):
    value = pin_group(library, cell, pin).get("capacitance")
    if value is None:
        raise StudyError(f"{cell} {pin} has no capacitance in the Liberty")
    return float(value) * PICO


def group(groups, cell, what, **wanted):
    for item in groups:
        if all((unquote(item[key]) if key in item else None) == value for key, value in wanted.items()):
            return item
    raise StudyError(f"{cell} has no {what} in the Liberty")


def stage(library, cell, related, output, slew, load):
    """Worst delay and worst transition of an arc, in s."""
    timing = group(pin_group(library, cell, output).get_groups("timing"), cell, f"arc {related} to {output}",
                   related_pin=related, when=None)
    worst = [max(lookup(timing.get_groups(f"cell_{edge}")[0], slew / NANO, load / PICO) for edge in ("rise", "fall")),
             max(lookup(timing.get_groups(f"{edge}_transition")[0], slew / NANO, load / PICO)
                 for edge in ("rise", "fall"))]
    return worst[0] * NANO, worst[1] * NANO


def setup(library, cell, clock_slew, data_slew):
    timing = group(pin_group(library, cell, "D").get_groups("timing"), cell, "setup_rising",
                   timing_type="setup_rising")
    return max(lookup(timing.get_groups(f"{edge}_constraint")[0], clock_slew / NANO, data_slew / NANO)
               for edge in ("rise", "fall")) * NANO


def internal(library, cell, output, related, rising, slew, load):
    power = group(pin_group(library, cell, output).get_groups("internal_power"), cell,
                  f"internal power of {output} from {related}", related_pin=related, when=None)
    return lookup(power.get_groups("rise_power" if rising else "fall_power")[0], slew / NANO, load / PICO) * PICO


def input_energy(library, cell, pin, rising, slew, when=None):
    power = group(pin_group(library, cell, pin).get_groups("internal_power"), cell,
                  f"internal power of {pin}", when=when)
    return lookup(power.get_groups("rise_power" if rising else "fall_power")[0], slew / NANO) * PICO


def leakage(library, cell):
    return float(cell_group(library, cell)["cell_leakage_power"]) * NANO


def input_capacitances(library):
    return {"A": capacitance(library, XOR, "A") + capacitance(library, CGEN, "A"),
            "B": capacitance(library, XOR, "B") + capacitance(library, CGEN, "B"),
            "C": capacitance(library, XOR, "B") + capacitance(library, CGEN, "C")}


def period_estimate(library):
    """Clock-to-Q, the slices at their loads and the setup, along the slowest path of the xor variant."""
    loads = input_capacitances(library)
    flop_d = capacitance(library, FLOP, "D")
    arrivals = {}
    for pin in INPUTS:
        clock_to_q, q_slew = stage(library, FLOP, "CLK", "Q", SLEW, loads[pin])
        if pin == "C":
            sum_delay, sum_slew = stage(library, XOR, "B", "X", q_slew, flop_d)
        else:
            p_delay, p_slew = stage(library, XOR, pin, "X", q_slew, capacitance(library, XOR, "A"))
            sum_delay, sum_slew = stage(library, XOR, "A", "X", p_slew, flop_d)
            sum_delay += p_delay
        carry_delay, carry_slew = stage(library, CGEN, pin, "X", q_slew, flop_d)
        arrivals[f"{pin} to sum"] = clock_to_q + sum_delay + setup(library, FLOP, SLEW, sum_slew)
        arrivals[f"{pin} to carry"] = clock_to_q + carry_delay + setup(library, FLOP, SLEW, carry_slew)
    path = max(arrivals, key=arrivals.get)
    return arrivals[path], path


def delay_estimate(library):
    """C to sum of the xor variant: the second XOR-XNOR's B to X at the flip-flop's D."""
    _, q_slew = stage(library, FLOP, "CLK", "Q", SLEW, input_capacitances(library)["C"])
    return stage(library, XOR, "B", "X", q_slew, capacitance(library, FLOP, "D"))[0]


def load_estimate(library):
    """The load on C of the xor variant: XOR-XNOR B and CGEN C."""
    return input_capacitances(library)["C"]


def energy_estimate(library, supply, period, vectors=VECTORS):
    """Energy per change of vector of the whole xor bench from the Liberty, glitches left out.

    The Liberty's input energies hold what each input source delivers, which nets to about
    nothing over a rise and a fall. The bench counts VDD times the charge that the clock and
    data sources push out, so C V^2 of CLK is added every cycle and of D where it rises.
    """
    loads = input_capacitances(library)
    flop_d, flop_clock = capacitance(library, FLOP, "D"), capacitance(library, FLOP, "CLK")
    p_load, unloaded = capacitance(library, XOR, "A"), 0.0005 * PICO
    slews = {pin: stage(library, FLOP, "CLK", "Q", SLEW, loads[pin])[1] for pin in INPUTS}
    swing = supply ** 2

    def flop(value, before, load):
        energy = input_energy(library, FLOP, "CLK", True, SLEW, "D" if value else "!D")
        energy += input_energy(library, FLOP, "CLK", False, SLEW, "D" if value else "!D") + flop_clock * swing
        if value != before:
            energy += internal(library, FLOP, "Q", "CLK", bool(value), SLEW, load) + value * load * swing
        return energy

    def xor_event(related, rising, slew, load):
        return (internal(library, XOR, "X", related, rising, slew, load)
                + internal(library, XOR, "XN", related, not rising, slew, unloaded) + rising * load * swing)

    p_slew = stage(library, XOR, "A", "X", slews["A"], p_load)[1]
    d_slew = stage(library, XOR, "A", "X", p_slew, flop_d)[1]
    total = 0.0
    for before, after in zip(vectors, vectors[1:]):
        old, new = bits(before), bits(after)
        moved = [pin for pin in INPUTS if old[pin] != new[pin]]

        # INPUT FLOPS AND DATA
        for pin in INPUTS:
            total += flop(new[pin], old[pin], loads[pin])
            if pin in moved:
                total += input_energy(library, FLOP, "D", bool(new[pin]), SLEW) + new[pin] * flop_d * swing

        # LOGIC
        if old["A"] ^ old["B"] != new["A"] ^ new["B"]:
            related = "A" if "A" in moved else "B"
            total += xor_event(related, bool(new["A"] ^ new["B"]), slews[related], p_load)
        captured, capturing = full_add(before), full_add(after)
        if captured["S"] != capturing["S"]:
            # C moves the second XOR-XNOR's B, otherwise P moves its A
            if "C" in moved:
                total += xor_event("B", bool(capturing["S"]), slews["C"], flop_d)
            else:
                total += xor_event("A", bool(capturing["S"]), p_slew, flop_d)
        if captured["CO"] != capturing["CO"]:
            total += internal(library, CGEN, "X", moved[0], bool(capturing["CO"]), slews[moved[0]], flop_d)
            total += capturing["CO"] * flop_d * swing

        # OUTPUT FLOPS
        for name in OUTPUTS:
            if captured[name] != capturing[name]:
                total += input_energy(library, FLOP, "D", bool(capturing[name]), d_slew)
            total += flop(capturing[name], captured[name], unloaded)
    leaking = 5 * leakage(library, FLOP) + 2 * leakage(library, XOR) + leakage(library, CGEN)
    return total / (len(vectors) - 1) + leaking * period


def stored(corner_name, folder=None):
    path = Path(folder or BUILD / "xor" / corner_name, "figures.json")
    try:
        result = json.loads(path.read_text())
    except OSError:
        raise StudyError(f"no {path.name} for xor at {corner_name}; run that variant first") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path.name} for xor at {corner_name} is not JSON: {error}") from None
    try:
        figures_at = result["figures"]
        return {"period": number("period_ps", str(result["period_ps"])) * PICO,
                "figure_period": number("bracket_ps", str(result["bracket_ps"][1])) * PICO,
                "delay": number("delay C", str(figures_at["delay"]["C"][0])),
                "load": number("load C", str(figures_at["load"]["C"]["mean"])),
                "energy": number("energy total", str(figures_at["energy"]["total"]))}
    except (KeyError, IndexError, TypeError) as error:
        raise StudyError(f"{path.name} for xor at {corner_name} lacks {error}") from None
    except NgspiceError as error:
        raise StudyError(f"{path.name} for xor at {corner_name}: {error}") from None


def check(corner_name, folder=None, liberty=None):
    """Lines comparing each kind of figure with its hand estimate, and whether every one is in the band."""
    liberty = Path(liberty or LIBERTY / f"hewfet__{corner_name}.lib")
    figures_at = stored(corner_name, folder)
    library = read_liberty(liberty)
    period, path = period_estimate(library)
    rows = [
        ("period", figures_at["period"], period, 1e12, "ps", f"clock-to-Q, slices and setup, {path}"),
        ("delay C to sum", figures_at["delay"], delay_estimate(library), 1e12, "ps", "XOR-XNOR B to X at D"),
        ("load on C", figures_at["load"], load_estimate(library), 1e15, "fF", "XOR-XNOR B and CGEN C pins"),
        ("energy per vector", figures_at["energy"],
         energy_estimate(library, CORNERS[corner_name].supply, figures_at["figure_period"]), 1e15, "fJ",
         "Liberty internal energy, C V^2 and leakage"),
    ]
    lines, passed = [f"xor at {corner_name} against {liberty.name}"], True
    for name, figure, estimate, scale, unit, how in rows:
        good = in_band(figure, estimate)
        passed &= good
        lines.append(f"  {name}: {figure * scale:.2f} {unit} against {estimate * scale:.2f} {unit} by hand ({how}), "
                     f"ratio {figure / estimate:.2f}, {'pass' if good else 'FAIL'}")
    return lines, passed


# RUN

def run(variant, corner_name, stand_ins=(), steps=STEPS, folder=None):
    corner = CORNERS[corner_name]
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        models(pdk_root)
    except NgspiceError as error:
        raise StudyError(str(error)) from None
    folder = Path(folder or BUILD / variant / corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    paths = netlists(variant, folder, stand_ins)
    short, long = BRACKETS[corner_name]
    result = {"variant": variant, "corner": corner_name, "bracket_ps": [short * 1e12, long * 1e12],
              "steps": steps, "launch": LAUNCH, "slew_ps": SLEW * 1e12,
              "netlists": {cell: ("schematic stand-in " if cell in stand_ins else "extracted ") + path.name
                           for cell, path in paths.items()}}
    trace, failures, off_rail = [], {}, {}

    def evaluate(session, period):
        names = full_names(variant) if period == long else JUDGED
        _, text = session.run([f"alterparam period={period * 1e12:.9g}p", "reset"], names,
                              stop_time(period), MAX_STEP)
        times, waves = read_waves(text, names, wave_end(period))
        errors = judge(times, waves, period, corner.supply)
        passed = passes(errors)
        if period == long and passed:
            result["figures"] = figures(text, variant, period, corner.supply)
        if passed:
            off_rail[period] = {name: edges for name, edges in errors.items() if name in INPUTS}
        else:
            failures[period] = {name: edges for name, edges in errors.items() if name in OUTPUTS}
        trace.append(f"{period * 1e12:9.3f} ps {'pass' if passed else 'fail'}"
                     + (f", {describe(errors)}" if errors else ""))
        return {"period": passed}

    try:
        with Session(folder, deck(variant, corner_name, paths, pdk_root, long)) as session:
            least = bisect(lambda offsets: evaluate(session, offsets["period"]), {"period": (short, long)},
                           steps)["period"]
            result["transients"] = session.transients
    except NgspiceError as error:
        raise StudyError(str(error)) from None
    finally:
        (folder / "steps.txt").write_text("".join(line + "\n" for line in trace))

    result["period_ps"] = least * 1e12
    result["resolution_ps"] = (long - short) / 2 ** steps * 1e12
    result["limited_by"] = limiting(failures)
    result["input_off_rail"] = {name: len(edges) for name, edges in off_rail[least].items()}
    return result


def report(result):
    lines = [f"{result['variant']} at {result['corner']}"]
    lines += [f"  netlist {cell}: {source}" for cell, source in result["netlists"].items()]
    lines.append(f"  period_ps = {result['period_ps']:.1f} (bisection step {result['resolution_ps']:.2f} ps, "
                 f"{result['transients']} transients, {result['wall_s']:.0f} s wall)")
    lines.append(f"  limited_by = {' '.join(result['limited_by'])} (wrong at the longest failing period)")
    off_rail = ", ".join(f"{name} at {count} samples" for name, count in result["input_off_rail"].items())
    lines.append(f"  input_q_off_rail = {off_rail or 'none'} (input flops at the shortest passing period)")
    figures_at = result["figures"]
    lines.append(f"  figure_period_ps = {result['bracket_ps'][1]:g} (delays, energy and loads)")
    for pin in INPUTS:
        delay, vector = figures_at["clock_to_q"][pin]
        lines.append(f"  clk_to_{pin}_ps = {delay * 1e12:.1f} ({vector})")
    for pin in INPUTS:
        delay, vector = figures_at["delay"][pin]
        lines.append(f"  delay_{pin}_to_sum_ps = {delay * 1e12:.1f} ({vector})")
    for net in ("sum", "carry"):
        delay, vector = figures_at["arrival"][net]
        lines.append(f"  clk_to_{net}_ps = {delay * 1e12:.1f} ({vector})")
    arrivals = {net: value[0] for net, value in figures_at["arrival"].items()}
    lines.append(f"  slower_path = {slower(arrivals)}")
    for name, value in figures_at["energy"].items():
        lines.append(f"  energy_{name}_fj = {value * 1e15:.2f}")
    for pin in INPUTS:
        load = figures_at["load"][pin]
        lines.append(f"  load_{pin}_ff = {load['mean'] * 1e15:.2f} (rising cycles {load['least'] * 1e15:.2f} "
                     f"to {load['greatest'] * 1e15:.2f})")
    area = result.get("area_um2")
    counted = " ".join(cell.replace("sky130_fd_sc_hd__", "").replace("hewfet_", "") for cell in result["area_cells"])
    lines.append(f"  area_um2 = {area:.2f} ({counted}, from {result['lef']})" if area is not None
                 else f"  area_um2 = missing: {result['area_error']}")
    return "\n".join(lines)


def stored_results():
    """Every run whose figures.json is under the build folder, by variant and corner."""
    results = {}
    for variant in VARIANTS:
        for corner in STUDY_CORNERS:
            path = BUILD / variant / corner / "figures.json"
            if not path.is_file():
                continue
            try:
                results[variant, corner] = json.loads(path.read_text())
                report(results[variant, corner])
            except json.JSONDecodeError as error:
                raise StudyError(f"{variant} at {corner}: figures.json is not JSON: {error}") from None
            except (KeyError, IndexError, TypeError, ValueError) as error:
                raise StudyError(f"{variant} at {corner}: figures.json lacks {error}") from None
    return results


def comparison(results):
    lines = []
    for corner in dict.fromkeys(corner for _, corner in results):
        periods = {variant: result["period_ps"] for (variant, at), result in results.items() if at == corner}
        if len(periods) > 1:
            lines.append(f"{corner}: shortest period {shorter(periods)}")
        if "kit" in periods:
            lines += [f"{corner}: {variant} period / kit period = {period / periods['kit']:.3f}"
                      for variant, period in periods.items() if variant != "kit"]
    return "\n".join(lines)


def serialise(result):
    def convert(value):
        if isinstance(value, tuple):
            return list(value)
        if isinstance(value, dict):
            return {key: convert(item) for key, item in value.items()}
        return value
    return json.dumps(convert(result), indent=2) + "\n"


def one(variant, corner_name, stand_ins, steps, lef_folder=None):
    began = time.monotonic()
    result = run(variant, corner_name, stand_ins, steps)
    result["wall_s"] = round(time.monotonic() - began, 1)
    result["area_cells"] = BIT_CELLS[variant]
    result["lef"] = "the kit's LEF" if variant == "kit" else str(lef_folder or LEF.relative_to(ROOT))
    try:
        result["area_um2"] = bit_area(variant, lef_folder)
    except StudyError as error:
        result["area_um2"] = None
        result["area_error"] = str(error)
    folder = BUILD / variant / corner_name
    (folder / "figures.json").write_text(serialise(result))
    (folder / "report.txt").write_text(report(result) + "\n")
    return result


def checked(corners):
    failures, text = [], []
    for corner in corners:
        try:
            lines, passed = check(corner)
        except StudyError as error:
            failures.append(f"check at {corner}: {error}")
            continue
        text += lines
        if not passed:
            failures.append(f"check at {corner}: a figure is outside {BAND[0]:.2f} to {BAND[1]:.2f} of its estimate")
    if text:
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / "check.txt").write_text("\n".join(text) + "\n")
        print("\n".join(text))
    if failures:
        sys.exit("\n".join(failures))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/study/sum_path.py",
                                     description="Shortest clock period, delays, energy, load on C and area "
                                                 "of a registered 3:2 bit with each sum path.")
    parser.add_argument("--variant", action="append", choices=VARIANTS)
    parser.add_argument("--corner", action="append", choices=STUDY_CORNERS)
    parser.add_argument("--all", action="store_true", help="every variant at every corner")
    parser.add_argument("--stand-in", action="append", default=[], choices=STAND_INS, metavar="CELL",
                        help="simulate cells/CELL.cdl in place of the extracted netlist")
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at a time")
    parser.add_argument("--lef", metavar="FOLDER", help="LEF folder of our cells (default lef)")
    parser.add_argument("--check", action="store_true",
                        help="compare the stored figures of the xor variant with hand estimates from the Liberty")
    options = parser.parse_args(arguments)
    if options.check:
        checked(options.corner or [STUDY_CORNERS[0]])
        return
    if options.all:
        options.variant, options.corner = list(VARIANTS), list(STUDY_CORNERS)
    if not options.variant or not options.corner:
        parser.error("give --variant and --corner, or --all")
    if options.jobs < 1 or options.steps < 1:
        parser.error("--jobs and --steps take 1 or more")

    runs = [(variant, corner) for variant in options.variant for corner in options.corner]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {key: pool.submit(one, *key, tuple(options.stand_in), options.steps, options.lef) for key in runs}
    results, failures = {}, []
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except (StudyError, NgspiceError) as error:
            failures.append(f"{key[0]} at {key[1]}: {error}")
    print("\n".join(report(result) for result in results.values()))
    try:
        every = stored_results()
        print(comparison(every))
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / "summary.txt").write_text("\n".join([*(report(result) for result in every.values()),
                                                      comparison(every)]) + "\n")
    except StudyError as error:
        failures.append(str(error))
    failures += [f"{variant} at {corner}: area {result['area_error']}"
                 for (variant, corner), result in results.items() if result["area_um2"] is None]
    if failures:
        sys.exit("\n".join(failures))


if __name__ == "__main__":
    main()
