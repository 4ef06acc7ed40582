import importlib.util
import itertools
import os
import sys
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[1] / "benches" / "study"
sys.path.insert(0, str(STUDY))
spec = importlib.util.spec_from_file_location("run_cell_figures", STUDY / "run_cell_figures.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

XOR = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
AOI21 = {(0, 0, 0): 1, (0, 0, 1): 0, (0, 1, 0): 1, (0, 1, 1): 0,
         (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 0, (1, 1, 1): 0}
MAJORITY = {vector: int(sum(vector) >= 2) for vector in itertools.product((0, 1), repeat=3)}
TRUTH = {
    "hewfet_xor_xnor_1": (("A", "B"), {"X": XOR, "XN": {vector: 1 - level for vector, level in XOR.items()}}),
    "hewfet_aoi21_1": (("A1", "A2", "B1"), {"Y": AOI21}),
    "sky130_fd_sc_hd__xor2_1": (("A", "B"), {"X": XOR}),
    "sky130_fd_sc_hd__xnor2_1": (("A", "B"), {"Y": {vector: 1 - level for vector, level in XOR.items()}}),
    "sky130_fd_sc_hd__a21oi_1": (("A1", "A2", "B1"), {"Y": AOI21}),
    "hewfet_cgen_1": (("A", "B", "C"), {"X": MAJORITY}),
    "sky130_fd_sc_hd__maj3_1": (("A", "B", "C"), {"X": MAJORITY}),
    "sky130_fd_sc_hd__inv_1": (("A",), {"Y": {(0,): 1, (1,): 0}}),
}
PORTS = {
    "sky130_fd_sc_hd__xor2_1": "A B VGND VNB VPB VPWR X",
    "sky130_fd_sc_hd__xnor2_1": "A B VGND VNB VPB VPWR Y",
    "sky130_fd_sc_hd__a21oi_1": "A1 A2 B1 VGND VNB VPB VPWR Y",
    "sky130_fd_sc_hd__maj3_1": "A B C VGND VNB VPB VPWR X",
    "sky130_fd_sc_hd__inv_1": "A VGND VNB VPB VPWR Y",
    "hewfet_aoi21_1": "A1 A2 B1 Y VGND VNB VPB VPWR",
    "hewfet_xor_xnor_1": "A B X XN VGND VNB VPB VPWR",
    "hewfet_cgen_1": "A B C X VGND VNB VPB VPWR",
}
XOR_CELL = "hewfet_xor_xnor_1"
MAJ3 = "sky130_fd_sc_hd__maj3_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
CORNER = "ss_100C_1v60"
SUPPLY = study.CORNERS[CORNER].supply
MARGIN = study.RAIL_MARGIN * SUPPLY


def good_values(cell, corner_name=CORNER):
    # Each delay, charge and energy grows with its period, so the last edge of a kind is the worst.
    function, supply = study.FUNCTIONS[cell], study.CORNERS[corner_name].supply
    states, edges = study.schedule(function)
    values = {}
    for period, state in enumerate(states):
        for output, high in study.evaluate(function, state).items():
            values[f"level_{period:02d}_{output.lower()}"] = supply if high else 0.0
    for edge in edges:
        values[f"charge_{edge.period:02d}"] = (1 if edge.rising else -1) * (10 + edge.period) * 1e-15
        for output in function.outputs:
            values[f"delay_{edge.period:02d}_{output.lower()}"] = (100 + edge.period) * 1e-12
        values[f"supply_{edge.period:02d}"] = (20 + edge.period) * 1e-15
        values[f"inputs_{edge.period:02d}"] = (1 if edge.rising else -1) * 1e-15
    _, names = study.measurements(function, states, edges, supply / 2)
    return {name: values[name] for name in names}


def close(value):
    # pytest.approx alone allows 1e-12 absolute, more than a whole delay, charge or energy in SI units
    return pytest.approx(value, rel=1e-9, abs=0)


def log_of(values):
    return "\n".join(f"{name:<20}=  {value:e}" for name, value in values.items()) + "\n"


def edge_periods(cell, **match):
    _, edges = study.schedule(study.FUNCTIONS[cell])
    return [edge.period for edge in edges if all(getattr(edge, key) == value for key, value in match.items())]


def garble(log, name, text):
    return "".join(f"{name:<20}=  {text}\n" if line.split()[0] == name else f"{line}\n" for line in log.splitlines())


def majority_edges(rising):
    # Edges where X of the majority cells rises or falls, from the truth table above
    _, edges = study.schedule(study.FUNCTIONS[MAJ3])
    levels = [(MAJORITY[tuple(edge.before[pin] for pin in "ABC")], MAJORITY[tuple(edge.after[pin] for pin in "ABC")])
              for edge in edges]
    return [edge for edge, (before, after) in zip(edges, levels) if before != after and after == rising]


def x_edges(rising):
    # Periods where X of the XOR-XNOR rises or falls, from the truth table above
    _, edges = study.schedule(study.FUNCTIONS[XOR_CELL])
    return [edge for edge in edges
            if XOR[edge.before["A"], edge.before["B"]] != XOR[edge.after["A"], edge.after["B"]]
            and XOR[edge.after["A"], edge.after["B"]] == rising]


# CELL FUNCTIONS

def test_every_cell_has_a_truth_table():
    assert set(TRUTH) == set(study.FUNCTIONS)


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_function_at_every_vector(cell):
    inputs, outputs = TRUTH[cell]
    function = study.FUNCTIONS[cell]
    assert function.inputs == inputs
    assert set(function.outputs) == set(outputs)
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        levels = study.evaluate(function, dict(zip(inputs, vector)))
        assert levels == {output: table[vector] for output, table in outputs.items()}, vector


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_schedule_walks_every_transition_once(cell):
    function = study.FUNCTIONS[cell]
    states, edges = study.schedule(function)
    seen = []
    for edge in edges:
        assert states[edge.period - 1] == edge.before and states[edge.period] == edge.after
        changed = [pin for pin in function.inputs if edge.before[pin] != edge.after[pin]]
        assert changed == [edge.pin] and edge.after[edge.pin] == edge.rising
        seen.append((edge.pin, edge.rising, tuple(edge.before[pin] for pin in function.inputs if pin != edge.pin)))
    count = len(function.inputs)
    expected = {(pin, rising, side) for pin in function.inputs for rising in (True, False)
                for side in itertools.product((0, 1), repeat=count - 1)}
    assert sorted(seen) == sorted(expected)


# WORST PICK

@pytest.mark.parametrize("candidates", [[(1.0, "first"), (2.0, "second")], [(2.0, "second"), (1.0, "first")]])
def test_worst_is_the_greatest(candidates):
    assert study.worst(candidates) == (2.0, "second")


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst([])


def test_worst_delay_and_charge_from_a_log():
    delays, charges, _ = study.figures(XOR_CELL, CORNER, log_of(good_values(XOR_CELL)))
    last_x_fall = x_edges(False)[-1]
    assert delays["X", False] == (close((100 + last_x_fall.period) * 1e-12), last_x_fall.label)
    assert last_x_fall.label == "B rise, A=1"
    last_a_fall = max(edge_periods(XOR_CELL, pin="A", rising=False))
    assert charges["A", False][0] == close((10 + last_a_fall) * 1e-15)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_falling_charge_takes_the_largest_returned(order):
    values = good_values(XOR_CELL)
    first, second = edge_periods(XOR_CELL, pin="A", rising=False)
    values[f"charge_{first:02d}"] = -order[0] * 1e-15
    values[f"charge_{second:02d}"] = -order[1] * 1e-15
    _, charges, _ = study.figures(XOR_CELL, CORNER, log_of(values))
    assert charges["A", False][0] == close(3e-15)


@pytest.mark.parametrize("order", [(150, 250), (250, 150)])
def test_rising_delay_takes_the_slowest(order):
    values = good_values(XOR_CELL)
    first, second = x_edges(True)[:2]
    for output in ("x", "xn"):
        values[f"delay_{first.period:02d}_{output}"] = order[0] * 1e-12
        values[f"delay_{second.period:02d}_{output}"] = order[1] * 1e-12
    delays, _, _ = study.figures(XOR_CELL, CORNER, log_of(values))
    slowest = first if order[0] > order[1] else second
    assert delays["X", True] == (close(250e-12), slowest.label)
    assert delays["XN", False] == (close(250e-12), slowest.label)


def test_energy_mean_and_worst_from_a_log():
    # X rises on periods 4, 7, 16, 19, 28 and 31 and falls one period later, each edge
    # drawing 20 fJ plus its period from the supply and 1 fJ into or out of the pin
    _, _, energies = study.figures(MAJ3, CORNER, log_of(good_values(MAJ3)))
    assert [edge.period for edge in majority_edges(True)] == [4, 7, 16, 19, 28, 31]
    assert energies["X", True] == (close(38.5e-15), (close(52e-15), "C rise, A=1 B=0"))
    assert energies["X", False] == (close(37.5e-15), (close(51e-15), "C fall, A=1 B=0"))


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("order", [(100, 200), (200, 100)])
def test_energy_takes_the_greatest(rising, order):
    values = good_values(MAJ3)
    first, second = majority_edges(rising)[:2]
    values[f"supply_{first.period:02d}"] = order[0] * 1e-15
    values[f"supply_{second.period:02d}"] = order[1] * 1e-15
    values[f"inputs_{first.period:02d}"] = values[f"inputs_{second.period:02d}"] = 0.0
    _, _, energies = study.figures(MAJ3, CORNER, log_of(values))
    greatest = first if order[0] > order[1] else second
    assert energies["X", rising][1] == (close(200e-15), greatest.label)


def test_returned_input_energy_counts_negative():
    values = good_values(MAJ3)
    last = majority_edges(True)[-1]
    values[f"supply_{last.period:02d}"] = 90e-15
    values[f"inputs_{last.period:02d}"] = -30e-15
    _, _, energies = study.figures(MAJ3, CORNER, log_of(values))
    assert energies["X", True][1] == (close(60e-15), last.label)


# BROKEN LOGS

def test_missing_measurement_fails():
    values = good_values(XOR_CELL)
    name = next(name for name in values if name.startswith("delay_"))
    del values[name]
    with pytest.raises(study.LogError, match=name):
        study.figures(XOR_CELL, CORNER, log_of(values))


@pytest.mark.parametrize("garbled", ["nan", "inf", "1.2.3", "1.6e+00V"])
def test_garbled_measurement_fails(garbled):
    values = good_values(XOR_CELL)
    log = log_of(values).replace(f"{values['charge_01']:e}", garbled, 1)
    with pytest.raises(study.LogError, match="charge_01"):
        study.figures(XOR_CELL, CORNER, log)


def test_failed_measure_line_fails():
    log = log_of(good_values(XOR_CELL)) + "Error: measure  delay_01_x  trig(TARG) : out of interval\n"
    with pytest.raises(study.LogError, match="ngspice reported"):
        study.figures(XOR_CELL, CORNER, log)


@pytest.mark.parametrize("name", ["supply_04", "inputs_32"])
def test_missing_energy_fails(name):
    values = good_values(MAJ3)
    del values[name]
    with pytest.raises(study.LogError, match=name):
        study.figures(MAJ3, CORNER, log_of(values))


@pytest.mark.parametrize("garbled", ["nan", "-nan", "inf", "1.2.3", "2.4e-14J", ""])
def test_garbled_energy_fails(garbled):
    log = garble(log_of(good_values(MAJ3)), "supply_04", garbled)
    with pytest.raises(study.LogError, match="supply_04"):
        study.figures(MAJ3, CORNER, log)


@pytest.mark.parametrize("report", [
    "inputs_04           =  failed",
    "Error: measure  inputs_04  (INTEG) : out of interval\n meas tran inputs_04 integ input_power from=8n to=9.9n failed!",
])
def test_failed_energy_fails(report):
    log = garble(log_of(good_values(MAJ3)), "inputs_04", "").replace("inputs_04           =  \n", report + "\n")
    with pytest.raises(study.LogError, match="ngspice reported"):
        study.figures(MAJ3, CORNER, log)


def test_empty_log_fails():
    with pytest.raises(study.LogError, match="missing"):
        study.figures(XOR_CELL, CORNER, "")


# LIMITS

@pytest.mark.parametrize("high, level", [(True, SUPPLY - MARGIN), (False, MARGIN)])
def test_level_at_margin_passes(high, level):
    values = good_values(XOR_CELL)
    values["level_00_xn" if high else "level_00_x"] = level
    study.figures(XOR_CELL, CORNER, log_of(values))


@pytest.mark.parametrize("high, level", [(True, SUPPLY - MARGIN - 0.001), (False, MARGIN + 0.001)])
def test_level_past_margin_fails(high, level):
    values = good_values(XOR_CELL)
    values["level_00_xn" if high else "level_00_x"] = level
    with pytest.raises(study.StudyError, match="period 0"):
        study.figures(XOR_CELL, CORNER, log_of(values))


@pytest.mark.parametrize("delay, passes", [(1e-15, True), (0.0, False), (-1e-12, False)])
def test_delay_must_be_positive(delay, passes):
    values = good_values(XOR_CELL)
    values["delay_01_x"] = delay
    if passes:
        study.figures(XOR_CELL, CORNER, log_of(values))
    else:
        with pytest.raises(study.StudyError, match="crossed before"):
            study.figures(XOR_CELL, CORNER, log_of(values))


# NETLISTS AND DECK

def write_netlist(folder, cell, ports):
    path = folder / f"{cell}.spice"
    path.write_text(f"* {cell}\n.subckt {cell} {ports}\n.ends {cell}\n")
    return path


def test_kit_port_order_is_kept(tmp_path):
    netlist = write_netlist(tmp_path, "sky130_fd_sc_hd__a21oi_1", "A1 A2 B1 VGND VNB VPB VPWR Y")
    ports = study.subcircuit_ports(netlist, "sky130_fd_sc_hd__a21oi_1")
    nets = study.cell_nets(study.FUNCTIONS["sky130_fd_sc_hd__a21oi_1"], ports)
    line = study.instance("XDUT", "sky130_fd_sc_hd__a21oi_1", ports, nets)
    assert line == "XDUT a1 a2 b1 vgnd vgnd vcell vcell y sky130_fd_sc_hd__a21oi_1"


def test_continued_subckt_line_is_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt hewfet_xor_xnor_1 A B X\n+ XN VGND VNB VPB VPWR\n.ends\n")
    assert study.subcircuit_ports(path, "hewfet_xor_xnor_1") == ["A", "B", "X", "XN", "VGND", "VNB", "VPB", "VPWR"]


def test_port_missing_from_netlist_fails(tmp_path):
    netlist = write_netlist(tmp_path, XOR_CELL, "A B X VGND VNB VPB VPWR")
    ports = study.subcircuit_ports(netlist, XOR_CELL)
    with pytest.raises(study.StudyError, match="expected"):
        study.instance("XDUT", XOR_CELL, ports, study.cell_nets(study.FUNCTIONS[XOR_CELL], ports))


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = write_netlist(tmp_path, "nokit_xor", "A B X XN VGND VNB VPB VPWR")
    with pytest.raises(study.StudyError, match="no subcircuit"):
        study.subcircuit_ports(netlist, XOR_CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.subcircuit_ports(tmp_path / "absent.spice", XOR_CELL)


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_deck_drives_every_input_and_loads_every_output(tmp_path, cell):
    netlist = write_netlist(tmp_path, cell, PORTS[cell])
    driver = write_netlist(tmp_path, study.DRIVER, PORTS[study.DRIVER])
    lines = study.deck(cell, CORNER, netlist, driver, "pdk").splitlines()
    function = study.FUNCTIONS[cell]
    states, _ = study.schedule(function)

    assert [line.split()[0] for line in lines if line.startswith("VSENSE_")] == [f"VSENSE_{pin.lower()}" for pin in function.inputs]
    assert [line for line in lines if line.startswith("C")] == [f"C{output} {output.lower()} 0 5f" for output in function.outputs]
    assert f"tran 1p {len(states) * 2}n 0 5p" in lines
    assert lines[1] == f".lib {Path('pdk', study.MODELS)} ss" and ".temp 100" in lines
    assert [line for line in lines if line.startswith(".include")] == [f".include {path}" for path in dict.fromkeys((netlist, driver))]


def test_cell_has_its_own_supply(tmp_path):
    netlist = write_netlist(tmp_path, MAJ3, PORTS[MAJ3])
    driver = write_netlist(tmp_path, study.DRIVER, PORTS[study.DRIVER])
    lines = study.deck(MAJ3, CORNER, netlist, driver, "pdk").splitlines()
    assert "VPWR vpwr 0 1.6" in lines and "VCELL vcell 0 1.6" in lines
    assert "XDUT a b c vgnd vgnd vcell vcell x sky130_fd_sc_hd__maj3_1" in lines
    drivers = [line.split() for line in lines if line.startswith("XDRIVER_")]
    assert len(drivers) == 3 and all(words[4:6] == ["vpwr", "vpwr"] for words in drivers)


def test_inverter_measured_against_itself_is_included_once(tmp_path):
    netlist = write_netlist(tmp_path, INVERTER, PORTS[INVERTER])
    lines = study.deck(INVERTER, CORNER, netlist, netlist, "pdk", load=50e-15).splitlines()
    assert [line for line in lines if line.startswith(".include")] == [f".include {netlist}"]
    assert "XDUT a vgnd vgnd vcell vcell y sky130_fd_sc_hd__inv_1" in lines and "CY y 0 50f" in lines


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_delays_only_where_the_output_switches(cell):
    inputs, outputs = TRUTH[cell]
    function = study.FUNCTIONS[cell]
    states, edges = study.schedule(function)
    lines, _ = study.measurements(function, states, edges, SUPPLY / 2)

    expected = set()
    for edge in edges:
        for output, table in outputs.items():
            before = table[tuple(edge.before[pin] for pin in inputs)]
            after = table[tuple(edge.after[pin] for pin in inputs)]
            if before != after:
                start = f"{edge.period * 2}n"
                expected.add(f"meas tran delay_{edge.period:02d}_{output.lower()} "
                             f"trig v({edge.pin.lower()}) val={SUPPLY / 2:g} {'rise' if edge.rising else 'fall'}=1 td={start} "
                             f"targ v({output.lower()}) val={SUPPLY / 2:g} {'rise' if after else 'fall'}=1 td={start}")
    assert {line for line in lines if " delay_" in line} == expected


def test_energy_is_taken_where_the_output_switches():
    function = study.FUNCTIONS[MAJ3]
    states, edges = study.schedule(function)
    lines, _ = study.measurements(function, states, edges, SUPPLY / 2)
    assert lines[:2] == ["let cell_power = -v(vcell)*i(vcell)",
                         "let input_power = v(a)*i(vsense_a) + v(b)*i(vsense_b) + v(c)*i(vsense_c)"]

    periods = sorted(edge.period for edge in majority_edges(True) + majority_edges(False))
    expected = {f"meas tran {kind}_{period:02d} integ {vector} from={period * 2}n to={period * 2 + 1.9:g}n"
                for period in periods for kind, vector in (("supply", "cell_power"), ("inputs", "input_power"))}
    assert {line for line in lines if " supply_" in line or " inputs_" in line} == expected


def test_charge_is_taken_on_the_switching_pin():
    function = study.FUNCTIONS["hewfet_aoi21_1"]
    states, edges = study.schedule(function)
    lines, _ = study.measurements(function, states, edges, SUPPLY / 2)
    expected = {f"meas tran charge_{edge.period:02d} integ i(vsense_{edge.pin.lower()}) "
                f"from={edge.period * 2}n to={edge.period * 2 + 1.9:g}n" for edge in edges}
    assert {line for line in lines if " charge_" in line} == expected


# RUNS

def test_run_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    netlist = write_netlist(tmp_path, INVERTER, PORTS[INVERTER])
    with pytest.raises(study.StudyError, match="PDK_ROOT"):
        study.run(INVERTER, CORNER, netlist, netlist, folder=tmp_path / "run")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / study.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* nokit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    netlist = write_netlist(tmp_path, INVERTER, PORTS[INVERTER])
    with pytest.raises(study.StudyError, match="ngspice is not installed"):
        study.run(INVERTER, CORNER, netlist, netlist, folder=tmp_path / "run")


# HAND CHECK

KIT_NETLIST = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
HAND_CORNER = "tt_025C_1v80"
HAND_LOAD = 50e-15

# The supply cannot charge the load with less than C V^2. Above it are the inverter's own drain
# junctions and overlaps and its crowbar current during the input ramp, about 3% of C V^2 at
# 50 fF. 15% holds them with room, while a doubled or swapped edge lands far outside.
RISE_EXCESS = 0.15
FALL_SHARE = 0.05       # of C V^2, either sign
HAND_SUPPLY = study.CORNERS[HAND_CORNER].supply
LOAD_ENERGY = HAND_LOAD * HAND_SUPPLY ** 2


def hand_check(rise, fall, supply, load=HAND_LOAD):
    expected = load * supply ** 2
    problems = []
    if not expected <= rise <= (1 + RISE_EXCESS) * expected:
        problems.append(f"rise {rise * 1e15:.2f} fJ against C V^2 of {expected * 1e15:.2f} fJ")
    if abs(fall) > FALL_SHARE * expected:
        problems.append(f"fall {fall * 1e15:.2f} fJ is not small against {expected * 1e15:.2f} fJ")
    return problems


@pytest.mark.parametrize("rise, fall", [
    (LOAD_ENERGY, 0.0),
    ((1 + RISE_EXCESS) * LOAD_ENERGY, 0.0),
    (LOAD_ENERGY, FALL_SHARE * LOAD_ENERGY),
    (LOAD_ENERGY, -FALL_SHARE * LOAD_ENERGY),
])
def test_hand_check_at_its_limits_passes(rise, fall):
    assert hand_check(rise, fall, HAND_SUPPLY) == []


@pytest.mark.parametrize("rise, fall", [
    (0.999 * LOAD_ENERGY, 0.0),
    ((1.001 + RISE_EXCESS) * LOAD_ENERGY, 0.0),
    (LOAD_ENERGY, (FALL_SHARE + 0.001) * LOAD_ENERGY),
    (LOAD_ENERGY, -(FALL_SHARE + 0.001) * LOAD_ENERGY),
    (2.066 * LOAD_ENERGY, -0.016 * LOAD_ENERGY),        # doubled
    (0.517 * LOAD_ENERGY, -0.004 * LOAD_ENERGY),        # halved
    (-0.008 * LOAD_ENERGY, 1.033 * LOAD_ENERGY),        # swapped
])
def test_hand_check_past_its_limits_fails(rise, fall):
    assert hand_check(rise, fall, HAND_SUPPLY)


def test_inverter_energy_against_its_load(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    netlist = Path(pdk_root, KIT_NETLIST)
    study.run(INVERTER, HAND_CORNER, netlist, netlist, folder=tmp_path, load=HAND_LOAD)

    # Y rises where A falls
    _, edges = study.schedule(study.FUNCTIONS[INVERTER])
    (rise,) = [f"supply_{edge.period:02d}" for edge in edges if not edge.rising]
    (fall,) = [f"supply_{edge.period:02d}" for edge in edges if edge.rising]
    values = study.parse_log((tmp_path / "ngspice.log").read_text(), [rise, fall])
    assert hand_check(values[rise], values[fall], HAND_SUPPLY) == []
