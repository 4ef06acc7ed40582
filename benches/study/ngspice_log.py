import math
import re

MEASURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)")
BAD_LOG = re.compile(r"error|failed|can't find|singular|timestep too small", re.IGNORECASE)


class LogError(Exception):
    pass


def parse_log(log, expected):
    bad = [line for line in log.splitlines() if BAD_LOG.search(line)]
    if bad:
        raise LogError(f"ngspice reported: {bad[0].strip()}")

    values = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if match and match.group(1) in expected:
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise LogError(f"{name} is not a number: {text}") from None
            if not math.isfinite(value):
                raise LogError(f"{name} is not a number: {text}")
            values[name] = value

    missing = [name for name in expected if name not in values]
    if missing:
        raise LogError(f"missing measurements {', '.join(missing)}")
    return values
