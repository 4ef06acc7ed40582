import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from . import flop_timing as timing
from . import ngspice
from .flop_timing import TimingError, bisect, captures, crossing, integral, on_rail, parse_measures, parse_waves
from .ngspice import CORNERS

NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9

# AXES
# Record units: ns for slews, pF for loads. Slews are 20-80% times of a straight ramp.
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)      # the kit's hd points
LOADS = (0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058)
MAX_CLOCK_SLEW = 0.282311       # slowest hd CLK slew that works at tt and ss, doc/notes/tspc.md
CLOCK_SLEWS = tuple(slew for slew in SLEWS if slew <= MAX_CLOCK_SLEW)
CONSTRAINT_CLOCK_SLEWS = (CLOCK_SLEWS[0], CLOCK_SLEWS[2], CLOCK_SLEWS[-1])
CONSTRAINT_DATA_SLEWS = (0.01, 0.5, 1.5)
DATA_SLEWS = SLEWS
DATA_MAX_TRANSITION = 1.5
CAPACITANCE_SLEW = 0.0531329    # pin capacitance is taken at this slew
CONSTRAINT_LOAD = timing.LOAD   # F, on Q in the setup, hold and pulse width runs

# TIMELINE (s)
# Every run primes Q with the old value at a first rising edge, measures at a second and
# watches Q until a third. Each copy of the cell has its own sources, so the edges share
# their 50% points and differ only in ramp. Q also starts at the old value by .ic, because
# at 162 fF a Q that had to switch at a 1 ns priming pulse kept its old value, and one
# given a longer pulse was still settling at the measured edge.
START = 0.2e-9                  # first ramp start
SETTLE = 0.5e-9                 # quiet time after an edge before D may move
PRIME_HIGH = 1.0e-9
LOW_BEFORE = 1.0e-9             # least low phase before the measured edge
AFTER_HIGH = 1.5e-9              # at least the long end of a high pulse
AFTER_LOW = 1.2e-9
GAP = 0.1e-9                    # after D has moved in a low pulse run
CLOCK_TO_Q_HIGH = 5e-9          # Q reaches 80% at 162 fF within about 4.4 ns at ss
CLOCK_TO_Q_LOW = 1.2e-9
DATA_SETTLE = 1e-9              # after each D ramp of the input power runs

# BRACKETS (s)
# Setup is CLK 50% less D 50%, hold is D 50% of the return less CLK 50%, as in flop_timing.
# The ends grow with the ramps, so a slow D is still wholly before the edge at the long end.
# In a hold run D takes the new value HOLD_LEAD plus its ramp before the edge, so the new
# value is whole before the edge; at the short end D is back after a pulse of HOLD_NARROWEST.
SETUP_SHORT, SETUP_LONG = 0.5e-9, 1.0e-9
HOLD_LEAD, HOLD_LONG = 1.0e-9, 0.5e-9
HOLD_NARROWEST = 0.1e-9
PULSE_BRACKET = (20e-12, 1.5e-9)    # 50% widths; a pulse under its ramp peaks short of the rail
STEPS = timing.STEPS
PULSE_STEPS = 9                 # 2.9 ps

# STEPS AND WINDOWS
# A max step of 10 ps moves clock-to-Q by 0.4 ps and setup by up to 5 ps against 5 ps steps.
# At 20 ps the setup of D falling at the slowest CLK moved by 21 ps.
MAX_STEP = 10e-12
# Floating nodes (b, f, and y while CLK is high) drift for tens of microseconds after an
# edge, so leakage is averaged over the last 10 us of a 100 us run. At ss that equals the
# DC operating point in every state. Trapezoidal integration rings on the capacitor
# currents over steps this long, so the leakage run uses Gear.
LEAKAGE_STOP = 100e-6
LEAKAGE_AVERAGE = 10e-6
LEAKAGE_STEP = 20e-9
LEAKAGE_OPTIONS = (".options method=gear",)

AGREEMENT = timing.AGREEMENT
SLACK = 1e-12                   # ngspice may end a run this far short of the stop time asked for
REASONABLE = 2.0                # the slew study's clock-to-Q against that of the sharpest slew

VALUES = timing.VALUES          # rise: D carries 1 into the measured edge, fall: 0
STATES = tuple((clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1))


def when(clock, data, stored):
    return "&".join(("" if level else "!") + pin for pin, level in (("CLK", clock), ("D", data), ("Q", stored)))


def ramp(slew):
    """0-100% time (s) of the straight ramp of a table slew (ns)."""
    return slew * NS / timing.SLEW_SPAN


# WAVEFORMS

def wave(first, edges):
    """PWL points (time, level from 0 to 1) from a first level and (50% time, level, ramp) edges.

    An edge that starts before the previous one ends meets it where the two ramps cross,
    so a pulse narrower than its ramps keeps its 50% width and peaks short of the rail.
    """
    points = [(0.0, float(first))]
    for middle, level, length in edges:
        start, end = middle - length / 2, middle + length / 2
        if start <= 0:
            raise TimingError(f"an edge at {middle * 1e9:.4f} ns starts before time zero")
        if start > points[-1][0]:
            points.append((start, points[-1][1]))
        else:
            (left, low), (right, high) = points[-2], points[-1]
            if start <= left:
                raise TimingError(f"the edge at {middle * 1e9:.4f} ns overlaps more than one edge")
            before = (high - low) / (right - left)
            after = (level - high) / (end - start)
            if before == after:
                raise TimingError(f"the edge at {middle * 1e9:.4f} ns runs parallel to the edge it overlaps")
            moment = (high - low + before * left - after * start) / (before - after)
            if not left < moment < end:
                raise TimingError(f"the edge at {middle * 1e9:.4f} ns overlaps more than one edge")
            points[-1] = (moment, low + before * (moment - left))
        points.append((end, float(level)))
    return tuple(points)


