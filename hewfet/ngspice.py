import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

MODELS = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")
BAD_LOG = re.compile(r"error|failed|can't|cannot|unable|singular|timestep too small|aborted|"
                     r"no such command|not a valid|undefined|too (?:few|many) parameters", re.IGNORECASE)
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class NgspiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    supply: float
    temperature: float


CORNERS = {
    "tt_025C_1v80": Corner("tt", 1.80, 25),
    "ss_100C_1v60": Corner("ss", 1.60, 100),
    "ff_100C_1v95": Corner("ff", 1.95, 100),
}


def models(pdk_root: str | None) -> Path:
    """The combined model library under PDK_ROOT."""
    if not pdk_root or not Path(pdk_root, MODELS).is_file():
        raise NgspiceError(f"no {MODELS} under PDK_ROOT ({pdk_root or 'not set'})")
    return Path(pdk_root, MODELS)


def subcircuit_ports(netlist: Path | str, cell: str, expected) -> tuple[str, ...]:
    """Port names of the one .subckt of cell, which must be the expected ports in any order."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NgspiceError(f"{netlist}: cannot read the netlist: {error}") from None

    found = None
    for line in re.sub(r"\n[ \t]*\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            if found is not None:
                raise NgspiceError(f"{netlist}: a second .subckt {cell}")
            found = tuple(word for word in words[2:] if "=" not in word)
    if found is None:
        raise NgspiceError(f"{netlist}: no .subckt {cell}")
    if sorted(port.upper() for port in found) != sorted(expected):
        raise NgspiceError(f"{cell} has ports {' '.join(found)}, expected {' '.join(expected)}")
    return found


def number(name: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise NgspiceError(f"{name} is not a number: {text}") from None
    if not math.isfinite(value):
        raise NgspiceError(f"{name} is not a number: {text}")
    return value


def supply(name: str, text: str) -> float:
    value = number(name, text)
    if value <= 0:
        raise NgspiceError(f"{name} is {text}, not a positive supply")
    return value


def check_log(log: str) -> None:
    bad = [line.strip() for line in log.splitlines() if BAD_LOG.search(line)]
    if bad:
        raise NgspiceError(f"ngspice reported: {bad[0]}")


MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(.*)$")
FIELD = re.compile(r"(\w+)=\s*(\S+)")


def measures(log: str, required, optional=()) -> dict[str, float]:
    """Measures printed in a log, by name; a required one missing, one printed twice or a garbled
    number (its at= field too) fails, as does any line that reports an error."""
    check_log(log)

    known = set(required) | set(optional)
    values: dict[str, float] = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1) not in known:
            continue
        name, text, rest = match.groups()
        if name in values:
            raise NgspiceError(f"{name} is printed twice")
        values[name] = number(name, text)
        for field, other in FIELD.findall(rest):
            number(f"{name} ({field})", other)

    missing = [name for name in required if name not in values]
    if missing:
        raise NgspiceError(f"missing measurements {', '.join(missing)}")
    return values


def signoff_environment(names, folder: str | None = None) -> tuple[str, ...]:
    """Values of signoff's variables in the order named, each of which must be set; a folder
    given on the command line stands in for SIGNOFF_DIR."""
    values = []
    for name in names:
        value = folder if name == "SIGNOFF_DIR" and folder else os.environ.get(name, "")
        if not value:
            raise NgspiceError(f"{name} is not set")
        values.append(value)
    return tuple(values)


def batch(folder: Path, deck: str, timeout: float) -> subprocess.CompletedProcess:
    """ngspice -b on one deck in its folder, single-threaded; the log is kept beside the deck."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran past {timeout} s") from None
    log = Path(folder, deck).with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode}, see {log}")
    return result
