import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .ngspice import MODELS, NgspiceError, SUPPLY_NETS

# CORNER
CORNER = "ff_100C_1v95"
PROCESS = "ff"
SUPPLY = 1.95
TEMPERATURE = 100
PORTS = ("CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR")

# STIMULUS
# Every edge time is the 50 % point of a ramp centred on it.
RAMP = 100e-12
FIRST_EDGE = 1e-9            # stores the opposite value
FIRST_FALL = 2e-9
DATA_SET = 3e-9              # D moves to the value to be captured
BEFORE = 5.9e-9              # Q still holds the opposite value
CAPTURE = 6e-9
DATA_CHANGE = CAPTURE + 300e-12
CHECK = CAPTURE + 0.9e-9     # Q has captured, and the search for a loss starts
CLOCK_STOP_LOW = CAPTURE + 1e-9
WINDOW = 5e-6                # from the capturing edge
END = CAPTURE + WINDOW
MAX_STEP = 1e-9
LOAD = 2e-15
BAND = 0.1                   # of the supply, either side of the stored level
SLACK = 1e-9                 # volts, so a level exactly at the band edge is not lost to rounding
TIMEOUT = 1800               # seconds, against a hung ngspice only

MICRO = 1e6


RetentionError = NgspiceError


@dataclass(frozen=True)
class Case:
    stored: int
    clock: str               # "high" or "low" once stopped
    data: str                # "held" or "changed" after the hold time

    @property
    def name(self) -> str:
        return f"q{self.stored}_clk_{self.clock}_d_{self.data}"

    @property
    def clock_net(self) -> str:
        return f"clk_{self.clock}"

    @property
    def data_net(self) -> str:
        return f"d{self.stored}_{self.data}"


CASES = tuple(Case(stored, clock, data) for stored in (0, 1) for clock in ("high", "low")
              for data in ("held", "changed"))


# NETLIST
def subcircuit_ports(netlist: Path | str, cell: str) -> tuple[str, ...]:
    return ngspice.subcircuit_ports(netlist, cell, PORTS)


# DECK
def spice_time(seconds: float) -> str:
    return f"{seconds * 1e9:.6g}n"


def pwl(levels: list[tuple[float, int]]) -> list[str]:
    """PWL points of a logic waveform given as (edge time, new level), one point a line."""
    start = levels[0][1]
    points = [(0.0, start)]
    for moment, level in levels[1:]:
        points += [(moment - RAMP / 2, points[-1][1]), (moment + RAMP / 2, level)]
    return [f"+ {spice_time(moment)} {level * SUPPLY:g}" for moment, level in points]


def clock(stop: str) -> list[tuple[float, int]]:
    edges = [(0.0, 0), (FIRST_EDGE, 1), (FIRST_FALL, 0), (CAPTURE, 1)]
    if stop == "low":
        edges.append((CLOCK_STOP_LOW, 0))
    return edges


def data(stored: int, change: str) -> list[tuple[float, int]]:
    edges = [(0.0, 1 - stored), (DATA_SET, stored)]
    if change == "changed":
        edges.append((DATA_CHANGE, 1 - stored))
    return edges


def band(case: Case, supply: float = SUPPLY) -> tuple[float, float]:
    rail = case.stored * supply
    return rail - BAND * supply, rail + BAND * supply


def measurements(supply: float = SUPPLY) -> list[str]:
    lines = []
    for case in CASES:
        node = case.name
        lower, upper = band(case, supply)
        window = f"from={spice_time(CHECK)} to={spice_time(END)}"
        lines += [
            f"meas tran before_{node} find v({node}) at={spice_time(BEFORE)}",
            f"meas tran stored_{node} find v({node}) at={spice_time(CHECK)}",
            f"meas tran low_{node} min v({node}) {window}",
            f"meas tran high_{node} max v({node}) {window}",
            # A when measure that finds no crossing is an ngspice error, so it is asked only where Q
            # left its band after being inside it at the check. A copy that never captured fails on
            # its stored level instead.
            f"if $&low_{node} lt {lower:g} and $&stored_{node} ge {lower:g}",
            f"  meas tran below_{node} when v({node})={lower:g} fall=1 td={spice_time(CHECK)}",
            "end",
            f"if $&high_{node} gt {upper:g} and $&stored_{node} le {upper:g}",
            f"  meas tran above_{node} when v({node})={upper:g} rise=1 td={spice_time(CHECK)}",
            "end",
        ]
    return lines


def required_names() -> list[str]:
    return [f"{kind}_{case.name}" for case in CASES for kind in ("before", "stored", "low", "high")]


def optional_names() -> list[str]:
    return [f"{kind}_{case.name}" for case in CASES for kind in ("below", "above")]