def pwl(points, supply):
    return [f"{timing.spice_time(moment)} {level * supply:.9g}" for moment, level in points]


def alter(source_name, points, supply):
    values = " ".join(f"{moment:.12g} {level * supply:.9g}" for moment, level in points)
    return f"alter @{source_name}[pwl] = [ {values} ]"


@dataclass(frozen=True)
class Timeline:
    prime: float                # 50% points of the three rising edges and the fall after the measured one
    measured: float
    high: float
    low: float

    @property
    def fall(self):
        return self.measured + self.high

    @property
    def next(self):
        return self.fall + self.low


@dataclass(frozen=True)
class Window:
    """What flop_timing.captures reads: Q is judged from edge_start to window_end."""
    supply: float
    edge_start: float
    window_end: float


def clock_wave(line, clock_ramp, high=None, low=None):
    """CLK of a run: the priming pulse, the measured edge and the next, with an optional narrow pulse."""
    fall_after = line.measured + (high if high is not None else line.high)
    if low is None:
        edges = [(line.prime, 1), (line.prime + PRIME_HIGH, 0)]
    else:
        edges = [(line.prime, 1), (line.measured - low, 0)]
    edges += [(line.measured, 1), (fall_after, 0), (line.next, 1)]
    return wave(0, [(moment, level, clock_ramp) for moment, level in edges])


# DECK

@dataclass(frozen=True)
class Copy:
    name: str                   # lower case, as ngspice names its vectors
    clock: tuple
    data: tuple
    load: float                 # F


def deck(netlist, cell, ports, corner_name, copies, pdk_root, title, options=()):
    corner = CORNERS[corner_name]
    lines = [
        f"* {title}",
        f".lib {Path(pdk_root, timing.MODELS)} {corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temperature:g}",
        *options,
        "",
        "VGND vgnd 0 0",
    ]
    for copy in copies:
        name = copy.name
        nets = {"CLK": f"clk_{name}", "D": f"d_{name}", "Q": f"q_{name}", "VPWR": f"vpwr_{name}",
                "VPB": f"vpwr_{name}", "VGND": "vgnd", "VNB": "vgnd"}
        lines += [
            "",
            f"* COPY {name.upper()}",
            f"VPWR_{name} vpwr_{name} 0 {corner.supply:g}",
            timing.source(f"VCLK_{name}", f"clk_{name} 0", pwl(copy.clock, corner.supply)),
            timing.source(f"VD_{name}", f"d_{name} 0", pwl(copy.data, corner.supply)),
            f"X{name} {' '.join(nets[port.upper()] for port in ports)} {cell}",
            f"CLOAD_{name} q_{name} 0 {copy.load * 1e15:.9g}f",
            f".ic v(q_{name})={copy.data[0][1] * corner.supply:g}",
        ]
    return "\n".join(lines + ["", ".end"]) + "\n"


def voltages(names):
    return [f"v({net}_{name})" for name in names for net in ("clk", "d", "q")]


def currents(names):
    return [f"i({source}_{name})" for name in names for source in ("vpwr", "vclk", "vd")]


def session(netlist, cell, corner_name, folder, copies, title, options=()):
    pdk_root = os.environ.get("PDK_ROOT")
    ngspice.models(pdk_root)
    ports = timing.subcircuit_ports(netlist, cell)
    return timing.Session(folder, deck(netlist, cell, ports, corner_name, copies, pdk_root, title, options))


def title(cell, job, corner_name):
    return f"{cell} {job} at {corner_name}, written by hewfet.flop_tables"


# WAVEFORM FIGURES

def delivered(times, waves, name, supply, start, end):
    """Energy that VPWR and the CLK and D sources deliver to one copy from start to end (J)."""
    power = [-(supply * pwr + clock * clock_current + data * data_current)
             for pwr, clock, clock_current, data, data_current in zip(
                 waves[f"i(vpwr_{name})"], waves[f"v(clk_{name})"], waves[f"i(vclk_{name})"],
                 waves[f"v(d_{name})"], waves[f"i(vd_{name})"])]
    return integral(times, power, start, end)


def charge(times, waves, name, pin, start, end):
    """Charge that the source of an input pin delivers to one copy from start to end (C)."""
    return -integral(times, waves[f"i(v{pin}_{name})"], start, end)


def transition(times, levels, rising, after, supply):
    low, high = 0.2 * supply, 0.8 * supply
    if rising:
        return crossing(times, levels, high, True, after) - crossing(times, levels, low, True, after)
    return crossing(times, levels, low, False, after) - crossing(times, levels, high, False, after)


def steady(times, levels, value, supply, start, end):
    """The level stays within the rail margin of its value from start to end."""
    return all(on_rail(level, value, supply) for moment, level in zip(times, levels) if start <= moment <= end)


def event(energy, window, before, after, load=0.0):
    """An input or clock event for merge: energy in pJ, window in ns, leakage states by Liberty when."""
    return {"energy": energy / PJ, "window": window / NS, "before": when(*before), "after": when(*after),
            "load": load / PJ}


# TIMING

def timed(job, function, folder, *arguments):
    """A job's result, named, with its wall and Python seconds, which also go to time.txt."""
    started, cpu = time.monotonic(), time.thread_time()
    result = function(*arguments)
    seconds = {"wall": time.monotonic() - started, "python": time.thread_time() - cpu}
    result |= {"job": job, "seconds": seconds}
    lines = [f"# hewfet.flop_tables {job} ({function.__name__}), seconds",
             *(f"{name} = {value:.2f}" for name, value in seconds.items())]
    Path(folder, "time.txt").write_text("\n".join(lines) + "\n")
    return result


# CLOCK TO Q
# One copy for each load and data value, and one for each value with Q kept, run once for
# each CLK slew with the sources altered in between.

