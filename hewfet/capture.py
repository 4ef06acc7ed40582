import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .ngspice import CORNERS, MODELS, NgspiceError, SUPPLY_NETS, check_log

PORTS = ("CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR")

# STIMULUS
# A priming edge stores 0, then the sequence stores every value over each old value. D moves
# 0.5 ns after each falling CLK edge, and Q is read as the next rising ramp starts.
SEQUENCE = (0, 1, 0, 0, 1, 1, 0)
PERIOD = 6e-9
FIRST_EDGE = 2e-9            # 50 % point of the priming edge
DATA_DELAY = 0.5e-9          # after the 50 % point of the falling CLK edge
DATA_RAMP = 0.1e-9           # 0-100 %
READ_AHEAD = 10e-12          # before the next rising ramp begins
SLEWS = (0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9)   # CLK, 20-80 %, the Liberty's axis
SLEW_SPAN = 0.6
LOAD = 5e-15
MAX_STEP = 10e-12
TIMEOUT = 1800               # seconds, against a hung ngspice only

CaptureError = NgspiceError


@dataclass(frozen=True)
class Copy:
    slew: float

    @property
    def name(self) -> str:
        return f"s{self.slew * 1e15:.0f}"

    @property
    def ramp(self) -> float:
        return self.slew / SLEW_SPAN


COPIES = tuple(Copy(slew) for slew in SLEWS)


def edge(index: int) -> float:
    """50 % point of rising CLK edge `index`; 0 is the priming edge."""
    return FIRST_EDGE + index * PERIOD


def read_time(index: int, copy: Copy) -> float:
    return edge(index + 1) - copy.ramp / 2 - READ_AHEAD


def end_time() -> float:
    return edge(len(SEQUENCE) + 1)


# NETLIST
def subcircuit_ports(netlist: Path | str, cell: str) -> tuple[str, ...]:
    return ngspice.subcircuit_ports(netlist, cell, PORTS)


# DECK
def spice_time(seconds: float) -> str:
    return f"{seconds * 1e12:.9g}p"


def clock_points(copy: Copy, supply: float) -> list[str]:
    half = copy.ramp / 2
    points = ["0 0"]
    for index in range(len(SEQUENCE) + 2):
        rise = edge(index)
        fall = rise + PERIOD / 2
        points += [f"{spice_time(rise - half)} 0", f"{spice_time(rise + half)} {supply:g}"]
        if index <= len(SEQUENCE):
            points += [f"{spice_time(fall - half)} {supply:g}", f"{spice_time(fall + half)} 0"]
    return points


def data_points(supply: float) -> list[str]:
    """D holds 0 into the priming edge and then carries SEQUENCE[k] into edge k + 1."""
    level = 0
    points = ["0 0"]
    for index, value in enumerate(SEQUENCE):
        if value == level:
            continue
        change = edge(index) + PERIOD / 2 + DATA_DELAY
        points += [f"{spice_time(change - DATA_RAMP / 2)} {level * supply:g}",
                   f"{spice_time(change + DATA_RAMP / 2)} {value * supply:g}"]
        level = value
    return points


def source(name: str, nets: str, points: list[str]) -> list[str]:
    return [f"{name} {nets} PWL(", *(f"+ {point}" for point in points), "+ )"]


def mid_rail(supply: float) -> float:
    """Half the supply as the deck writes it, so ngspice's guards and ours compare the same number."""
    return float(f"{supply / 2:g}")


def changes() -> list[int]:
    """Captures that store a value other than the old one."""
    return [index for index, value in enumerate(SEQUENCE) if value != (SEQUENCE[index - 1] if index else 0)]


