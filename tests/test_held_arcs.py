import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hewfet import held_arcs, ngspice
from hewfet.held_arcs import (CHECKS, COMPLEMENTS, LEAST, SELECT_FALLS, SELECT_RISES, Case, Check, Copy,
                              HeldArcError, Row)

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "held_arcs.lib"
INVERTER = CASES / "char_inverter.spice"
MUX = "hewfet_mux2i_1"
MUX_INPUTS = ["A0", "A1", "S", "S_N"]
SUPPLY = 1.8
PS = 1e-12
NS = 1e-9
COPY = Copy(0, SELECT_FALLS, 0.01, 0.0005)


def check(related="S", when=None, rises=True):
    return Check(related, "Y", rises, when, (SELECT_FALLS,), ((0.01, 0.0005),))


def edge_values(rises, start=None, swapped=False):
    """Measures of copy c0: S at 50% at 250 ps, S_N at 270 ps, and an output edge through 50% at
    330 ps that spends 80 ps between 20% and 80%."""
    start = (0.0 if rises else SUPPLY) if start is None else start
    low, high = (300 * PS, 380 * PS) if rises != swapped else (380 * PS, 300 * PS)
    return {"in_s_c0": 250 * PS, "in_s_n_c0": 270 * PS, "start_y_c0": start,
            "t20_y_c0": low, "t50_y_c0": 330 * PS, "t80_y_c0": high}


@pytest.fixture(scope="module")
def library():
    return held_arcs.read_library(LIBRARY)


# COPIES
def test_mux_checks_share_their_copies():
    copies = held_arcs.copies_of(CHECKS[MUX])
    assert len(copies) == 8
    assert [copy.index for copy in copies] == list(range(8))
    assert len({(copy.case, copy.slew, copy.load) for copy in copies}) == 8
    for case in (SELECT_FALLS, SELECT_RISES):
        assert sorted((copy.slew, copy.load) for copy in copies if copy.case == case) == sorted(held_arcs.SELECT_POINTS)


# LEVELS
@pytest.mark.parametrize("case", [SELECT_FALLS, SELECT_RISES])
def test_select_complement_opposes_select(case):
    start, end = held_arcs.levels(case, COMPLEMENTS[MUX], MUX_INPUTS)
    assert start["S"] == (0 if case.rising else 1) and end["S"] == 1 - start["S"]
    assert start["S_N"] == 1 - start["S"] and end["S_N"] == 1 - end["S"]
    assert {pin: start[pin] for pin in ("A0", "A1")} == {pin: end[pin] for pin in ("A0", "A1")} == dict(case.held)


def test_input_without_a_level_fails():
    with pytest.raises(HeldArcError, match="holds no level for A1"):
        held_arcs.levels(Case("S", False, (("A0", 0),)), COMPLEMENTS[MUX], MUX_INPUTS)


# FIGURES
@pytest.mark.parametrize("related, delay", [("S", 80 * PS), ("S_N", 60 * PS)])
def test_delay_runs_from_the_related_pin(related, delay):
    assert held_arcs.figures(edge_values(True), COPY, related, "Y", True, SUPPLY)[0] == pytest.approx(delay)


@pytest.mark.parametrize("rises", [True, False])
def test_transition_of_each_output_edge(rises):
    assert held_arcs.figures(edge_values(rises), COPY, "S", "Y", rises, SUPPLY)[1] == pytest.approx(80 * PS)


@pytest.mark.parametrize("rises", [True, False])
def test_edge_in_the_wrong_sense_fails(rises):
    with pytest.raises(HeldArcError, match="20% to 80% in order"):
        held_arcs.figures(edge_values(rises, swapped=True), COPY, "S", "Y", rises, SUPPLY)


