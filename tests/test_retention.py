import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hewfet import retention
from hewfet.retention import CASES, RetentionError

ROOT = Path(__file__).resolve().parents[1]
CASES_FOLDER = Path(__file__).parent / "cases"
KNOWN = CASES_FOLDER / "retention_known.spice"
SCHEMATIC = ROOT / "cells" / "hewfet_tspc_dff_1.cdl"
CELL = "hewfet_tspc_dff_1"
KEEPERS = ("MN7", "MN9", "MP6", "MN10")

SUPPLY = retention.SUPPLY
LIMIT = retention.BAND * SUPPLY
WINDOW_US = retention.WINDOW * 1e6


def case(name):
    (found,) = [case for case in CASES if case.name == name]
    return found


def held_values():
    """Measures of eight copies that all captured and held their value."""
    values = {}
    for each in CASES:
        rail = each.stored * SUPPLY
        values |= {f"before_{each.name}": SUPPLY - rail, f"stored_{each.name}": rail,
                   f"low_{each.name}": rail - 0.01, f"high_{each.name}": rail + 0.01}
    return values


def log_of(values):
    lines = ["Circuit: * retention", "Doing analysis at TEMP = 100.000000 and TNOM = 27.000000"]
    for name, value in values.items():
        at = "  at=  5.006000e-06" if name.startswith(("low_", "high_")) else ""
        lines.append(f"{name}=  {value:.6e}{at}")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def parse(log):
    return retention.parse_log(log, retention.required_names(), retention.optional_names())


def write_netlist(folder, name, ports, cell=CELL):
    path = folder / name
    path.write_text(f".subckt {cell} {' '.join(ports)}\nR1 Q VGND 1k\n.ends {cell}\n")
    return path


# NETLIST
def test_ports_in_any_order(tmp_path):
    ports = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert retention.subcircuit_ports(write_netlist(tmp_path, "kit.spice", ports), CELL) == ports


