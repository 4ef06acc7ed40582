import math
import re

MEASURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)")
FIELD = re.compile(r"(\w+)=\s*(\S+)")
BAD_LOG = re.compile(r"error|failed|can't find|singular|timestep too small", re.IGNORECASE)


class LogError(Exception):
    pass


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{name} is not a number: {text}") from None
    if not math.isfinite(value):
        raise LogError(f"{name} is not a number: {text}")
    return value


def parse_log(log, expected):
    bad = [line for line in log.splitlines() if BAD_LOG.search(line)]
    if bad:
        raise LogError(f"ngspice reported: {bad[0].strip()}")

    values = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if match and match.group(1) in expected:
            name, text = match.groups()
            values[name] = _number(name, text)
            # An integ window outside the run prints 0 with from= nan, which is no measurement
            for field, number in FIELD.findall(line.strip()[match.end():]):
                _number(f"{name} ({field})", number)

    missing = [name for name in expected if name not in values]
    if missing:
        raise LogError(f"missing measurements {', '.join(missing)}")
    return values
