import argparse
import os
import queue
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .ngspice import CORNERS, MODELS, NgspiceError, SUPPLY_NETS, check_log, number

PORTS = ("CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR")

SLEW = 100e-12              # 20-80% of a ramp
SLEW_SPAN = 0.6             # a straight ramp spends 60% of its length between 20% and 80%
LONGEST_RAMP = 400e-12      # 0-100%, so the hold pulse at the short end keeps its shape
LOAD = 5e-15
RAIL_MARGIN = 0.1
PUSH_OUT = 1.1              # a pass arrives within 10% of the clock-to-Q at the long end of the bracket

# CLOCK
# The first rising edge loads the old value, the second is measured, and Q must hold
# the captured value until the third begins to rise.
PERIOD = 4e-9
PRIMING_EDGE = 1e-9
MEASURED_EDGE = PRIMING_EDGE + PERIOD
NEXT_EDGE = MEASURED_EDGE + PERIOD

# OFFSETS
# Setup is the time from D's 50% point to CLK's 50% point, positive with D first. Hold is
# the time from CLK's 50% point to the 50% point of D's return to the old value, positive
# with D after CLK, so a negative hold lets D return before the edge. Either figure is the
# least offset that passes. The long end of a bracket must pass and the short end fail.
SETUP_BRACKET = (-500e-12, 1000e-12)
HOLD_BRACKET = (-1000e-12, 500e-12)
HOLD_LEAD = 1.5e-9          # D takes the new value this long before the edge in a hold run
CLOCK_TO_Q_LEAD = 1.5e-9    # D changes this long before the edge in a clock-to-Q run
STEPS = 12

TIME_STEP = 1e-12
MAX_STEP = 5e-12
AGREEMENT = 1e-12           # waveform crossings against ngspice's measure and the intended offsets
TIMEOUT = 900               # seconds for one ngspice command, against a hung ngspice only

# Data values are named by the value D carries into the measured edge: rise is D rising
# to 1 so Q captures 1, fall is D falling to 0 so Q captures 0. In a hold run D returns
# to the old value after the edge, so hold_rise times a falling D.
VALUES = {"rise": 1, "fall": 0}
MEASUREMENTS = ("clk_to_q", "setup", "hold")
ORDER = ("clk_to_q_rise", "clk_to_q_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall")


TimingError = NgspiceError


@dataclass(frozen=True)
class Copy:
    name: str
    kind: str               # setup or hold, by the shape of its D waveform
    value: int              # the value D carries into the measured edge


@dataclass(frozen=True)
class Bench:
    supply: float
    slew: float = SLEW
    load: float = LOAD

    def __post_init__(self):
        if not 0 < self.ramp <= LONGEST_RAMP:
            raise TimingError(f"a slew of {self.slew * 1e12:g} ps is outside "
                              f"(0, {LONGEST_RAMP * SLEW_SPAN * 1e12:g}] ps")
        if not self.load > 0:
            raise TimingError(f"a load of {self.load * 1e15:g} fF is not positive")

    @property
    def ramp(self):
        return self.slew / SLEW_SPAN

    @property
    def edge_start(self):
        return MEASURED_EDGE - self.ramp / 2

    @property
    def window_end(self):
        return NEXT_EDGE - self.ramp / 2


# NETLIST

def subcircuit_ports(netlist, cell):
    return ngspice.subcircuit_ports(netlist, cell, PORTS)


# DECK

def spice_time(seconds):
    return f"{seconds * 1e12:.9g}p"


def parameter(copy):
    return f"offset_{copy.name}"


def clock_points(bench):
    half = bench.ramp / 2
    high = f"{bench.supply:g}"
    points = ["0 0"]
    for edge in (PRIMING_EDGE, MEASURED_EDGE):
        points += [f"{spice_time(edge - half)} 0", f"{spice_time(edge + half)} {high}",
                   f"{spice_time(edge + PERIOD / 2 - half)} {high}", f"{spice_time(edge + PERIOD / 2 + half)} 0"]
    points += [f"{spice_time(NEXT_EDGE - half)} 0", f"{spice_time(NEXT_EDGE + half)} {high}"]
    return points