def measurements(copy: Copy, supply: float) -> list[str]:
    node = f"q_{copy.name}"
    middle = f"{mid_rail(supply):g}"
    lines = []
    for index in range(len(SEQUENCE)):
        start, read = edge(index + 1) - copy.ramp / 2, read_time(index + 1, copy)
        lines += [f"meas tran read_{copy.name}_{index} find v({node}) at={spice_time(read)}",
                  f"meas tran start_{copy.name}_{index} find v({node}) at={spice_time(start)}",
                  f"meas tran low_{copy.name}_{index} min v({node}) from={spice_time(start)} to={spice_time(read)}",
                  f"meas tran high_{copy.name}_{index} max v({node}) from={spice_time(start)} to={spice_time(read)}"]
        if index not in changes():
            continue
        # A crossing is asked for only where Q left the old value and reached the new one, because
        # a when measure that finds none is an ngspice error.
        new, old = ("gt", "lt") if SEQUENCE[index] else ("lt", "gt")
        name = f"{copy.name}_{index}"
        lines += [f"if $&read_{name} {new} {middle} and $&start_{name} {old} {middle}",
                  f"  meas tran cross_{name} when v({node})={middle} cross=1 td={spice_time(start)}",
                  "end"]
    return lines


def names() -> list[str]:
    return [f"{kind}_{copy.name}_{index}" for copy in COPIES for index in range(len(SEQUENCE))
            for kind in ("read", "start", "low", "high")]


def optional_names() -> list[str]:
    return [f"cross_{copy.name}_{index}" for copy in COPIES for index in changes()]


def deck(cell: str, ports: tuple[str, ...], netlist: Path, header: list[str], supply: float) -> str:
    lines = [f"* {cell} capture of {' '.join(map(str, SEQUENCE))}, {LOAD * 1e15:g} fF on every Q",
             *header, f'.include "{netlist}"', "",
             "* SUPPLIES", f"VPWR vpwr 0 {supply:g}", "VGND vgnd 0 0", "",
             "* DATA", *source("VD", "d 0", data_points(supply)), "",
             "* CLOCKS AND COPIES"]
    for copy in COPIES:
        nets = {"CLK": f"clk_{copy.name}", "D": "d", "Q": f"q_{copy.name}"} | SUPPLY_NETS
        lines += [*source(f"VCLK_{copy.name}", f"clk_{copy.name} 0", clock_points(copy, supply)),
                  f"X_{copy.name} {' '.join(nets[port.upper()] for port in ports)} {cell}",
                  f"CLOAD_{copy.name} q_{copy.name} 0 {LOAD * 1e15:g}f"]

    lines += ["", ".control", "set num_threads=1",
              f"tran 1p {spice_time(end_time())} 0 {spice_time(MAX_STEP)}"]
    for copy in COPIES:
        lines += measurements(copy, supply)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_header(corner_name: str, seed: int, pdk_root: str) -> tuple[list[str], float]:
    """Model lines of a corner with its local mismatch section, as a stand-alone run needs them."""
    if corner_name not in CORNERS:
        raise CaptureError(f"unknown corner {corner_name}")
    corner = CORNERS[corner_name]
    return [f".lib {ngspice.models(pdk_root).resolve()} {corner.process}_mm", f".option seed={seed}",
            f".temp {corner.temperature:g}"], corner.supply


# LOG
def parse_log(log: str) -> dict[str, float]:
    return ngspice.measures(log, names(), optional_names())


# DECISION
def misses(values: dict[str, float], copy: Copy, supply: float) -> list[str]:
    """Each capture of the copy that is wrong at the read, or glitches past mid-rail where D equals Q."""
    middle = mid_rail(supply)
    found = []
    old = 0
    for index, value in enumerate(SEQUENCE):
        read = values[f"read_{copy.name}_{index}"]
        if abs(read - value * supply) > middle:
            found.append(f"capture {index} of {value}: Q is {read:.3f} V at the read")
        elif value == old:
            low, high = values[f"low_{copy.name}_{index}"], values[f"high_{copy.name}_{index}"]
            if (value and low < middle) or (not value and high > middle):
                found.append(f"capture {index} of {value} over {old}: Q reaches "
                             f"{low if value else high:.3f} V")
        old = value
    return found


