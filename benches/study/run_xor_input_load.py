#!/usr/bin/env python3

import os
import subprocess
import sys
from pathlib import Path

from ngspice_log import LogError, parse_log

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "benches" / "study"
BUILD = ROOT / "build" / "study"
CELL_CDL = ROOT / "cells" / "hewfet_xor_xnor_1.cdl"

CASE1_RUNS = ["c0", "c20", "h0", "h20"]
CASE4_RUNS = ["ec0", "ec10", "eh0", "eh10"]
SEQUENCE = ["00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00"]
SS_SUPPLY = 1.6
RAIL_MARGIN = 0.1


def on_rail(level, high, supply=SS_SUPPLY, margin=RAIL_MARGIN):
    # 1 nV of slack so a level written exactly at the limit is not lost to float rounding
    target = supply if high else 0.0
    return abs(level - target) <= margin * supply + 1e-9


def simulation_copy(run_dir):
    # The kit models are subcircuits, so every M device line becomes an X call.
    lines = CELL_CDL.read_text().splitlines()
    lines = ["X" + line if line.startswith(("M", "m")) else line for line in lines]
    (run_dir / "hewfet_xor_xnor_1.sim.cdl").write_text("\n".join(lines) + "\n")


def kit_headers(run_dir):
    # ngspice expands no environment variable in .lib, so the paths are written out here.
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    models = kit / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for corner in ("tt", "ss"):
        (run_dir / f"kit_{corner}.spice").write_text(f".lib {models} {corner}\n.include {cells}\n")


def run_deck(deck, expected):
    run_dir = BUILD / deck
    run_dir.mkdir(parents=True, exist_ok=True)
    simulation_copy(run_dir)
    kit_headers(run_dir)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", str(STUDY / f"{deck}.sp")]
    result = subprocess.run(command, cwd=run_dir, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"{deck}: ngspice exited with {result.returncode}")
    try:
        values = parse_log(log, expected)
    except LogError as error:
        sys.exit(f"{deck}: {error}")

    with open(run_dir / "results.txt", "w") as out:
        for name in expected:
            out.write(f"{name} {values[name]:.6e}\n")
    return values


def input_load():
    names = []
    for run in CASE1_RUNS:
        names += [f"{key}_{run}" for key in
                  ("q_a", "q_b", "q_vpwr", "delay_ax", "slew_a", "vx_end", "vxn_end")]
    for run in CASE4_RUNS:
        names += [f"{key}_{run}" for key in
                  ("q_a", "q_b", "e_a", "e_b", "e_vpwr", "vx_end", "vxn_end")]
    values = run_deck("xor_input_load", names)

    # CASE 1
    print("case 1, A from inv_1, B = 0, charge in fC, times in ps")
    print("cell  load  q_a     dq_a    q_b     q_vpwr  delay_ax  slew_a  x_end")
    for cell, base, loaded in (("core", "c0", "c20"), ("buf", "h0", "h20")):
        for run, load in ((base, 0), (loaded, 20)):
            delta = values[f"q_a_{run}"] - values[f"q_a_{base}"]
            print(f"{cell:5} {load:4}  {values[f'q_a_{run}'] * 1e15:6.2f}  {delta * 1e15:6.2f}"
                  f"  {values[f'q_b_{run}'] * 1e15:6.2f}  {values[f'q_vpwr_{run}'] * 1e15:6.2f}"
                  f"  {values[f'delay_ax_{run}'] * 1e12:8.1f}  {values[f'slew_a_{run}'] * 1e12:6.1f}"
                  f"  {values[f'vx_end_{run}']:5.3f}")
    print(f"C*V of the 20 fF load: {20e-15 * 1.8 * 1e15:.2f} fC")

    # CASE 4
    print()
    print("case 4, ideal ramp on A, B = 0, energy in fJ, charge in fC")
    print("cell  load  e_a     e_b     e_vpwr  q_a     q_b     x_end")
    for cell, base, loaded in (("core", "ec0", "ec10"), ("buf", "eh0", "eh10")):
        for run, load in ((base, 0), (loaded, 10)):
            print(f"{cell:5} {load:4}  {values[f'e_a_{run}'] * 1e15:6.2f}  {values[f'e_b_{run}'] * 1e15:6.2f}"
                  f"  {values[f'e_vpwr_{run}'] * 1e15:6.2f}  {values[f'q_a_{run}'] * 1e15:6.2f}"
                  f"  {values[f'q_b_{run}'] * 1e15:6.2f}  {values[f'vx_end_{run}']:5.3f}")
    print(f"C*V^2 of the 10 fF load: {10e-15 * 1.8 ** 2 * 1e15:.2f} fJ")


def logic_ss():
    names = []
    for index in range(len(SEQUENCE)):
        names += [f"vx_s{index:02d}", f"vxn_s{index:02d}"]
    values = run_deck("xor_logic_ss", names)

    print()
    print(f"logic at ss {SS_SUPPLY} V 100 C, 5 fF loads, levels in V")
    print("state  AB  X      XN     result")
    failures = 0
    for index, state in enumerate(SEQUENCE):
        x_high = state[0] != state[1]
        expected = {"vx": x_high, "vxn": not x_high}
        verdict = "pass"
        for pin, high in expected.items():
            if not on_rail(values[f"{pin}_s{index:02d}"], high):
                verdict = "FAIL"
        failures += verdict == "FAIL"
        print(f"{index:5}  {state}  {values[f'vx_s{index:02d}']:5.3f}  {values[f'vxn_s{index:02d}']:5.3f}  {verdict}")
    return failures


def main():
    input_load()
    failures = logic_ss()
    if failures:
        sys.exit(f"{failures} states outside {RAIL_MARGIN:.0%} of a rail")


if __name__ == "__main__":
    main()