def clock_to_q_line(clock_ramp):
    prime = START + clock_ramp / 2
    relaxed = SETUP_LONG + clock_ramp               # D's 50% point before the edge, D and CLK alike
    before = max(PRIME_HIGH + clock_ramp + LOW_BEFORE, clock_ramp + SETTLE + relaxed + clock_ramp / 2)
    return Timeline(prime, prime + before, CLOCK_TO_Q_HIGH, CLOCK_TO_Q_LOW)


def clock_to_q_copies(line, slew, loads):
    """Copies that switch Q at every load and copies that keep Q, at one CLK slew (ns).

    D moves with the ramp of CLK, SETUP_LONG plus that ramp before the edge.
    """
    clock_ramp = ramp(slew)
    clock = clock_wave(line, clock_ramp)
    switching, keeping = [], []
    for value in (1, 0):
        data = wave(1 - value, [(line.measured - SETUP_LONG - clock_ramp, value, clock_ramp)])
        switching += [Copy(f"s{value}_{column}", clock, data, load * PF) for column, load in enumerate(loads)]
        keeping.append(Copy(f"k{value}", clock, wave(value, []), loads[0] * PF))
    return switching, keeping


def copy_value(copy):
    return int(copy.name[1])


def clock_to_q_measures(line, copies, supply, clock_ramp):
    half = f"{supply / 2:g}"
    start = timing.spice_time(line.measured - clock_ramp / 2)
    return [f"meas tran cq_{copy.name} trig v(clk_{copy.name}) val={half} rise=1 td={start} "
            f"targ v(q_{copy.name}) val={half} {'rise' if copy_value(copy) else 'fall'}=1 td={start}"
            for copy in copies]


def clock_to_q_figures(text, answer, line, switching, keeping, supply, clock_ramp):
    """Delay, slew and energy of every switching copy, CLK's events and charge on the keeping copies."""
    names = [copy.name for copy in switching + keeping]
    edge_start, fall_start, end = (moment - clock_ramp / 2 for moment in (line.measured, line.fall, line.next))
    times, waves = parse_waves(text, voltages(names) + currents(names), end)
    measured = parse_measures(answer, [f"cq_{copy.name}" for copy in switching])
    window = Window(supply, edge_start, end)
    half = supply / 2
    figures = {}

    for copy in switching:
        name, value = copy.name, copy_value(copy)
        q = waves[f"v(q_{name})"]
        if not captures(times, q, value, window):
            raise TimingError(f"{name}: Q does not capture {value} and hold it to the next edge")
        delay = crossing(times, q, half, bool(value), edge_start) - crossing(
            times, waves[f"v(clk_{name})"], half, True, edge_start)
        if abs(delay - measured[f"cq_{name}"]) > AGREEMENT:
            raise TimingError(f"{name}: clock-to-Q is {delay * 1e12:.2f} ps on the waveform but "
                              f"{measured[f'cq_{name}'] * 1e12:.2f} ps by ngspice's measure")
        # A Q still settling at a large load is charged for the swing it has made
        swing = timing.level_at(times, q, fall_start) - timing.level_at(times, q, edge_start)
        load = copy.load * supply * swing if value else 0.0
        figures[name] = {
            "delay": delay / NS,
            "transition": transition(times, q, bool(value), edge_start, supply) / NS,
            "event": event(delivered(times, waves, name, supply, edge_start, fall_start), fall_start - edge_start,
                           (0, value, 1 - value), (1, value, value), load),
        }

    for copy in keeping:
        name, value = copy.name, copy_value(copy)
        if not steady(times, waves[f"v(q_{name})"], value, supply, line.prime + PRIME_HIGH, end):
            raise TimingError(f"{name}: Q leaves {value} while D holds it")
        figures[name] = {
            "rise": event(delivered(times, waves, name, supply, edge_start, fall_start), fall_start - edge_start,
                          (0, value, value), (1, value, value)),
            "fall": event(delivered(times, waves, name, supply, fall_start, end), end - fall_start,
                          (1, value, value), (0, value, value)),
            "rise_capacitance": charge(times, waves, name, "clk", edge_start, fall_start) / supply / PF,
            "fall_capacitance": -charge(times, waves, name, "clk", fall_start, end) / supply / PF,
        }
    return figures


def rewave(copies, supply):
    """alter commands that give each copy its CLK and D."""
    return [command for copy in copies for command in (alter(f"vclk_{copy.name}", copy.clock, supply),
                                                       alter(f"vd_{copy.name}", copy.data, supply))]


def clock_to_q_tables(netlist, cell, corner_name, folder):
    """Clock-to-Q tables over CLOCK_SLEWS and LOADS, energy events and CLK's pin capacitance."""
    supply = CORNERS[corner_name].supply
    rows = []
    first = clock_to_q_copies(clock_to_q_line(ramp(CLOCK_SLEWS[0])), CLOCK_SLEWS[0], LOADS)
    with session(netlist, cell, corner_name, folder, first[0] + first[1], title(cell, "clk_to_q", corner_name)) as run:
        for slew in CLOCK_SLEWS:
            line = clock_to_q_line(ramp(slew))
            switching, keeping = clock_to_q_copies(line, slew, LOADS)
            names = [copy.name for copy in switching + keeping]
            answer, text = run.run(["destroy all", *rewave(switching + keeping, supply)],
                                   voltages(names) + currents(names), line.next, MAX_STEP,
                                   clock_to_q_measures(line, switching, supply, ramp(slew)))
            rows.append(clock_to_q_figures(text, answer, line, switching, keeping, supply, ramp(slew)))

    def table(value, key):
        return [[row[f"s{value}_{column}"][key] for column in range(len(LOADS))] for row in rows]

    def kept(key):
        return {str(value): [row[f"k{value}"][key] for row in rows] for value in (0, 1)}

    at = rows[CLOCK_SLEWS.index(CAPACITANCE_SLEW)]
    result = {
        "cell_rise": table(1, "delay"), "cell_fall": table(0, "delay"),
        "rise_transition": table(1, "transition"), "fall_transition": table(0, "transition"),
        "rise_events": table(1, "event"), "fall_events": table(0, "event"),
        "clock_rise_events": kept("rise"), "clock_fall_events": kept("fall"),
        "clock_capacitance": {edge: {f"D={value}": at[f"k{value}"][f"{edge}_capacitance"] for value in (0, 1)}
                              for edge in ("rise", "fall")},
    }
    return result