def test_continued_subckt_line(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text(f".subckt {CELL} CLK D Q\n+ VGND VNB VPB VPWR\n.ends\n")
    assert retention.subcircuit_ports(path, CELL) == retention.PORTS


@pytest.mark.parametrize("text, message", [
    (f".subckt {CELL} CLK D Q VGND VPB VPWR\n.ends\n", "expected CLK D Q"),
    (f".subckt {CELL} CLK D Q QN VGND VNB VPB VPWR\n.ends\n", "expected CLK D Q"),
    (".subckt other CLK D Q VGND VNB VPB VPWR\n.ends\n", "no .subckt"),
    (f".subckt {CELL} CLK D Q VGND VNB VPB VPWR\n.ends\n" * 2, "a second .subckt"),
])
def test_wrong_netlist_fails(tmp_path, text, message):
    path = tmp_path / "wrong.spice"
    path.write_text(text)
    with pytest.raises(RetentionError, match=re.escape(message)):
        retention.subcircuit_ports(path, CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RetentionError, match="cannot read"):
        retention.subcircuit_ports(tmp_path / "missing.spice", CELL)


# DECK
def deck_text(tmp_path, ports=retention.PORTS):
    return retention.deck(CELL, ports, tmp_path / "cell.spice", "/pdk")


def waveforms(text):
    """Each PWL source's points, read back from the deck."""
    sources, name = {}, None
    for line in text.splitlines():
        if "PWL(" in line:
            name = line.split()[0]
            sources[name] = []
        elif name and line.startswith("+ ") and line != "+ )":
            moment, level = line[2:].split()
            sources[name].append((float(moment.rstrip("n")) * 1e-9, float(level)))
        else:
            name = None
    return sources


def level_at(points, moment):
    for (start, first), (stop, second) in zip(points, points[1:]):
        if start <= moment <= stop:
            return first + (second - first) * (moment - start) / (stop - start)
    return points[-1][1]


def test_deck_sets_its_own_corner(tmp_path):
    text = deck_text(tmp_path)
    assert text.startswith("* ")
    assert "\n.lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ff\n" in text
    assert f'\n.include "{tmp_path / "cell.spice"}"\n' in text
    assert "\n.temp 100\n" in text
    assert "\nVPWR vpwr 0 1.95\n" in text
    assert text.rstrip().endswith(".endc\n.end")


def test_deck_has_eight_loaded_copies_wired_by_port_name(tmp_path):
    ports = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    copies = [line.split() for line in deck_text(tmp_path, ports).splitlines() if line.startswith("X")]
    assert len(copies) == 8
    assert copies[0] == ["X0", "clk_high", "d0_held", "vgnd", "vgnd", "vpwr", "vpwr", "q0_clk_high_d_held", CELL]
    assert {tuple(copy[1:3]) for copy in copies} == {(each.clock_net, each.data_net) for each in CASES}
    assert deck_text(tmp_path).count(" 2f\n") == 8


def test_pwl_points_strictly_increase(tmp_path):
    for points in waveforms(deck_text(tmp_path)).values():
        moments = [moment for moment, _ in points]
        assert moments == sorted(set(moments))


@pytest.mark.parametrize("name", [each.name for each in CASES])
def test_stimulus_of_each_case(tmp_path, name):
    each = case(name)
    sources = waveforms(deck_text(tmp_path))
    clock = sources[f"VCLK_{each.clock.upper()}"]
    data = sources[f"VD{each.stored}_{each.data.upper()}"]
    value, other = each.stored * SUPPLY, (1 - each.stored) * SUPPLY

    # Earlier edge stores the other value, D is set 3 ns ahead of the capturing edge at 6 ns
    assert [level_at(clock, moment * 1e-9) for moment in (0.5, 1.5, 2.5, 5.9, 6.1)] == [0, SUPPLY, 0, 0, SUPPLY]
    assert level_at(data, 1.5e-9) == other
    assert level_at(data, 5.9e-9) == level_at(data, 6.25e-9) == value
    assert level_at(data, 6.3e-9) == pytest.approx(SUPPLY / 2 if each.data == "changed" else value)

    # Clock stopped high at the edge, or low 1 ns later
    stopped = SUPPLY if each.clock == "high" else 0.0
    assert level_at(clock, 6.9e-9) == SUPPLY
    assert level_at(clock, 7.1e-9) == level_at(clock, 5e-6) == stopped
    assert level_at(data, 5e-6) == (value if each.data == "held" else other)


def test_measures_start_after_the_check(tmp_path):
    text = deck_text(tmp_path)
    for each in CASES:
        assert f"meas tran stored_{each.name} find v({each.name}) at=6.9n" in text
        assert f"meas tran low_{each.name} min v({each.name}) from=6.9n to=5006n" in text
    assert "when v(q1_clk_low_d_held)=1.755 fall=1 td=6.9n" in text
    assert "when v(q0_clk_low_d_held)=0.195 rise=1 td=6.9n" in text
    assert "tran 10p 5006n 0 1n" in text


# LOG
def test_log_is_read():
    values = held_values() | {"below_q1_clk_low_d_held": 2.5e-6}
    assert parse(log_of(values)) == pytest.approx(values, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda log: log.replace("stored_q1_clk_low_d_held=  1.950000e+00", "stored_q1_clk_low_d_held=  1.95.0e+00"),
     "not a number"),
    (lambda log: log.replace("high_q0_clk_high_d_held=  1.000000e-02", "high_q0_clk_high_d_held=  1.0e-02x"),
     "not a number"),
    (lambda log: "\n".join(line for line in log.splitlines() if "q0_clk_low_d_changed" not in line),
     "missing measurements"),
    (lambda log: log.replace("low_q1_clk_high_d_held=  1.940000e+00", "low_q1_clk_high_d_held=  nan"),
     "not a number"),
    (lambda log: log.replace("at=  5.006000e-06", "at=  nan", 1), "not a number"),
    (lambda log: log.replace("stored_q0_clk_high_d_held=  0.000000e+00", "stored_q0_clk_high_d_held=  inf"),
     "not a number"),
    (lambda log: log + "Error: measure  below_q1_clk_low_d_held  when(WHEN) : out of interval\n",
     "ngspice reported"),
    (lambda log: log + " meas tran below_q1_clk_low_d_held when v(q1_clk_low_d_held)=1.755 fall=1 td=6.9n failed!\n",
     "ngspice reported"),
    (lambda log: log + "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", "ngspice reported"),
    (lambda log: log + "low_q0_clk_high_d_held=  0.000000e+00\n", "printed twice"),
    (lambda log: "", "missing measurements"),
])
def test_broken_log_fails(edit, message):
    with pytest.raises(RetentionError, match=message):
        parse(edit(log_of(held_values())))


# DECISION
def test_every_case_held():
    assert retention.retention(held_values()) == {each: retention.WINDOW for each in CASES}