@pytest.mark.parametrize("rises, start, passes", [
    (True, 0.179, True), (True, 0.181, False), (True, -0.179, True),
    (False, 1.621, True), (False, 1.619, False),
])
def test_output_starts_at_its_old_rail(rises, start, passes):
    values = edge_values(rises, start)
    if passes:
        held_arcs.figures(values, COPY, "S", "Y", rises, SUPPLY)
    else:
        with pytest.raises(HeldArcError, match="when the edge starts"):
            held_arcs.figures(values, COPY, "S", "Y", rises, SUPPLY)


# SLOWEST CASE
@pytest.mark.parametrize("found", [[(100 * PS, 90 * PS), (120 * PS, 80 * PS)],
                                   [(120 * PS, 80 * PS), (100 * PS, 90 * PS)]])
def test_slowest_takes_the_greater_delay(found):
    assert held_arcs.slowest(found) == (120 * PS, 80 * PS)


def test_slowest_of_nothing_fails():
    with pytest.raises(HeldArcError, match="no case"):
        held_arcs.slowest([])


# LIBERTY
@pytest.mark.parametrize("when, slew, load, delay, transition", [
    ("!A0&A1", 0.01, 0.0005, 0.0651, 0.0817),
    ("!A0&A1", 0.01, 0.00620138, 0.1318, 0.1760),
    ("!A0&A1", 0.122474, 0.0005, 0.1035, 0.0868),
    ("!A0&A1", 0.122474, 0.00620138, 0.1702, 0.1794),
    (None, 0.01, 0.0005, 0.0663, 0.0825),
    (None, 0.122474, 0.00620138, 0.1715, 0.1806),
])
def test_table_entry_of_each_group(library, when, slew, load, delay, transition):
    group = check(when=when)
    assert held_arcs.table_value(library, MUX, group, "delay", slew, load) == pytest.approx(delay * NS)
    assert held_arcs.table_value(library, MUX, group, "transition", slew, load) == pytest.approx(transition * NS)


@pytest.mark.parametrize("cell, group, kind, slew, load, message", [
    (MUX, check(), "delay", 0.05, 0.0005, "not a point of cell_rise"),
    (MUX, check(), "delay", 0.01, 0.001, "not a point of cell_rise"),
    (MUX, check(when="A0&!A1"), "delay", 0.01, 0.0005, "0 timing groups"),
    (MUX, check("A1"), "delay", 0.01, 0.0005, "0 timing groups"),
    (MUX, check("S_N"), "delay", 0.01, 0.0005, "2 timing groups"),
    (MUX, check("A0"), "transition", 0.01, 0.0005, "0 rise_transition tables"),
    (MUX, check(rises=False), "delay", 0.01, 0.0005, "0 cell_fall tables"),
    ("nokit_mux2i_1", check(), "delay", 0.01, 0.0005, "nokit_mux2i_1: 0 cell groups"),
])
def test_table_that_cannot_be_read_fails(library, cell, group, kind, slew, load, message):
    with pytest.raises(HeldArcError, match=message):
        held_arcs.table_value(library, cell, group, kind, slew, load)


@pytest.mark.parametrize("path, message", [(CASES / "held_arcs_missing.lib", "cannot read"),
                                           (CASES / "held_arcs_garbled.lib", "liberty-parser cannot read it")])
def test_unreadable_library_fails(path, message):
    with pytest.raises(HeldArcError, match=message):
        held_arcs.read_library(path)


def test_timing_group_with_two_whens_fails_cleanly():
    library = held_arcs.read_library(CASES / "held_arcs_when_twice.lib")
    with pytest.raises(HeldArcError):
        held_arcs.table_value(library, MUX, check(), "delay", 0.01, 0.0005)