# SETUP, HOLD AND PULSE WIDTH
# A search process holds one copy for each track of a set and runs its sets one after the
# other, each with its own timeline, by altering the sources.

@dataclass(frozen=True)
class Track:
    name: str
    kind: str                   # setup, hold, high or low
    value: int                  # the value D carries into the measured edge
    clock_slew: float           # ns
    data_slew: float            # ns

    @property
    def clock_ramp(self):
        return ramp(self.clock_slew)

    @property
    def data_ramp(self):
        return ramp(self.data_slew)

    @property
    def bracket(self):
        clock, data = self.clock_ramp / 2, self.data_ramp / 2
        if self.kind == "setup":
            return (-(SETUP_SHORT + data), SETUP_LONG + data + clock)
        if self.kind == "hold":
            return (-(self.lead - HOLD_NARROWEST), HOLD_LONG + data + clock)
        return PULSE_BRACKET

    @property
    def lead(self):
        """D's 50% point before the measured edge at a relaxed setup; a hold pulse starts earlier."""
        if self.kind == "hold":
            return HOLD_LEAD + self.clock_ramp / 2 + self.data_ramp
        return SETUP_LONG + (self.data_ramp + self.clock_ramp) / 2

    def ahead(self):
        """Time the track needs between the first moment D may move and the measured edge."""
        if self.kind == "low":
            return self.data_ramp + GAP + PULSE_BRACKET[1] + self.clock_ramp / 2
        if self.kind == "setup":
            return self.bracket[1] + self.data_ramp / 2
        return self.lead + self.data_ramp / 2


def search_line(tracks):
    longest = max(track.clock_ramp for track in tracks)
    prime = START + longest / 2
    settled = longest / 2 + SETTLE
    before = max([PRIME_HIGH + longest + LOW_BEFORE] + [settled + track.ahead() for track in tracks])
    return Timeline(prime, prime + before, AFTER_HIGH, AFTER_LOW)


def track_waves(track, line, offset):
    """CLK and D of a track at an offset (setup or hold) or width (high or low pulse)."""
    old, new = 1 - track.value, track.value
    clock, data = track.clock_ramp, track.data_ramp
    if track.kind == "setup":
        return clock_wave(line, clock), wave(old, [(line.measured - offset, new, data)])
    if track.kind == "hold":
        return clock_wave(line, clock), wave(old, [(line.measured - track.lead, new, data),
                                                   (line.measured + offset, old, data)])
    if track.kind == "high":
        return clock_wave(line, clock, high=offset), wave(old, [(line.measured - track.lead, new, data)])
    if track.kind == "low":
        # D moves in the high phase after the priming edge, so the low pulse alone lets it in
        moved = line.prime + clock / 2 + SETTLE + data / 2
        return clock_wave(line, clock, low=offset), wave(old, [(moved, new, data)])
    raise TimingError(f"no waveforms for a {track.kind} track")


def offset_on_wave(times, waves, track, copy, line, supply):
    """Setup, hold or pulse width of a track, read from the 50% points of its copy's CLK and D."""
    half = supply / 2
    clock, data = waves[f"v(clk_{copy})"], waves[f"v(d_{copy})"]
    edge = crossing(times, clock, half, True, line.measured - track.clock_ramp / 2)
    if track.kind == "setup":
        return edge - crossing(times, data, half, bool(track.value), 0.0)
    if track.kind == "hold":
        arrival = crossing(times, data, half, bool(track.value), 0.0)
        return crossing(times, data, half, not track.value, arrival) - edge
    if track.kind == "high":
        return crossing(times, clock, half, False, edge) - edge
    return edge - crossing(times, clock, half, False, line.prime)


def window_of(track, line, supply):
    return Window(supply, line.measured - track.clock_ramp / 2, line.next - track.clock_ramp / 2)


def track_delay(times, waves, track, copy, line, supply):
    start, half = line.measured - track.clock_ramp / 2, supply / 2
    return (crossing(times, waves[f"v(q_{copy})"], half, bool(track.value), start)
            - crossing(times, waves[f"v(clk_{copy})"], half, True, start))


def judge(text, tracks, copies, offsets, line, supply, limits=None):
    """Pass or fail of every track in one waveform file, after checking each offset on the wave.

    copies names the copy that runs each track. With limits, a track that captures passes only
    if its Q arrives no later than its limit.
    """
    end = max(window_of(track, line, supply).window_end for track in tracks)
    times, waves = parse_waves(text, voltages(copies), end)
    passes = {}
    for track, copy in zip(tracks, copies):
        seen = offset_on_wave(times, waves, track, copy, line, supply)
        if abs(seen - offsets[track.name]) > AGREEMENT:
            raise TimingError(f"{track.name}: the waveform shows {seen * 1e12:.2f} ps, "
                              f"not {offsets[track.name] * 1e12:.2f} ps")
        passed = captures(times, waves[f"v(q_{copy})"], track.value, window_of(track, line, supply))
        if passed and limits is not None:
            passed = track_delay(times, waves, track, copy, line, supply) <= limits[track.name]
        passes[track.name] = passed
    return passes


def push_out_limits(text, tracks, copies, offsets, line, supply):
    """Latest passing arrival of each track, from a run at relaxed offsets that must pass."""
    passes = judge(text, tracks, copies, offsets, line, supply)
    failing = sorted(name for name, passed in passes.items() if not passed)
    if failing:
        raise TimingError(f"the long end of the bracket fails: {', '.join(failing)}")
    times, waves = parse_waves(text, voltages(copies), max(window_of(track, line, supply).window_end
                                                           for track in tracks))
    return {track.name: timing.PUSH_OUT * track_delay(times, waves, track, copy, line, supply)
            for track, copy in zip(tracks, copies)}