@pytest.mark.parametrize("name, extreme, kind, level", [
    ("q1_clk_low_d_held", "low", "below", SUPPLY - LIMIT),
    ("q0_clk_high_d_changed", "high", "above", LIMIT),
    ("q1_clk_high_d_held", "high", "above", SUPPLY + LIMIT),
    ("q0_clk_low_d_changed", "low", "below", -LIMIT),
])
def test_just_past_the_band_is_lost_and_at_it_held(name, extreme, kind, level):
    outward = 1 if kind == "above" else -1
    values = held_values() | {f"{extreme}_{name}": level}
    assert retention.retention(values)[case(name)] == retention.WINDOW

    values[f"{extreme}_{name}"] = level + outward * 0.005
    with pytest.raises(RetentionError, match=f"{kind}_{name} is missing"):
        retention.retention(values)
    values[f"{kind}_{name}"] = 1.2e-6
    assert retention.retention(values)[case(name)] == pytest.approx(1.2e-6 - retention.CAPTURE)


def test_earlier_leave_is_taken():
    values = held_values() | {"low_q0_clk_low_d_held": -0.3, "high_q0_clk_low_d_held": 0.3,
                              "below_q0_clk_low_d_held": 3e-6, "above_q0_clk_low_d_held": 2e-6}
    assert retention.retention(values)[case("q0_clk_low_d_held")] == pytest.approx(2e-6 - retention.CAPTURE)


@pytest.mark.parametrize("moment", [6e-9, 5.1e-6])
def test_leave_outside_the_window_fails(moment):
    values = held_values() | {"low_q1_clk_low_d_held": 1.0, "below_q1_clk_low_d_held": moment}
    with pytest.raises(RetentionError, match="outside the retention window"):
        retention.retention(values)


@pytest.mark.parametrize("name", ["q0_clk_high_d_changed", "q1_clk_low_d_held"])
def test_copy_that_never_captured_fails(name):
    each = case(name)
    inward = 1 if each.stored == 0 else -1
    edge = each.stored * SUPPLY - inward * LIMIT
    values = held_values() | {f"stored_{name}": edge}
    assert retention.retention(values)[each] == retention.WINDOW

    values[f"stored_{name}"] = edge - inward * 0.005
    with pytest.raises(RetentionError, match=f"{name}: .* never captured"):
        retention.retention(values)


@pytest.mark.parametrize("name", ["q0_clk_low_d_changed", "q1_clk_high_d_held"])
def test_copy_without_the_other_value_first_fails(name):
    each = case(name)
    values = held_values() | {f"before_{name}": each.stored * SUPPLY}
    with pytest.raises(RetentionError, match=f"{name}: .* did not store {1 - each.stored}"):
        retention.retention(values)


@pytest.mark.parametrize("first, second, least", [
    (1.0e-6, 2.0e-6, "q0_clk_high_d_held"),
    (2.0e-6, 1.0e-6, "q1_clk_low_d_changed"),
])
def test_shortest_case(first, second, least):
    times = {each: retention.WINDOW for each in CASES}
    times[case("q0_clk_high_d_held")] = first
    times[case("q1_clk_low_d_changed")] = second
    assert retention.shortest(times) == (case(least), 1.0e-6)


def test_report_lines():
    times = {each: retention.WINDOW for each in CASES} | {case("q1_clk_high_d_changed"): 0.25e-6}
    lines = retention.report(CELL, times)
    assert lines[0].endswith("Q held in 7 of 8 cases for the whole 5 us window, first lost q1_clk_high_d_changed")
    assert lines[1:] == [f"{each.name}_us = {0.25 if each.name == 'q1_clk_high_d_changed' else 5}" for each in CASES] \
        + ["shortest_us = 0.25"]


# COMMAND LINE
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / retention.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* nokit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return write_netlist(tmp_path, "cell.spice", retention.PORTS)