def delays(values: dict[str, float], copy: Copy, supply: float) -> list[float]:
    """CLK 50 % to Q 50 % of each capture that moved Q from the old value to the new one."""
    middle = mid_rail(supply)
    found = []
    for index in changes():
        name = f"{copy.name}_{index}"
        rising = SEQUENCE[index] == 1
        read, start = values[f"read_{name}"], values[f"start_{name}"]
        moved = (read > middle and start < middle) if rising else (read < middle and start > middle)
        if moved != (f"cross_{name}" in values):
            raise CaptureError(f"cross_{name} does not agree with Q at the start ({start:.3f} V) "
                               f"and at the read ({read:.3f} V)")
        if not moved:
            continue
        delay = values[f"cross_{name}"] - edge(index + 1)
        if not -copy.ramp / 2 < delay < read_time(index + 1, copy) - edge(index + 1):
            raise CaptureError(f"cross_{name} is {values[f'cross_{name}']:g} s, outside its capture")
        found.append(delay)
    return found


# RUN
def run(netlist: Path | str, cell: str, folder: Path | str, header: list[str],
        supply: float) -> dict[Copy, tuple[list[str], list[float]]]:
    if not supply > 0:
        raise CaptureError(f"a supply of {supply:g} V is not positive")
    netlist = Path(netlist).resolve()
    ports = subcircuit_ports(netlist, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "capture.sp").write_text(deck(cell, ports, netlist, header, supply))

    result = ngspice.batch(folder, "capture.sp", TIMEOUT)

    check_log(result.stderr)
    values = parse_log(result.stdout)
    return {copy: (misses(values, copy, supply), delays(values, copy, supply)) for copy in COPIES}


# COMMAND LINE
def report(found: dict[Copy, tuple[list[str], list[float]]]) -> list[str]:
    lines = []
    for copy, (wrong, _) in found.items():
        for text in wrong:
            lines.append(f"CLK {copy.slew * 1e9:g} ns: {text}")
    failed = sum(bool(wrong) for wrong, _ in found.values())
    lines += [f"copies = {len(found)}", f"failures = {failed}"]
    # The slowest clock-to-Q shows that each sample draws its own devices, where the count alone may not
    measured = [delay for _, moved in found.values() for delay in moved]
    if measured:
        lines.append(f"slowest_ps = {max(measured) * 1e12:.2f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hewfet.capture",
                                     description="Captures of a flip-flop under the kit's local mismatch")
    parser.add_argument("netlist", nargs="?", help="netlist holding the cell (omit with --from-env)")
    parser.add_argument("cell", help="subcircuit to run")
    parser.add_argument("--from-env", action="store_true",
                        help="take the models, seed and netlist from signoff's $SIGNOFF_HEADER and "
                             "$SIGNOFF_NETLIST and work in $SIGNOFF_DIR")
    parser.add_argument("--corner", help="corner of a stand-alone run, with its mismatch section")
    parser.add_argument("--seed", type=int, default=1, help="seed of a stand-alone run")
    parser.add_argument("--out", help="folder for the deck and log")
    args = parser.parse_args(argv)

    if args.from_env == (args.netlist is not None):
        parser.error("give either NETLIST or --from-env")
    if not args.from_env and not (args.out and args.corner):
        parser.error("give --out and --corner with a NETLIST")
    try:
        if args.from_env:
            netlist, header, folder, vdd = ngspice.signoff_environment(
                ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"), args.out)
            lines, supply = [f'.include "{Path(header).resolve()}"'], ngspice.supply("SIGNOFF_VDD", vdd)
        else:
            netlist, folder = args.netlist, args.out
            lines, supply = corner_header(args.corner, args.seed, os.environ.get("PDK_ROOT", ""))
        found = run(netlist, args.cell, folder, lines, supply)
    except CaptureError as error:
        print(f"hewfet.capture: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