def data_points(copy, bench):
    half = spice_time(bench.ramp / 2)
    old, new = f"{(1 - copy.value) * bench.supply:g}", f"{copy.value * bench.supply:g}"
    edge, offset = spice_time(MEASURED_EDGE), parameter(copy)
    if copy.kind == "setup":
        return [f"0 {old}", f"{{{edge}-{offset}-{half}}} {old}", f"{{{edge}-{offset}+{half}}} {new}"]
    if copy.kind == "hold":
        lead = spice_time(MEASURED_EDGE - HOLD_LEAD)
        return [f"0 {old}", f"{{{lead}-{half}}} {old}", f"{{{lead}+{half}}} {new}",
                f"{{{edge}+{offset}-{half}}} {new}", f"{{{edge}+{offset}+{half}}} {old}"]
    raise TimingError(f"no D waveform for a {copy.kind} copy")


def source(name, nets, points):
    # One point a line, because a long PWL line has stopped a transient with 'timestep too small'
    return "\n".join([f"{name} {nets} PWL(", *(f"+ {point}" for point in points), "+ )"])


def deck(netlist, cell, ports, corner_name, copies, offsets, bench, pdk_root):
    corner = CORNERS[corner_name]
    lines = [
        f"* {cell} at {corner_name}, {bench.slew * 1e12:g} ps slew (20-80%), {bench.load * 1e15:g} fF on Q",
        f".lib {Path(pdk_root, MODELS)} {corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temperature:g}",
        "",
        "* OFFSETS",
        *(f".param {parameter(copy)}={spice_time(offsets[copy.name])}" for copy in copies),
        "",
        "* SUPPLIES AND CLOCK",
        f"VPWR vpwr 0 {bench.supply:g}",
        "VGND vgnd 0 0",
        source("VCLK", "clk 0", clock_points(bench)),
    ]
    for copy in copies:
        nets = {"CLK": "clk", "D": f"d_{copy.name}", "Q": f"q_{copy.name}"} | SUPPLY_NETS
        lines += [
            "",
            f"* COPY {copy.name.upper()}",
            source(f"VD_{copy.name}", f"d_{copy.name} 0", data_points(copy, bench)),
            f"X{copy.name} {' '.join(nets[port.upper()] for port in ports)} {cell}",
            f"CLOAD_{copy.name} q_{copy.name} 0 {bench.load * 1e15:g}f",
        ]
    return "\n".join(lines + ["", ".end"]) + "\n"


def clock_to_q_measures(copies, bench):
    half = f"{bench.supply / 2:g}"
    start = spice_time(bench.edge_start)
    return [f"meas tran cq_{copy.name} trig v(clk) val={half} rise=1 td={start} "
            f"targ v(q_{copy.name}) val={half} {'rise' if copy.value else 'fall'}=1 td={start}"
            for copy in copies]


def wave_names(copies):
    return ["v(clk)", *(f"v({net}_{copy.name})" for copy in copies for net in ("d", "q"))]


# NGSPICE OUTPUT

MEASURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)")


def parse_measures(log, expected):
    check_log(log)
    values = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if match and match.group(1).lower() in expected:
            values[match.group(1).lower()] = number(match.group(1), match.group(2))
    missing = [name for name in expected if name not in values]
    if missing:
        raise TimingError(f"missing measurements {', '.join(missing)}")
    return values


def parse_waves(text, names, end):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise TimingError("the waveform file is empty")
    header = [word.lower() for word in rows[0]]
    if header[0] != "time":
        raise TimingError(f"the waveform file starts with {rows[0][0]}, not time")
    missing = [name for name in names if name not in header]
    if missing:
        raise TimingError(f"the waveform file has no {', '.join(missing)}")

    times, waves = [], {name: [] for name in names}
    for row, words in enumerate(rows[1:], 2):
        if len(words) != len(header):
            raise TimingError(f"waveform line {row} has {len(words)} fields, expected {len(header)}")
        moment = number(f"time on waveform line {row}", words[0])
        if times and moment < times[-1]:
            raise TimingError(f"time runs backwards on waveform line {row}")
        times.append(moment)
        for name in names:
            waves[name].append(number(f"{name} on waveform line {row}", words[header.index(name)]))
    if len(times) < 2 or times[-1] < end:
        raise TimingError(f"the waveform stops before {end * 1e9:.3f} ns")
    return times, waves


