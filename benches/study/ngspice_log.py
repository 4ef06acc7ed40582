import re
import sys
from pathlib import Path

# The studies run as scripts from this folder, so the package is found from the project root
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from hewfet.ngspice import CORNERS, MODELS, NgspiceError, check_log, number  # noqa: E402

MEASURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)")
FIELD = re.compile(r"(\w+)=\s*(\S+)")
STUDY_CORNERS = {name: CORNERS[name] for name in ("tt_025C_1v80", "ss_100C_1v60")}

LogError = NgspiceError


def parse_log(log, expected):
    check_log(log)

    values = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if match and match.group(1) in expected:
            name, text = match.groups()
            values[name] = number(name, text)
            # An integ window outside the run prints 0 with from= nan, which is no measurement
            for field, value in FIELD.findall(line.strip()[match.end():]):
                number(f"{name} ({field})", value)

    missing = [name for name in expected if name not in values]
    if missing:
        raise LogError(f"missing measurements {', '.join(missing)}")
    return values