def search_copies(tracks, line):
    return [Copy(f"c{index}", *track_waves(track, line, track.bracket[1]), CONSTRAINT_LOAD)
            for index, track in enumerate(tracks)]


def search_set(run, tracks, supply, steps, trace):
    """Least passing offset or width of every track of a set (s) in a running search process."""
    line = search_line(tracks)
    copies = [f"c{index}" for index in range(len(tracks))]
    relaxed = {track.name: track.bracket[1] for track in tracks}

    def simulate(offsets):
        changes = []
        for track, copy in zip(tracks, copies):
            clock, data = track_waves(track, line, offsets[track.name])
            changes += [alter(f"vclk_{copy}", clock, supply), alter(f"vd_{copy}", data, supply)]
        _, text = run.run(["destroy all", *changes], voltages(copies), line.next, MAX_STEP)
        return text

    limits = push_out_limits(simulate(relaxed), tracks, copies, relaxed, line, supply)

    def step(offsets):
        # The reference run is the long end, and push_out_limits has already required it to pass
        if offsets == relaxed:
            passes = {name: True for name in offsets}
        else:
            passes = judge(simulate(offsets), tracks, copies, offsets, line, supply, limits)
        trace.append("  ".join(f"{name} {offsets[name] * 1e12:9.3f} {'pass' if passes[name] else 'fail'}"
                               for name in sorted(offsets)))
        return passes

    return bisect(step, {track.name: track.bracket for track in tracks}, steps)


def constraint_tracks(data_slew):
    return [Track(f"{kind}_{value}_{row}", kind, value, clock_slew, data_slew)
            for kind in ("setup", "hold") for value in (1, 0) for row, clock_slew in enumerate(CONSTRAINT_CLOCK_SLEWS)]


def pulse_tracks():
    return [Track(f"{kind}_{value}_{row}", kind, value, slew, slew)
            for kind in ("high", "low") for value in (1, 0) for row, slew in enumerate(CONSTRAINT_CLOCK_SLEWS)]


def by_track(least, kinds):
    """Rows over the constraint CLK slews in ns, named as flop_timing names them (rise: D carries 1)."""
    return {f"{kind}_{track}": [least[f"{kind}_{value}_{row}"] / NS for row in range(len(CONSTRAINT_CLOCK_SLEWS))]
            for kind in kinds for track, value in VALUES.items()}


SETS = {
    "constraints_0": (partial(constraint_tracks, CONSTRAINT_DATA_SLEWS[0]), ("setup", "hold"), STEPS),
    "constraints_1": (partial(constraint_tracks, CONSTRAINT_DATA_SLEWS[1]), ("setup", "hold"), STEPS),
    "constraints_2": (partial(constraint_tracks, CONSTRAINT_DATA_SLEWS[2]), ("setup", "hold"), STEPS),
    "pulse_width": (pulse_tracks, ("high", "low"), PULSE_STEPS),
}
SEARCHES = (("constraints_2", "pulse_width"), ("constraints_0", "constraints_1"))


def search_tables(netlist, cell, corner_name, folder, sets):
    """Setup and hold at one D slew, or pulse widths, for each named set, in one ngspice process."""
    supply = CORNERS[corner_name].supply
    result, trace = {}, []
    first = SETS[sets[0]][0]()
    with session(netlist, cell, corner_name, folder, search_copies(first, search_line(first)),
                 title(cell, "search " + " ".join(sets), corner_name)) as run:
        try:
            for name in sets:
                tracks, kinds, steps = SETS[name]
                if len(tracks()) != len(first):
                    raise TimingError(f"{name} has {len(tracks())} tracks for {len(first)} copies")
                trace.append(f"# {name}, offsets in ps")
                result[name] = by_track(search_set(run, tracks(), supply, steps, trace), kinds)
        finally:
            Path(folder, "steps.txt").write_text(
                f"# hewfet.flop_tables search of {' '.join(sets)}\n" + "".join(line + "\n" for line in trace))
    return result


# INPUT POWER AND LEAKAGE

def data_line():
    clock_ramp, longest = ramp(CAPACITANCE_SLEW), ramp(max(DATA_SLEWS))
    prime = START + clock_ramp / 2
    first = prime + PRIME_HIGH + clock_ramp / 2 + SETTLE + longest / 2
    second = first + longest + DATA_SETTLE
    return prime, first, second, second + longest / 2 + DATA_SETTLE


def data_copies():
    """D toggled from the stored value and back with CLK low at every slew, and with CLK high at one."""
    prime, first, second, _ = data_line()
    clock_ramp = ramp(CAPACITANCE_SLEW)
    low = wave(0, [(prime, 1, clock_ramp), (prime + PRIME_HIGH, 0, clock_ramp)])
    high = wave(0, [(prime, 1, clock_ramp)])
    copies = []
    for row, slew in enumerate(DATA_SLEWS):
        for stored in (0, 1):
            data = wave(stored, [(first, 1 - stored, ramp(slew)), (second, stored, ramp(slew))])
            copies.append(Copy(f"l{row}_{stored}", low, data, LOADS[0] * PF))
            if slew == CAPACITANCE_SLEW:
                copies.append(Copy(f"h{row}_{stored}", high, data, LOADS[0] * PF))
    return copies