# PASS RULE

def level_at(times, levels, moment):
    for index in range(1, len(times)):
        if times[index] >= moment >= times[index - 1]:
            left, right = times[index - 1], times[index]
            if right == left:
                return levels[index]
            return levels[index - 1] + (levels[index] - levels[index - 1]) * (moment - left) / (right - left)
    raise TimingError(f"no sample at {moment * 1e9:.3f} ns")


def on_rail(level, value, supply):
    # 1 nV of slack so a level exactly at the margin is not lost to rounding
    return abs(level - value * supply) <= RAIL_MARGIN * supply + 1e-9


def captures(times, levels, value, bench):
    """Q reaches the value after the measured edge starts and keeps it until the next edge starts."""
    if not on_rail(level_at(times, levels, bench.edge_start), 1 - value, bench.supply):
        raise TimingError(f"Q does not hold the priming value {1 - value} when the measured edge starts")

    inside = [on_rail(level, value, bench.supply)
              for moment, level in zip(times, levels) if bench.edge_start <= moment <= bench.window_end]
    if True not in inside:
        return False
    return all(inside[inside.index(True):])


def crossing(times, levels, threshold, rising, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = levels[index - 1], levels[index]
        if (rising and before < threshold <= now) or (not rising and before > threshold >= now):
            left, right = times[index - 1], times[index]
            return left + (threshold - before) * (right - left) / (now - before)
    raise TimingError(f"no {'rising' if rising else 'falling'} crossing of {threshold:g} V "
                      f"after {after * 1e9:.3f} ns")


def integral(times, values, start, end):
    """Trapezoidal integral from start to end, the ends interpolated."""
    if not times[0] <= start < end <= times[-1]:
        raise TimingError(f"no samples over {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    total = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right <= start or left >= end or right == left:
            continue
        slope = (values[index] - values[index - 1]) / (right - left)
        low, high = max(left, start), min(right, end)
        total += (2 * values[index - 1] + slope * (low - left + high - left)) / 2 * (high - low)
    return total


def offset_on_wave(times, waves, copy, bench):
    """Setup or hold offset of a copy, read from the 50% points of its CLK and D waveforms."""
    half = bench.supply / 2
    clock = crossing(times, waves["v(clk)"], half, True, bench.edge_start)
    data = waves[f"v(d_{copy.name})"]
    if copy.kind == "setup":
        return clock - crossing(times, data, half, bool(copy.value), PRIMING_EDGE + PERIOD / 2)
    arrival = crossing(times, data, half, bool(copy.value), PRIMING_EDGE + PERIOD / 2)
    return crossing(times, data, half, not copy.value, arrival) - clock


def judge(text, copies, offsets, bench, limits=None):
    """Pass or fail of every copy in one waveform file, after checking each offset on the wave.

    With limits, a copy that captures passes only if its Q arrives no later than its limit.
    """
    times, waves = parse_waves(text, wave_names(copies), bench.window_end)
    passes = {}
    for copy in copies:
        seen = offset_on_wave(times, waves, copy, bench)
        if abs(seen - offsets[copy.name]) > AGREEMENT:
            raise TimingError(f"{copy.name}: D sits {seen * 1e12:.2f} ps from CLK on the waveform, "
                              f"not {offsets[copy.name] * 1e12:.2f} ps")
        passed = captures(times, waves[f"v(q_{copy.name})"], copy.value, bench)
        if passed and limits is not None:
            passed = delay(times, waves, copy, bench) <= limits[copy.name]
        passes[copy.name] = passed
    return passes


def delay(times, waves, copy, bench):
    half = bench.supply / 2
    clock = crossing(times, waves["v(clk)"], half, True, bench.edge_start)
    return crossing(times, waves[f"v(q_{copy.name})"], half, bool(copy.value), bench.edge_start) - clock


def push_out_limits(text, copies, offsets, bench):
    """Latest passing arrival of each copy, from a run at relaxed offsets that must capture."""
    passes = judge(text, copies, offsets, bench)
    failing = sorted(name for name, passed in passes.items() if not passed)
    if failing:
        raise TimingError(f"the long end of the bracket fails: {', '.join(failing)}")
    times, waves = parse_waves(text, wave_names(copies), bench.window_end)
    return {copy.name: PUSH_OUT * delay(times, waves, copy, bench) for copy in copies}


def clock_to_q_figures(text, measured, copies, bench):
    times, waves = parse_waves(text, wave_names(copies), bench.window_end)
    figures = {}
    for copy in copies:
        if not captures(times, waves[f"v(q_{copy.name})"], copy.value, bench):
            raise TimingError(f"Q does not capture {copy.value} in the clock-to-Q run")
        seen = delay(times, waves, copy, bench)
        direct = measured[f"cq_{copy.name}"]
        if abs(seen - direct) > AGREEMENT:
            raise TimingError(f"clock-to-Q {copy.name} is {seen * 1e12:.2f} ps on the waveform "
                              f"but {direct * 1e12:.2f} ps by ngspice's measure")
        figures[f"clk_to_q_{copy.name}"] = seen
    return figures


# BISECTION

def bisect(evaluate, brackets, steps=STEPS):
    """Least passing offset of every track, all tracks stepping in the same evaluations."""
    def run(offsets):
        passes = evaluate(offsets)
        if set(passes) != set(offsets):
            raise TimingError(f"evaluation answered for {sorted(passes)}, asked for {sorted(offsets)}")
        return passes

    def listing(tracks, end):
        return ", ".join(f"{track} at {brackets[track][end] * 1e12:g} ps" for track in sorted(tracks))

    passes = run({track: long for track, (_, long) in brackets.items()})
    failing = [track for track, passed in passes.items() if not passed]
    if failing:
        raise TimingError(f"the long end of the bracket fails: {listing(failing, 1)}")
    passes = run({track: short for track, (short, _) in brackets.items()})
    passing = [track for track, passed in passes.items() if passed]
    if passing:
        raise TimingError(f"the short end of the bracket passes: {listing(passing, 0)}")

    low = {track: short for track, (short, _) in brackets.items()}
    high = {track: long for track, (_, long) in brackets.items()}
    for _ in range(steps):
        middle = {track: (low[track] + high[track]) / 2 for track in brackets}
        for track, passed in run(middle).items():
            if passed:
                high[track] = middle[track]
            else:
                low[track] = middle[track]
    return high


def scan_boundary(results):
    """Least passing offset of a scan, every greater offset passing and every smaller one failing."""
    offsets = sorted(results)
    if not results[offsets[-1]]:
        raise TimingError(f"the scan fails at its greatest offset, {offsets[-1] * 1e12:g} ps")
    if results[offsets[0]]:
        raise TimingError(f"the scan passes at its least offset, {offsets[0] * 1e12:g} ps")
    boundary = offsets[-1]
    for offset in reversed(offsets):
        if not results[offset]:
            break
        boundary = offset
    stray = [offset for offset in offsets if offset < boundary and results[offset]]
    if stray:
        raise TimingError(f"the scan passes at {stray[0] * 1e12:g} ps, below a failing offset")
    return boundary


# NGSPICE SESSION

class Session:
    """One ngspice process in pipe mode, so the models load once for many transients."""

    def __init__(self, folder, deck_text, timeout=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck_text)
        self.timeout = timeout or TIMEOUT
        self.commands = 0
        self.transients = 0
        self.hung = False
        self.log = open(self.folder / "ngspice.log", "w")
        # ngspice keeps the history of a pipe session in HOME, so HOME is the run folder
        environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(self.folder.resolve()))
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise TimingError("ngspice is not installed") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])
        except TimingError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, commands):
        """Send commands and return what ngspice printed for them, after checking it."""
        self.commands += 1
        marker = f"@@done{self.commands}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise TimingError("ngspice stopped before its commands were sent") from None

        output = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                self.hung = True
                raise TimingError(f"ngspice gave no answer in {self.timeout} s") from None
            if line is None:
                raise TimingError("ngspice stopped before finishing its commands")
            self.log.write(line)
            # ngspice echoes each command after its prompt, so only the bare marker ends the answer
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        text = "".join(output)
        check_log(text)
        return text

    def transient(self, offsets, names, measures=()):
        """One transient at the given parameter values: ngspice's answer and the waveform file."""
        commands = [f"alterparam {name}={value:.9g}" for name, value in offsets.items()]
        return self.run([*commands, "reset"], names, NEXT_EDGE, MAX_STEP, measures)

    def run(self, commands, names, stop, max_step, measures=()):
        """Commands, then one transient to stop: ngspice's answer and the waveform file."""
        self.transients += 1
        wave_file = f"wave_{self.transients:02d}.txt"
        commands = [*commands, f"tran {spice_time(TIME_STEP)} {spice_time(stop)} 0 {spice_time(max_step)}",
                    *measures, f"wrdata {wave_file} {' '.join(names)}"]
        answer = self.command(commands)
        try:
            text = (self.folder / wave_file).read_text()
        except OSError:
            raise TimingError(f"ngspice wrote no {wave_file}") from None
        return answer, text

    def close(self):
        if self.hung:
            self.process.kill()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