# COMPARISON
@pytest.mark.parametrize("delay, transition, passes", [
    (LEAST * 0.999, 80 * PS, False),
    (80 * PS, LEAST * 0.999, False),
    (LEAST * 1.001, LEAST * 1.001, True),
])
def test_figures_faster_than_the_least_fail(library, delay, transition, passes):
    group = check()
    found = {(group, 0.01, 0.0005): (delay, transition)}
    if passes:
        rows = held_arcs.compare(library, MUX, (group,), found)
        assert [(row.simulated, row.library) for row in rows] == [(delay, pytest.approx(0.0663 * NS)),
                                                                  (transition, pytest.approx(0.0825 * NS))]
    else:
        with pytest.raises(HeldArcError, match="below the 40 ps"):
            held_arcs.compare(library, MUX, (group,), found)


@pytest.mark.parametrize("library_value, error", [(110 * PS, 0.1), (90 * PS, -0.1)])
def test_error_is_relative_to_the_simulation(library_value, error):
    assert Row("S->Y", 100 * PS, library_value).error == pytest.approx(error)


# REPORT
@pytest.mark.parametrize("errors", [(6, -8), (-8, 6), (-6, 8), (8, -6)])
def test_worst_is_the_greatest_absolute_error(errors):
    rows = [Row(f"point {index}", 100 * PS, (100 + error) * PS) for index, error in enumerate(errors)]
    assert held_arcs.report(rows)[-2:] == ["points = 2", "worst_pct = 8.00"]


def test_report_without_rows_fails():
    with pytest.raises(HeldArcError, match="no point"):
        held_arcs.report([])


# LOG
@pytest.mark.parametrize("lost", ["in_s_n_c3", "start_y_c7", "t80_y_c0"])
def test_missing_measurement_fails(lost):
    names = held_arcs.measure_names(MUX, held_arcs.copies_of(CHECKS[MUX]), COMPLEMENTS[MUX])
    assert len(names) == len(set(names)) == 48
    log = "".join(f"{name:<20}=  1.000000e-10\n" for name in names if name != lost)
    with pytest.raises(ngspice.NgspiceError, match=f"missing measurements {lost}$"):
        ngspice.measures(log, names)