def data_figures(text, copies, supply):
    prime, first, second, stop = data_line()
    names = [copy.name for copy in copies]
    stop -= SLACK
    times, waves = parse_waves(text, voltages(names) + currents(names), stop)
    figures = {}
    for copy in copies:
        name = copy.name
        row, stored = (int(part) for part in name[1:].split("_"))
        clock = 0 if name.startswith("l") else 1
        data_ramp = ramp(DATA_SLEWS[row])
        if not steady(times, waves[f"v(q_{name})"], stored, supply, prime + PRIME_HIGH, stop):
            raise TimingError(f"{name}: Q leaves {stored} while D toggles")
        edges = {}
        for start, end, old in ((first - data_ramp / 2, second - data_ramp / 2, stored),
                                (second - data_ramp / 2, stop, 1 - stored)):
            direction = "fall" if old else "rise"
            energy = delivered(times, waves, name, supply, start, end)
            edges[direction] = {
                "event": event(energy, end - start, (clock, old, stored), (clock, 1 - old, stored)),
                "capacitance": abs(charge(times, waves, name, "d", start, end)) / supply / PF,
            }
        figures[name] = edges
    return figures


def data_power_tables(netlist, cell, corner_name, folder):
    supply = CORNERS[corner_name].supply
    copies = data_copies()
    names = [copy.name for copy in copies]
    stop = data_line()[3]
    with session(netlist, cell, corner_name, folder, copies, title(cell, "data_power", corner_name)) as run:
        _, text = run.run([], voltages(names) + currents(names), stop, MAX_STEP)
    figures = data_figures(text, copies, supply)
    row = DATA_SLEWS.index(CAPACITANCE_SLEW)
    result = {
        "rise_events": {str(stored): [figures[f"l{index}_{stored}"]["rise"]["event"]
                                      for index in range(len(DATA_SLEWS))] for stored in (0, 1)},
        "fall_events": {str(stored): [figures[f"l{index}_{stored}"]["fall"]["event"]
                                      for index in range(len(DATA_SLEWS))] for stored in (0, 1)},
        "capacitance": {edge: {f"{'CLK' if prefix == 'h' else '!CLK'}&{'Q' if stored else '!Q'}":
                               figures[f"{prefix}{row}_{stored}"][edge]["capacitance"]
                               for prefix in ("l", "h") for stored in (0, 1)} for edge in ("rise", "fall")},
    }
    return result


def leakage_copies():
    """One copy for each state of CLK, D and the stored Q, set up in the first few ns."""
    clock_ramp = ramp(CAPACITANCE_SLEW)
    prime = START + clock_ramp / 2
    copies = []
    for clock, data, stored in STATES:
        if clock:
            clock_wave_points = wave(0, [(prime, 1, clock_ramp)])
            move = prime + clock_ramp / 2 + SETTLE + clock_ramp / 2
        else:
            clock_wave_points = wave(0, [(prime, 1, clock_ramp), (prime + PRIME_HIGH, 0, clock_ramp)])
            move = prime + PRIME_HIGH + clock_ramp / 2 + SETTLE + clock_ramp / 2
        data_points = wave(stored, [(move, data, clock_ramp)] if data != stored else [])
        copies.append(Copy(f"z{clock}{data}{stored}", clock_wave_points, data_points, LOADS[0] * PF))
    return copies


def leakage_figures(text, copies, supply):
    names = [copy.name for copy in copies]
    end = LEAKAGE_STOP - SLACK
    times, waves = parse_waves(text, voltages(names) + currents(names), end)
    start = end - LEAKAGE_AVERAGE
    figures = {}
    for copy, (clock, data, stored) in zip(copies, STATES):
        for net, level in (("clk", clock), ("d", data), ("q", stored)):
            if not steady(times, waves[f"v({net}_{copy.name})"], level, supply, start, end):
                raise TimingError(f"{copy.name}: {net.upper()} is not at {level} when leakage is read")
        state = when(clock, data, stored)
        figures[state] = delivered(times, waves, copy.name, supply, start, end) / LEAKAGE_AVERAGE / NW
        if not figures[state] > 0:
            raise TimingError(f"the leakage of {state} is not positive: {figures[state]:.4g} nW")
    return figures


def leakage_tables(netlist, cell, corner_name, folder):
    supply = CORNERS[corner_name].supply
    copies = leakage_copies()
    names = [copy.name for copy in copies]
    with session(netlist, cell, corner_name, folder, copies, title(cell, "leakage", corner_name),
                 LEAKAGE_OPTIONS) as run:
        _, text = run.run([], voltages(names) + currents(names), LEAKAGE_STOP, LEAKAGE_STEP)
    return {"leakage": leakage_figures(text, copies, supply)}


# JOBS

def jobs(netlist, cell, corner_name, folder):
    """(name, callable) pairs, each callable one single-threaded ngspice process in a folder of its own.

    A name is CELL/CORNER/JOB, and each result carries its JOB under "job" for merge.
    """
    if corner_name not in CORNERS:
        raise TimingError(f"no corner {corner_name}")
    folder = Path(folder)
    listing = [(f"search_{index}", search_tables, (sets,)) for index, sets in enumerate(SEARCHES)]
    listing += [("clk_to_q", clock_to_q_tables, ()), ("data_power", data_power_tables, ()),
                ("leakage", leakage_tables, ())]
    return [(f"{cell}/{corner_name}/{job}",
             partial(timed, job, function, folder / job, netlist, cell, corner_name, folder / job, *extra))
            for job, function, extra in listing]


JOB_NAMES = ("search_0", "search_1", "clk_to_q", "data_power", "leakage")


# MERGE
# Internal energy of an event is what VPWR and every input source deliver from the start of
# its input ramp to the end of its window, less the leakage of the states before and after
# over that window, and less the load's C V^2 where Q rises. Q's tables hold the rising CLK
# edge that switches Q less CLK's own rise energy with Q unchanged and D at the same value,
# so CLK's input power plus Q's table gives the energy of the event. CLK's input power is
# given for D low and D high apart, because with D low stage 2 discharges and precharges y
# on every cycle (44 fJ a cycle at tt against 2 fJ with D high).

def rounded(value):
    return float(f"{value:.6g}")