# MEASUREMENTS

def start(netlist, cell, corner_name, folder, copies, offsets, bench):
    pdk_root = os.environ.get("PDK_ROOT")
    ngspice.models(pdk_root)
    ports = subcircuit_ports(netlist, cell)
    return Session(folder, deck(netlist, cell, ports, corner_name, copies, offsets, bench, pdk_root))


def evaluate(session, copies, offsets, bench, limits=None):
    _, text = session.transient({parameter(copy): offsets[copy.name] for copy in copies}, wave_names(copies))
    return judge(text, copies, offsets, bench, limits)


def reference(session, copies, offsets, bench):
    """Push-out limits from one transient at the relaxed offsets."""
    _, text = session.transient({parameter(copy): offsets[copy.name] for copy in copies}, wave_names(copies))
    return push_out_limits(text, copies, offsets, bench)


def clock_to_q(netlist, cell, corner_name, folder, bench):
    copies = [Copy(track, "setup", value) for track, value in VALUES.items()]
    offsets = {copy.name: CLOCK_TO_Q_LEAD for copy in copies}
    with start(netlist, cell, corner_name, folder, copies, offsets, bench) as session:
        answer, text = session.transient({}, wave_names(copies), clock_to_q_measures(copies, bench))
    measured = parse_measures(answer, [f"cq_{copy.name}" for copy in copies])
    judge(text, copies, offsets, bench)
    return clock_to_q_figures(text, measured, copies, bench)