# COMMAND LINE
@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* nokit sample 1\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(INVERTER))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                  "SIGNOFF_VDD"])
def test_unset_signoff_variable_fails(tmp_path, signoff, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert held_arcs.main(["--from-env", MUX]) == 1
    output = capsys.readouterr()
    assert output.out == "" and output.err == f"hewfet.held_arcs: {name} is not set\n"
    assert not (tmp_path / "signoff").exists()


@pytest.mark.parametrize("argv", [
    ["cell.spice", MUX, "--from-env"],
    ["cell.spice", MUX],
    ["cell.spice", MUX, "--out", "run"],
    ["cell.spice", MUX, "--corner", "tt_025C_1v80"],
])
def test_command_needs_one_netlist_a_corner_and_a_folder(argv):
    with pytest.raises(SystemExit) as exit_status:
        held_arcs.main(argv)
    assert exit_status.value.code == 2


def test_unknown_corner_fails(tmp_path, capsys):
    assert held_arcs.main([str(INVERTER), MUX, "--corner", "nokit", "--out", str(tmp_path / "run")]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [("0", "not a positive supply"), ("-1.8", "not a positive supply"),
                                           ("1v8", "not a number")])
def test_bad_signoff_supply_fails(tmp_path, signoff, monkeypatch, capsys, text, message):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert held_arcs.main(["--from-env", MUX, "--lib-dir", str(tmp_path / "lib")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and output.err.startswith("hewfet.held_arcs: SIGNOFF_VDD ")
    assert message in output.err and text in output.err
    assert not (tmp_path / "signoff").exists()


def test_unknown_signoff_corner_fails(tmp_path, signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert held_arcs.main(["--from-env", MUX, "--lib-dir", str(tmp_path / "lib")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "unknown corner nokit" in output.err


def test_signoff_corner_without_a_library_fails(tmp_path, signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_100C_1v60")
    assert held_arcs.main(["--from-env", MUX, "--lib-dir", str(tmp_path / "lib")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "hewfet__ss_100C_1v60.lib" in output.err


def test_cell_without_checks_fails(tmp_path, capsys):
    (tmp_path / "lib").mkdir()
    shutil.copy(LIBRARY, tmp_path / "lib" / "hewfet__tt_025C_1v80.lib")
    argv = [str(INVERTER), "char_inverter", "--corner", "tt_025C_1v80", "--out", str(tmp_path / "run"),
            "--lib-dir", str(tmp_path / "lib")]
    assert held_arcs.main(argv) == 1
    output = capsys.readouterr()
    assert output.out == "" and "no held-state checks for char_inverter" in output.err


# AGAINST A PLAIN DECK
# Both runs spend most of their time loading the models, so they go side by side.
INVERTER_SLEW = 0.0531329       # ns
INVERTER_LOAD = 0.05            # pF


def plain_deck(models):
    ramp = INVERTER_SLEW / 0.6
    lines = ["* char_inverter, one edge each way", f".lib {models} tt", ".temp 25", f'.include "{INVERTER}"',
             "VDD vdd 0 1.8",
             f"VFALL a_fall 0 PWL(0 1.8 0.2n 1.8 {0.2 + ramp:.9f}n 0)",
             f"VRISE a_rise 0 PWL(0 0 0.2n 0 {0.2 + ramp:.9f}n 1.8)",
             "XFALL a_fall y_rise 0 0 vdd vdd char_inverter",
             "XRISE a_rise y_fall 0 0 vdd vdd char_inverter",
             "CRISE y_rise 0 50f", "CFALL y_fall 0 50f",
             ".control", "tran 0.5p 1.5n 0 1p",
             "meas tran a_fall when v(a_fall)=0.9 fall=1", "meas tran a_rise when v(a_rise)=0.9 rise=1"]
    for output, sense in (("y_rise", "rise"), ("y_fall", "fall")):
        lines += [f"meas tran {output}_{share} when v({output})={SUPPLY * share / 100:g} {sense}=1"
                  for share in (20, 50, 80)]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def plain_run(folder, models):
    folder.mkdir()
    (folder / "plain.sp").write_text(plain_deck(models))
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ["a_fall", "a_rise", *(f"{output}_{share}" for output in ("y_rise", "y_fall") for share in (20, 50, 80))]
    values = ngspice.measures(result.stdout + result.stderr, names)
    return {True: (values["y_rise_50"] - values["a_fall"], values["y_rise_80"] - values["y_rise_20"]),
            False: (values["y_fall_50"] - values["a_rise"], values["y_fall_20"] - values["y_fall_80"])}


def test_inverter_edges_against_a_plain_deck(tmp_path, monkeypatch):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    points = ((INVERTER_SLEW, INVERTER_LOAD),)
    checks = (Check("A", "Y", True, None, (Case("A", False, ()),), points),
              Check("A", "Y", False, None, (Case("A", True, ()),), points))
    monkeypatch.setitem(held_arcs.CHECKS, "char_inverter", checks)
    monkeypatch.setitem(held_arcs.OUTPUTS, "char_inverter", ("Y",))
    header, supply = held_arcs.corner_header("tt_025C_1v80", pdk_root)

    with ThreadPoolExecutor(max_workers=2) as pool:
        bench = pool.submit(held_arcs.simulate, INVERTER, "char_inverter", tmp_path / "held", header, supply)
        plain = pool.submit(plain_run, tmp_path / "plain", Path(pdk_root, ngspice.MODELS).resolve())
        found, expected = bench.result(), plain.result()

    for group in checks:
        delay, transition = found[(group, INVERTER_SLEW, INVERTER_LOAD)]
        reference_delay, reference_transition = expected[group.output_rises]
        assert delay == pytest.approx(reference_delay, rel=0.01, abs=0.5 * PS)
        assert transition == pytest.approx(reference_transition, rel=0.01, abs=0.5 * PS)