def internal(item, leakage):
    """Internal energy of an event (pJ); nW times ns is 1e-6 pJ."""
    missing = [state for state in (item["before"], item["after"]) if state not in leakage]
    if missing:
        raise TimingError(f"no leakage for {', '.join(missing)}")
    static = (leakage[item["before"]] + leakage[item["after"]]) / 2 * item["window"] * 1e-6
    return item["energy"] - static - item["load"]


def mean(values):
    return sum(values) / len(values)


def greatest(values):
    """The greatest of the figures of a dict, as measured in each state."""
    if not values:
        raise TimingError("no figures to take the greatest of")
    return max(values.values())


def liberty_constraints(setup, hold):
    """Liberty's setup_rising and hold_rising tables from figures named by the value D carries into the edge.

    rise_constraint constrains a rising D. In a hold run D returns to the old value after the
    edge, so the hold of a rising D is that of the run whose D carries 0 (hold_fall).
    """
    return ({"rise_constraint": setup["setup_rise"], "fall_constraint": setup["setup_fall"]},
            {"rise_constraint": hold["hold_fall"], "fall_constraint": hold["hold_rise"]})


def constraint_columns(sets):
    """Setup and hold rows over CLK slew, columns over D slew, from the jobs of each D slew."""
    columns = [sets[f"constraints_{index}"] for index in range(len(CONSTRAINT_DATA_SLEWS))]
    return {name: [[rounded(column[name][row]) for column in columns] for row in range(len(CONSTRAINT_CLOCK_SLEWS))]
            for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}


def by_job(parts):
    """Job results by the job each names, from a list of results, of (name, result) pairs or a dict."""
    results = parts.values() if isinstance(parts, dict) else [
        part[1] if isinstance(part, tuple) else part for part in parts]
    named = {}
    for result in results:
        job = result.get("job") if isinstance(result, dict) else None
        if job not in JOB_NAMES:
            raise TimingError(f"a result names no job of {', '.join(JOB_NAMES)}")
        if job in named:
            raise TimingError(f"two results of {job}")
        named[job] = result
    missing = [job for job in JOB_NAMES if job not in named]
    if missing:
        raise TimingError(f"no results from {', '.join(missing)}")
    return named


def merge(parts):
    """The flip-flop's record keys from the job results, in any order (see by_job)."""
    parts = by_job(parts)
    leakage = dict(parts["leakage"]["leakage"])
    if sorted(leakage) != sorted(when(*state) for state in STATES):
        raise TimingError(f"leakage states {', '.join(sorted(leakage))} are not the eight of CLK, D and Q")
    clock, data = parts["clk_to_q"], parts["data_power"]
    sets = {}
    for index in range(len(SEARCHES)):
        sets |= {name: figures for name, figures in parts[f"search_{index}"].items() if name in SETS}
    if sorted(sets) != sorted(SETS):
        raise TimingError(f"the searches gave {', '.join(sorted(sets))}, not {', '.join(sorted(SETS))}")

    clock_rise = {value: [internal(item, leakage) for item in clock["clock_rise_events"][value]] for value in "01"}
    clock_fall = {value: [internal(item, leakage) for item in clock["clock_fall_events"][value]] for value in "01"}
    for name, rows in (("clock_rise_events", clock_rise), ("clock_fall_events", clock_fall)):
        if any(len(values) != len(CLOCK_SLEWS) for values in rows.values()):
            raise TimingError(f"{name} does not cover the {len(CLOCK_SLEWS)} CLK slews")
    data_rise = [mean([internal(data["rise_events"][stored][row], leakage) for stored in ("0", "1")])
                 for row in range(len(DATA_SLEWS))]
    data_fall = [mean([internal(data["fall_events"][stored][row], leakage) for stored in ("0", "1")])
                 for row in range(len(DATA_SLEWS))]

    def q_power(events, value):
        return [[rounded(internal(item, leakage) - clock_rise[value][row]) for item in events[row]]
                for row in range(len(CLOCK_SLEWS))]

    def table(name):
        return [[rounded(value) for value in row] for row in clock[name]]

    columns = constraint_columns(sets)
    setup, hold = liberty_constraints(columns, columns)
    pulse = sets["pulse_width"]
    pins = [
        {"name": "CLK", "direction": "input",
         "rise_capacitance": rounded(greatest(clock["clock_capacitance"]["rise"])),
         "fall_capacitance": rounded(greatest(clock["clock_capacitance"]["fall"])),
         "clock": True, "max_transition": MAX_CLOCK_SLEW},
        {"name": "D", "direction": "input",
         "rise_capacitance": rounded(greatest(data["capacitance"]["rise"])),
         "fall_capacitance": rounded(greatest(data["capacitance"]["fall"])),
         "clock": False, "max_transition": DATA_MAX_TRANSITION},
        {"name": "Q", "direction": "output", "function": "IQ", "max_capacitance": LOADS[-1]},
    ]
    return {
        "pins": pins,
        "ff": {"clocked_on": "CLK", "next_state": "D"},
        "leakage": [{"when": when(*state), "value": rounded(leakage[when(*state)])} for state in STATES],
        "arcs": [{
            "pin": "Q", "related_pin": "CLK", "when": None,
            "timing_sense": "non_unate", "timing_type": "rising_edge",
            "index_1": list(CLOCK_SLEWS), "index_2": list(LOADS),
            "cell_rise": table("cell_rise"), "cell_fall": table("cell_fall"),
            "rise_transition": table("rise_transition"), "fall_transition": table("fall_transition"),
            "rise_power": q_power(clock["rise_events"], "1"), "fall_power": q_power(clock["fall_events"], "0"),
        }],
        "input_power": [
            *({"pin": "CLK", "when": "D" if value == "1" else "!D", "index_1": list(CLOCK_SLEWS),
               "rise_power": [rounded(energy) for energy in clock_rise[value]],
               "fall_power": [rounded(energy) for energy in clock_fall[value]]} for value in "01"),
            {"pin": "D", "when": None, "index_1": list(DATA_SLEWS),
             "rise_power": [rounded(value) for value in data_rise],
             "fall_power": [rounded(value) for value in data_fall]},
        ],
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "index_1": list(CONSTRAINT_CLOCK_SLEWS), "index_2": list(CONSTRAINT_DATA_SLEWS), **setup},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising",
             "index_1": list(CONSTRAINT_CLOCK_SLEWS), "index_2": list(CONSTRAINT_DATA_SLEWS), **hold},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "index_1": list(CONSTRAINT_CLOCK_SLEWS), **min_pulse_width(pulse)},
        ],
    }