def constraint(kind, netlist, cell, corner_name, folder, bench, steps=STEPS):
    bracket = SETUP_BRACKET if kind == "setup" else HOLD_BRACKET
    copies = [Copy(track, kind, value) for track, value in VALUES.items()]
    trace = []
    Path(folder).mkdir(parents=True, exist_ok=True)
    with start(netlist, cell, corner_name, folder, copies, {copy.name: bracket[1] for copy in copies},
               bench) as session:
        relaxed = {copy.name: bracket[1] for copy in copies}
        limits = reference(session, copies, relaxed, bench)

        def step(offsets):
            # The reference run is the long end, and push_out_limits has already required it to pass
            if offsets == relaxed:
                passes = {name: True for name in offsets}
            else:
                passes = evaluate(session, copies, offsets, bench, limits)
            trace.append("  ".join(f"{name} {offsets[name] * 1e12:9.3f} ps {'pass' if passes[name] else 'fail'}"
                                   for name in sorted(offsets)))
            return passes

        try:
            least = bisect(step, {copy.name: bracket for copy in copies}, steps)
        finally:
            (Path(folder) / "steps.txt").write_text("".join(line + "\n" for line in trace))
    return {f"{kind}_{name}": offset for name, offset in least.items()}


def scan(netlist, cell, corner_name, kind, value, offsets, folder, bench):
    """Pass or fail at every offset, one copy each, in a single transient."""
    copies = [Copy(f"scan{index:02d}", kind, value) for index in range(len(offsets))]
    by_copy = {copy.name: offset for copy, offset in zip(copies, offsets)}
    long_end = (SETUP_BRACKET if kind == "setup" else HOLD_BRACKET)[1]
    with start(netlist, cell, corner_name, folder, copies, by_copy, bench) as session:
        limits = reference(session, copies, {copy.name: long_end for copy in copies}, bench)
        passes = evaluate(session, copies, by_copy, bench, limits)
    return {by_copy[name]: passed for name, passed in passes.items()}