def fake_ngspice(folder, monkeypatch, log="", status=0, pause=0):
    """An ngspice on PATH that prints a given log."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    (bin_folder / "canned.log").write_text(log)
    script = bin_folder / "ngspice"
    # exec, so a time-out kills the sleep itself and leaves nothing running
    body = f"exec sleep {pause}" if pause else f"cat '{bin_folder / 'canned.log'}'\nexit {status}"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def test_command_prints_figures(tmp_path, fake_kit, monkeypatch, capsys):
    values = held_values() | {"low_q1_clk_high_d_changed": 0.5, "below_q1_clk_high_d_changed": 1.006e-6}
    fake_ngspice(tmp_path, monkeypatch, log_of(values))
    assert retention.main([str(fake_kit), CELL, "--out", str(tmp_path / "run")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "q1_clk_high_d_changed_us = 1" in lines and "q0_clk_high_d_held_us = 5" in lines
    assert lines[-1] == "shortest_us = 1"
    assert (tmp_path / "run" / "retention.sp").is_file() and (tmp_path / "run" / "retention.log").is_file()


def test_command_reads_signoff_environment(tmp_path, fake_kit, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, log_of(held_values()))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(fake_kit))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert retention.main(["--from-env", CELL]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "shortest_us = 5"
    assert f'.include "{fake_kit}"' in (tmp_path / "signoff" / "retention.sp").read_text()


@pytest.mark.parametrize("log, status, message", [
    (log_of(held_values()), 1, "ngspice exited with 1"),
    (log_of(held_values() | {"stored_q1_clk_low_d_changed": 1.5}), 0, "never captured"),
    (log_of({name: value for name, value in held_values().items() if "q0_clk_low_d_held" not in name}), 0,
     "missing measurements"),
])
def test_command_fails_on_a_bad_run(tmp_path, fake_kit, monkeypatch, capsys, log, status, message):
    fake_ngspice(tmp_path, monkeypatch, log, status)
    assert retention.main([str(fake_kit), CELL, "--out", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and message in output.err


def test_command_fails_on_a_hung_ngspice(tmp_path, fake_kit, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, log_of(held_values()), pause=10)
    monkeypatch.setattr(retention, "TIMEOUT", 0.5)
    assert retention.main([str(fake_kit), CELL, "--out", str(tmp_path / "run")]) == 1
    assert "ngspice ran past 0.5 s" in capsys.readouterr().err


def test_command_fails_without_ngspice(tmp_path, fake_kit, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert retention.main([str(fake_kit), CELL, "--out", str(tmp_path / "run")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("argv, unset, message", [
    (["missing.spice", CELL, "--out", "run"], (), "cannot read"),
    (["--from-env", CELL], ("SIGNOFF_NETLIST",), "SIGNOFF_NETLIST is not set"),
    (["--from-env", CELL], ("SIGNOFF_DIR",), "SIGNOFF_DIR is not set"),
    (["cell.spice", CELL, "--out", "run"], ("PDK_ROOT",), "PDK_ROOT"),
])
def test_command_fails_with_nothing_on_stdout(tmp_path, fake_kit, monkeypatch, capsys, argv, unset, message):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(fake_kit))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    for name in unset:
        monkeypatch.delenv(name)
    assert retention.main(argv) == 1
    output = capsys.readouterr()
    assert output.out == "" and message in output.err


@pytest.mark.parametrize("argv", [["cell.spice", CELL, "--from-env"], [CELL], ["cell.spice", CELL]])
def test_command_needs_one_netlist_and_a_folder(argv):
    with pytest.raises(SystemExit):
        retention.main(argv)


def test_module_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hewfet.retention", str(tmp_path / "missing.spice"), CELL,
                             "--out", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == "" and "cannot read" in result.stderr


# SIMULATIONS
def schematic_netlist(folder, drop=()):
    """The schematic for ngspice, whose kit devices are subcircuits, less the named devices."""
    lines, dropped = [], []
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith("M"):
            if line.split()[0] in drop:
                dropped.append(line.split()[0])
                continue
            line = "X" + line
        lines.append(line)
    assert sorted(dropped) == sorted(drop)
    path = folder / "schematic.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The hand-check cell and the schematic with and without keepers, run together to save wall time."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("runs")
    (folder / "with").mkdir()
    (folder / "without").mkdir()
    jobs = {
        "known": (KNOWN, "flop"),
        "with": (schematic_netlist(folder / "with"), CELL),
        "without": (schematic_netlist(folder / "without", KEEPERS), CELL),
    }
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(retention.run, netlist, cell, folder / name / "run")
                   for name, (netlist, cell) in jobs.items()}
    return {name: future.result() for name, future in futures.items()}


def test_hand_check_of_leaving_time(runs):
    # Q floats from the clock's fall, 1 ns after the capturing edge, and moves at I / C
    capacitance, current = 50e-15 + retention.LOAD, 5e-9
    expected = (retention.CLOCK_STOP_LOW - retention.CAPTURE) + capacitance * LIMIT / current
    times = runs["known"]
    for each in CASES:
        if each.clock == "low":
            assert times[each] == pytest.approx(expected, rel=0.01)
        else:
            assert times[each] == retention.WINDOW


def test_latch_fails_as_never_captured(tmp_path, kit, capsys):
    assert retention.main([str(KNOWN), "latch", "--out", str(tmp_path)]) == 1
    assert "q0_clk_high_d_changed: Q is 1.950 V" in capsys.readouterr().err


def test_schematic_holds_every_case(runs):
    assert runs["with"] == {each: retention.WINDOW for each in CASES}


def test_schematic_without_keepers_loses_its_value(runs):
    times = runs["without"]
    lost = {each.name for each, time in times.items() if time < 1e-6}
    assert lost == {"q0_clk_high_d_changed", "q1_clk_high_d_changed", "q1_clk_low_d_held", "q1_clk_low_d_changed"}