def min_pulse_width(pulse):
    """Least high (rise) and low (fall) pulse over both data values, by CLK slew."""
    return {"rise_constraint": [rounded(max(pair)) for pair in zip(pulse["high_rise"], pulse["high_fall"])],
            "fall_constraint": [rounded(max(pair)) for pair in zip(pulse["low_rise"], pulse["low_fall"])]}


# SLEW STUDY

def slew_study(netlist, cell, corner_name, folder, slews=SLEWS, loads=(LOADS[0], LOADS[-1])):
    """Clock-to-Q (ns, or None where Q fails) of both values at each CLK slew and load."""
    supply = CORNERS[corner_name].supply
    figures = {}
    first = clock_to_q_copies(clock_to_q_line(ramp(slews[0])), slews[0], loads)[0]
    with session(netlist, cell, corner_name, folder, first, title(cell, "slew study", corner_name)) as run:
        for slew in slews:
            line = clock_to_q_line(ramp(slew))
            copies = clock_to_q_copies(line, slew, loads)[0]
            names = [copy.name for copy in copies]
            _, text = run.run(["destroy all", *rewave(copies, supply)], voltages(names), line.next, MAX_STEP)
            edge_start = line.measured - ramp(slew) / 2
            window = Window(supply, edge_start, line.next - ramp(slew) / 2)
            times, waves = parse_waves(text, voltages(names), window.window_end)
            for copy in copies:
                value, column = copy_value(copy), int(copy.name.split("_")[1])
                q = waves[f"v(q_{copy.name})"]
                try:
                    held = captures(times, q, value, window)
                except TimingError:
                    held = False                # Q lost the priming value
                delay = None
                if held:
                    half = supply / 2
                    delay = (crossing(times, q, half, bool(value), edge_start)
                             - crossing(times, waves[f"v(clk_{copy.name})"], half, True, edge_start)) / NS
                figures[(slew, value, loads[column])] = delay
    return figures


def works(figures, slews, loads):
    """Slews at which Q captures and holds both values at every load within REASONABLE of the sharpest slew."""
    sharpest = min(slews)
    verdicts = {}
    for slew in slews:
        verdicts[slew] = True
        for value in (1, 0):
            for load in loads:
                delay, reference = figures[(slew, value, load)], figures[(sharpest, value, load)]
                if delay is None or reference is None or delay > REASONABLE * reference:
                    verdicts[slew] = False
    return verdicts


# COMMAND

def run_all(netlist, cell, corner_name, folder, workers=3):
    listing = jobs(netlist, cell, corner_name, folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(call) for name, call in listing}
    parts, failures = [], []
    for name, future in futures.items():
        try:
            parts.append(future.result())
        except TimingError as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise TimingError("\n".join(failures))
    return by_job(parts)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hewfet.flop_tables",
        description="Liberty tables of a flip-flop: clock-to-Q, setup, hold, pulse width, capacitance, "
                    "leakage and internal energy, or with --study the CLK slews at which it works.")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt_025C_1v80")
    parser.add_argument("--out", required=True, metavar="FOLDER", help="folder for the run folders")
    parser.add_argument("--study", nargs="*", type=float, metavar="SLEW_NS",
                        help="CLK slews to study (default: the hd slews)")
    parser.add_argument("--workers", type=int, default=3, help="ngspice processes at a time")
    options = parser.parse_args(arguments)
    command = "python3 -m hewfet.flop_tables " + " ".join(arguments if arguments is not None else sys.argv[1:])

    try:
        if options.study is not None:
            slews = tuple(options.study) or SLEWS
            loads = (LOADS[0], LOADS[-1])
            figures = slew_study(options.netlist, options.cell, options.corner, Path(options.out, "study"),
                                 slews, loads)
            verdicts = works(figures, slews, loads)
            lines = [f"# {command}", "slew_ns  works  " + "  ".join(
                f"cq_{'rise' if value else 'fall'}_{load * 1e3:g}fF_ps" for value in (1, 0) for load in loads)]
            for slew in slews:
                cells = [f"{figures[(slew, value, load)] * 1e3:.1f}" if figures[(slew, value, load)] is not None
                         else "fails" for value in (1, 0) for load in loads]
                lines.append(f"{slew:g}  {'yes' if verdicts[slew] else 'no'}  " + "  ".join(cells))
            Path(options.out, "study.txt").write_text("\n".join(lines) + "\n")
            print("\n".join(lines[1:]))
            return
        parts = run_all(options.netlist, options.cell, options.corner, options.out, options.workers)
        keys = merge(parts)
    except TimingError as error:
        sys.exit(f"{options.cell} at {options.corner}: {error}")
    seconds = {name: part["seconds"] for name, part in parts.items()}
    Path(options.out, "flop_tables.json").write_text(
        json.dumps({"command": command, **keys, "seconds": seconds}, indent=1) + "\n")
    Path(options.out, "parts.json").write_text(json.dumps({"command": command, "parts": parts}, indent=1) + "\n")
    for name in JOB_NAMES:
        print(f"{name:14s} wall {seconds[name]['wall']:7.1f} s")


if __name__ == "__main__":
    main()