def deck(cell: str, ports: tuple[str, ...], netlist: Path, pdk_root: Path | str) -> str:
    lines = [
        f"* {cell} retention at {CORNER}, {LOAD * 1e15:g} fF on every Q",
        f".lib {Path(pdk_root, MODELS)} {PROCESS}",
        f'.include "{netlist}"',
        f".temp {TEMPERATURE}",
        "",
        "* SUPPLIES",
        f"VPWR vpwr 0 {SUPPLY:g}",
        "VGND vgnd 0 0",
        "",
        "* CLOCKS",
    ]
    for stop in ("high", "low"):
        lines += [f"VCLK_{stop.upper()} clk_{stop} 0 PWL(", *pwl(clock(stop)), "+ )"]

    lines += ["", "* DATA"]
    for stored in (0, 1):
        for change in ("held", "changed"):
            lines += [f"VD{stored}_{change.upper()} d{stored}_{change} 0 PWL(", *pwl(data(stored, change)), "+ )"]

    lines += ["", "* COPIES AND LOADS"]
    for index, case in enumerate(CASES):
        nets = {"CLK": case.clock_net, "D": case.data_net, "Q": case.name} | SUPPLY_NETS
        lines += [f"X{index} {' '.join(nets[port.upper()] for port in ports)} {cell}",
                  f"CLOAD{index} {case.name} 0 {LOAD * 1e15:g}f"]

    lines += ["", ".control", "set num_threads=1",
              f"tran 10p {spice_time(END)} 0 {spice_time(MAX_STEP)}",
              *measurements(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# LOG
parse_log = ngspice.measures


# DECISION
def on_rail(level: float, stored: int, supply: float = SUPPLY) -> bool:
    return abs(level - stored * supply) <= BAND * supply + SLACK


def retention(values: dict[str, float], supply: float = SUPPLY) -> dict[Case, float]:
    """Seconds from the capturing edge until Q leaves its band, or WINDOW where it never does."""
    times = {}
    for case in CASES:
        before, stored = values[f"before_{case.name}"], values[f"stored_{case.name}"]
        if not on_rail(before, 1 - case.stored, supply):
            raise RetentionError(f"{case.name}: Q is {before:.3f} V before the capturing edge, "
                                 f"so the earlier edge did not store {1 - case.stored}")
        if not on_rail(stored, case.stored, supply):
            raise RetentionError(f"{case.name}: Q is {stored:.3f} V {(CHECK - CAPTURE) * 1e9:g} ns after "
                                 f"the capturing edge, so {case.stored} was never captured")

        lower, upper = band(case, supply)
        leaves = []
        for kind, extreme, lost in (("below", "low", values[f"low_{case.name}"] < lower - SLACK),
                                    ("above", "high", values[f"high_{case.name}"] > upper + SLACK)):
            if not lost:
                continue
            name = f"{kind}_{case.name}"
            if name not in values:
                raise RetentionError(f"{case.name}: Q reaches {values[f'{extreme}_{case.name}']:.3f} V "
                                     f"but {name} is missing")
            if not CHECK <= values[name] <= END:
                raise RetentionError(f"{name} is {values[name]:g} s, outside the retention window")
            leaves.append(values[name])
        times[case] = min(leaves) - CAPTURE if leaves else WINDOW
    return times


def shortest(times: dict[Case, float]) -> tuple[Case, float]:
    if not times:
        raise RetentionError("no case to take the shortest of")
    # Equal times go to the case listed first, so dictionary order cannot change the answer.
    return min(times.items(), key=lambda item: (item[1], CASES.index(item[0])))


# RUN
def run(netlist: Path | str, cell: str, folder: Path | str) -> dict[Case, float]:
    pdk_root = os.environ.get("PDK_ROOT", "")
    ngspice.models(pdk_root)
    netlist = Path(netlist).resolve()
    ports = subcircuit_ports(netlist, cell)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "retention.sp").write_text(deck(cell, ports, netlist, pdk_root))

    result = ngspice.batch(folder, "retention.sp", TIMEOUT)

    # Measures are read from stdout alone, where stderr cannot split a number.
    parse_log(result.stderr, [])
    return retention(parse_log(result.stdout, required_names(), optional_names()))


# COMMAND LINE
def report(cell: str, times: dict[Case, float]) -> list[str]:
    case, least = shortest(times)
    held = sum(time == WINDOW for time in times.values())
    summary = f"{cell} at {CORNER}: Q held in {held} of {len(times)} cases for the whole {WINDOW * MICRO:g} us window"
    lines = [summary if least == WINDOW else f"{summary}, first lost {case.name}"]
    lines += [f"{case.name}_us = {times[case] * MICRO:.6g}" for case in CASES]
    lines.append(f"shortest_us = {least * MICRO:.6g}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hewfet.retention",
                                     description=f"Retention of a flip-flop's Q at {CORNER}, in us")
    parser.add_argument("netlist", nargs="?", help="netlist holding the cell (omit with --from-env)")
    parser.add_argument("cell", help="subcircuit to measure")
    parser.add_argument("--from-env", action="store_true",
                        help="read the netlist named by $SIGNOFF_NETLIST and work in $SIGNOFF_DIR")
    parser.add_argument("--out", help="folder for the deck and log (default $SIGNOFF_DIR with --from-env)")
    args = parser.parse_args(argv)

    if args.from_env == (args.netlist is not None):
        parser.error("give either NETLIST or --from-env")
    if not args.from_env and not args.out:
        parser.error("give --out with a NETLIST")
    try:
        if args.from_env:
            netlist, folder = ngspice.signoff_environment(("SIGNOFF_NETLIST", "SIGNOFF_DIR"), args.out)
        else:
            netlist, folder = args.netlist, args.out
        lines = report(args.cell, run(netlist, args.cell, folder))
    except RetentionError as error:
        print(f"hewfet.retention: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
