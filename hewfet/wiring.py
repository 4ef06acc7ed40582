import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = ("VGND", "VPWR", "VNB", "VPB")
GROUND = "0"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
FEMTO = 1e15


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple[str, ...]
    capacitors: tuple[Capacitor, ...]


# READING
def value(text: str) -> float:
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"{text!r} is not a number")
    number = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise WiringError(f"{text!r} is not finite")
    if number < 0:
        raise WiringError(f"{text!r} is negative")
    return number


def _capacitor(words: list[str]) -> Capacitor:
    if len(words) != 4:
        raise WiringError(f"a capacitor needs name, two nets and a value, found {len(words)} fields")
    name, first, second, text = words
    if first == second:
        raise WiringError(f"{name} joins {first} to itself")
    return Capacitor(name, first, second, value(text))


def _statements(path: Path) -> list[tuple[int, str]]:
    """Lines with their continuations joined, each with its first line number."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot read the netlist: {error}") from None
    statements: list[tuple[int, str]] = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise WiringError(f"{path}:{number}: continuation line with nothing to continue")
            first, text = statements[-1]
            statements[-1] = (first, f"{text} {line[1:]}")
        else:
            statements.append((number, line))
    return statements


def read(path: Path | str, cell: str) -> Netlist:
    path = Path(path)
    statements = _statements(path)

    found: Netlist | None = None
    index = 0
    while index < len(statements):
        start, line = statements[index]
        words = line.split()
        index += 1
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        if found is not None:
            raise WiringError(f"{path}:{start}: a second .subckt {cell}")
        ports = tuple(word for word in words[2:] if "=" not in word)
        capacitors = []
        while True:
            if index == len(statements):
                raise WiringError(f"{path}: .subckt {cell} at line {start} has no .ends")
            number, line = statements[index]
            index += 1
            where = f"{path}:{number}"
            head = line.split()[0].lower()
            if head == ".ends":
                break
            if head.startswith("."):
                raise WiringError(f"{where}: {head} inside .subckt {cell}")
            # A resistor means the rc extraction, which splits each net into pieces.
            if head.startswith("r"):
                raise WiringError(f"{where}: resistor {line.split()[0]}, extract with parasitics \"c\"")
            if head.startswith("c"):
                try:
                    capacitors.append(_capacitor(line.split()))
                except WiringError as error:
                    raise WiringError(f"{where}: {error}") from None
        if not capacitors:
            raise WiringError(f"{path}: .subckt {cell} has no capacitors")
        found = Netlist(cell, ports, tuple(capacitors))

    if found is None:
        raise WiringError(f"{path}: no .subckt {cell}")
    return found


# FIGURES
def _supplies(supplies) -> frozenset[str]:
    return frozenset(supplies) | {GROUND}


def per_net(netlist: Netlist, supplies=SUPPLIES) -> dict[str, float]:
    quiet = _supplies(supplies)
    wiring = {port: 0.0 for port in netlist.ports if port not in quiet}
    for capacitor in netlist.capacitors:
        for net in (capacitor.first, capacitor.second):
            if net not in quiet:
                wiring[net] = wiring.get(net, 0.0) + capacitor.farads * FEMTO
    return wiring


def signal_total(netlist: Netlist, supplies=SUPPLIES) -> float:
    quiet = _supplies(supplies)
    return sum(capacitor.farads for capacitor in netlist.capacitors
               if capacitor.first not in quiet or capacitor.second not in quiet) * FEMTO


def supply_only(netlist: Netlist, supplies=SUPPLIES) -> float:
    quiet = _supplies(supplies)
    return sum(capacitor.farads for capacitor in netlist.capacitors
               if capacitor.first in quiet and capacitor.second in quiet) * FEMTO


def largest(netlist: Netlist, supplies=SUPPLIES) -> tuple[str, float]:
    wiring = per_net(netlist, supplies)
    if not wiring:
        raise WiringError(f"{netlist.cell} has no signal net")
    # Equal nets go to the name that sorts first, so line order cannot change the answer.
    return min(wiring.items(), key=lambda item: (-item[1], item[0]))


# COMMAND LINE
def figure_names(nets) -> dict[str, str]:
    names: dict[str, str] = {}
    taken: dict[str, str] = {}
    for net in nets:
        name = "net_" + re.sub(r"[^A-Za-z0-9_]", "_", net) + "_fF"
        # Figure names reach signoff in lower case, so X and x would collide.
        if name.lower() in taken:
            raise WiringError(f"nets {taken[name.lower()]} and {net} both print as {name}")
        taken[name.lower()] = net
        names[net] = name
    return names


def report(netlist: Netlist, supplies=SUPPLIES) -> list[str]:
    wiring = per_net(netlist, supplies)
    name, most = largest(netlist, supplies)
    names = figure_names(sorted(wiring))
    lines = [f"{netlist.cell}: largest signal net {name}",
             f"signal_fF = {signal_total(netlist, supplies):.3f}",
             f"supply_fF = {supply_only(netlist, supplies):.3f}",
             f"largest_fF = {most:.3f}"]
    lines += [f"{names[net]} = {wiring[net]:.3f}" for net in sorted(wiring)]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hewfet.wiring",
                                     description="Signal wiring capacitance of an extracted cell, in fF")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (omit with --from-env)")
    parser.add_argument("cell", help="subcircuit to measure")
    parser.add_argument("--from-env", action="store_true", help="read the netlist named by $SIGNOFF_NETLIST")
    parser.add_argument("--supplies", default=" ".join(SUPPLIES),
                        help="supply nets, space or comma separated (node 0 is always one)")
    args = parser.parse_args(argv)

    if args.from_env == (args.netlist is not None):
        parser.error("give either NETLIST or --from-env")
    supplies = args.supplies.replace(",", " ").split()
    try:
        if args.from_env:
            path = os.environ.get("SIGNOFF_NETLIST", "")
            if not path:
                raise WiringError("SIGNOFF_NETLIST is not set")
        else:
            path = args.netlist
        lines = report(read(path, args.cell), supplies)
    except WiringError as error:
        print(f"hewfet.wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
