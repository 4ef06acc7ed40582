import os
import stat
import sys

from hewfet.ngspice import MODELS


def interpolate(points, moment):
    """Level of a piecewise-linear waveform of (time, level) points, flat past either end."""
    if moment <= points[0][0]:
        return points[0][1]
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    return points[-1][1]


# FAKE NGSPICE
# A pipe-mode stand-in whose FAKE_NGSPICE mode picks the way it misbehaves.
FAKE_NGSPICE = """\
import os, sys
mode = os.environ["FAKE_NGSPICE"]
if mode == "exit":
    sys.exit(1)
for line in sys.stdin:
    command = line.strip()
    if command == "quit":
        break
    if mode == "silent":
        continue
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command.startswith("wrdata ") and mode != "nowave":
        name, *vectors = command.split()[1:]
        fields = " ".join("abc" if mode == "garbled" else "0" for _ in vectors)
        open(name, "w").write(f"time {' '.join(vectors)}\\n0 {fields}\\n1e-9 {fields}\\n")
    elif command.startswith("tran ") and mode == "error":
        print("doAnalyses: TRAN:  Timestep too small; time = 5e-09", flush=True)
    elif command.startswith("meas ") and mode == "nomeas":
        print(command, flush=True)
"""


def install_fake_ngspice(folder, monkeypatch):
    """The fake ngspice first on PATH and an empty model file under PDK_ROOT."""
    binaries = folder / "bin"
    binaries.mkdir()
    script = binaries / "ngspice"
    script.write_text(f"#!{sys.executable}\n{FAKE_NGSPICE}")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    kit = folder / "pdk"
    (kit / MODELS).parent.mkdir(parents=True)
    (kit / MODELS).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))