def measure(netlist, cell, corner_name, folder, measurements=MEASUREMENTS, slew=SLEW, load=LOAD):
    """Figures in seconds, each measurement in an ngspice process of its own."""
    if corner_name not in CORNERS:
        raise TimingError(f"no corner {corner_name}")
    unknown = [name for name in measurements if name not in MEASUREMENTS]
    if unknown or not measurements:
        raise TimingError(f"measurements must be among {', '.join(MEASUREMENTS)}, got {', '.join(unknown) or 'none'}")
    bench = Bench(CORNERS[corner_name].supply, slew, load)

    runs = {
        "clk_to_q": lambda: clock_to_q(netlist, cell, corner_name, Path(folder, "clk_to_q"), bench),
        "setup": lambda: constraint("setup", netlist, cell, corner_name, Path(folder, "setup"), bench),
        "hold": lambda: constraint("hold", netlist, cell, corner_name, Path(folder, "hold"), bench),
    }
    chosen = [name for name in MEASUREMENTS if name in measurements]
    with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        futures = {name: pool.submit(runs[name]) for name in chosen}
    figures, failures = {}, []
    for name, future in futures.items():
        try:
            figures |= future.result()
        except TimingError as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise TimingError("\n".join(failures))
    return figures


# REPORT

def report(figures, slew, load):
    lines = [f"slew_ps = {slew * 1e12:g}", f"ramp_ps = {slew / SLEW_SPAN * 1e12:.6g}", f"load_ff = {load * 1e15:g}"]
    if any(name.startswith(("setup", "hold")) for name in figures):
        widest = max(high - low for low, high in (SETUP_BRACKET, HOLD_BRACKET))
        lines.append(f"bisection_step_ps = {widest / 2 ** STEPS * 1e12:.4g}")
    lines += [f"{name}_ps = {figures[name] * 1e12:.2f}" for name in ORDER if name in figures]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hewfet.flop_timing",
        description="Clock-to-Q, setup and hold of a flip-flop, setup and hold by bisection.",
        epilog="rise and fall name the value D carries into the measured edge (1 and 0). Setup is CLK 50% "
               "minus D 50%. Hold is the 50% point of D's return to the old value minus CLK 50%, so a "
               "negative hold lets D return before the edge.")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt_025C_1v80")
    parser.add_argument("--out", required=True, metavar="FOLDER", help="run folder for decks, logs and waveforms")
    parser.add_argument("--slew-ps", type=float, default=SLEW * 1e12, help="20-80%% time of CLK and D")
    parser.add_argument("--load-ff", type=float, default=LOAD * 1e15, help="capacitance on Q")
    parser.add_argument("--measure", nargs="+", choices=MEASUREMENTS, default=list(MEASUREMENTS))
    options = parser.parse_args(arguments)

    slew, load = options.slew_ps * 1e-12, options.load_ff * 1e-15
    try:
        figures = measure(options.netlist, options.cell, options.corner, options.out, options.measure, slew, load)
    except TimingError as error:
        sys.exit(f"{options.cell} at {options.corner}: {error}")
    text = report(figures, slew, load)
    Path(options.out, "figures.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
