import importlib.util
import json
import os
import re
import sys
from pathlib import Path

import pytest

from tests.waves import install_fake_ngspice

STUDY = Path(__file__).resolve().parents[1] / "benches" / "study"
spec = importlib.util.spec_from_file_location("sum_path", STUDY / "sum_path.py")
study = importlib.util.module_from_spec(spec)
sys.modules["sum_path"] = study
spec.loader.exec_module(study)

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
SUPPLY = study.CORNERS[CORNER].supply
PS = 1e-12
PERIOD = 1000 * PS
SHORT, LONG = study.BRACKETS[CORNER]
MOVE = 20 * PS              # ramp of the synthetic nets
GRID = 50 * PS

# Constant currents, so each energy part is VDD times the current times a period
CURRENTS = {"i(vpwr_in)": 1e-6, "i(vpwr_logic)": 2e-6, "i(vpwr_out)": 3e-6, "i(vclk_in)": 4e-6,
            "i(vclk_out)": -1e-6, "i(va)": -5e-6, "i(vb)": 0.0, "i(vc)": 0.0,
            "i(vqa)": 0.0, "i(vqb)": 0.0, "i(vqc)": 1e-6}


# SYNTHETIC WAVEFORMS

def follow(values, period, delay, late=None):
    """A net that takes values[k] after edge k, moving delay after the edge (late[k] after edge k)."""
    points = [(0.0, values[0] * SUPPLY)]
    for edge in range(1, len(values)):
        if values[edge] != values[edge - 1]:
            middle = edge * period + (late or {}).get(edge, delay)
            points += [(middle - MOVE / 2, values[edge - 1] * SUPPLY), (middle + MOVE / 2, values[edge] * SUPPLY)]
    return points


def clock(period):
    half = study.RAMP / 2
    points = [(0.0, 0.0)]
    for edge in range(1, study.LAST_EDGE + 1):
        points += [(edge * period - half, 0.0), (edge * period + half, SUPPLY)]
        if edge < study.LAST_EDGE:
            points += [((edge + 0.5) * period - half, SUPPLY), ((edge + 0.5) * period + half, 0.0)]
    return points


def vector_after(edge):
    """The vector on the input flops' Q after an edge, vector 0 before the first."""
    return study.VECTORS[min(max(edge - 1, 0), len(study.VECTORS) - 1)]


def signals(period, sum_delay=300 * PS, wrong=None, slow=None):
    """Every net of a good bench, with one output inverted after edge 10 where wrong names it,
    and the sum later by slow = (edge, delay) in one cycle."""
    edges = range(study.LAST_EDGE + 1)
    inputs = [study.bits(vector_after(edge)) for edge in edges]
    logic = [study.full_add(vector_after(edge)) for edge in edges]
    outputs = [study.full_add(vector_after(edge - 1)) for edge in edges]
    nets = {"v(clk)": clock(period)}
    for pin in study.INPUTS:
        nets[f"v({pin.lower()})"] = follow([state[pin] for state in inputs], period, 100 * PS)
    for name in study.OUTPUTS:
        values = [state[name] for state in outputs]
        if name == wrong:
            values = values[:10] + [1 - value for value in values[10:]]
        nets[f"v({name.lower()})"] = follow(values, period, 100 * PS)
    nets["v(sum)"] = follow([state["S"] for state in logic], period, sum_delay, dict([slow]) if slow else None)
    nets["v(carry)"] = follow([state["CO"] for state in logic], period, 250 * PS)
    nets["v(p)"] = follow([study.bits(vector_after(edge))["A"] ^ study.bits(vector_after(edge))["B"]
                           for edge in edges], period, 150 * PS)
    for name, current in CURRENTS.items():
        nets[name] = [(0.0, current)]
    return nets


def sample(points, grid):
    """Levels of a piecewise-linear waveform on a sorted grid, flat past either end."""
    levels, index = [], 0
    for moment in grid:
        while index < len(points) - 1 and points[index + 1][0] < moment:
            index += 1
        if index == len(points) - 1 or moment <= points[0][0]:
            levels.append(points[index][1] if moment > points[0][0] else points[0][1])
            continue
        (left, low), (right, high) = points[index], points[index + 1]
        levels.append(low if right == left else low + (high - low) * (moment - left) / (right - left))
    return levels


def wave_text(nets, names, end):
    corners = {moment for name in names for moment, _ in nets[name] if 0 <= moment <= end}
    grid = sorted(corners | {index * GRID for index in range(int(end / GRID) + 1)} | {end})
    columns = [sample(nets[name], grid) for name in names]
    lines = ["time " + " ".join(names)]
    lines += [f"{moment:.12e} " + " ".join(f"{column[row]:.9e}" for column in columns)
              for row, moment in enumerate(grid)]
    return "\n".join(lines) + "\n"


def good_waves(period=PERIOD, names=None, **changes):
    names = names or study.full_names("xor")
    text = wave_text(signals(period, **changes), names, study.stop_time(period))
    return study.read_waves(text, names, study.wave_end(period))


def with_level(points, moment, level):
    """A narrow spike or dip to level at moment."""
    return sorted(points + [(moment - 5 * PS, sample(points, [moment - 5 * PS])[0]), (moment, level),
                            (moment + 5 * PS, sample(points, [moment + 5 * PS])[0])])


# MODEL

def test_de_bruijn_holds_every_ordered_pair_once():
    vectors = study.VECTORS
    pairs = list(zip(vectors, vectors[1:]))
    assert len(vectors) == 65
    assert sorted(pairs) == [(first, second) for first in range(8) for second in range(8)]


def test_full_adder_obeys_the_count():
    for state in range(8):
        outputs = study.full_add(state)
        assert sum(study.bits(state).values()) == outputs["S"] + 2 * outputs["CO"]


def test_latency_against_a_clocked_model():
    # D takes vector j at j + LAUNCH periods, each register takes its input at every edge
    period = 1.0
    changes = [0.0] + [index + study.LAUNCH for index in range(1, len(study.VECTORS))]
    first, second, samples = None, None, {}
    for edge in range(1, study.LAST_EDGE + 1):
        if second is not None:
            samples[edge] = second
        on_d = max(index for index, moment in enumerate(changes) if moment < edge * period)
        second = study.full_add(first) if first is not None else None
        first = study.VECTORS[on_d]
    expected = study.expected_outputs()
    assert study.LATENCY == 3
    assert min(expected) == 3 and max(expected) == study.LAST_EDGE and len(expected) == 65
    assert {edge: samples[edge] for edge in expected} == expected


def test_input_flops_show_each_vector_two_edges_later():
    expected = study.expected_inputs()
    assert min(expected) == 2 and len(expected) == 65
    assert all(expected[edge] == study.bits(study.VECTORS[edge - 2]) for edge in expected)


# DECK

def netlist(folder, cell, order):
    path = folder / f"{cell}.spice"
    path.write_text(f".subckt {cell} {order}\nR1 VPWR VGND 1k\n.ends\n")
    return path


OUR_ORDERS = {
    "hewfet_tspc_dff_1": "CLK D Q VGND VNB VPB VPWR",
    "hewfet_xor_xnor_1": "A B X XN VGND VNB VPB VPWR",
    "hewfet_cgen_1": "A B C X VGND VNB VPB VPWR",
    "hewfet_inv_1": "A Y VGND VNB VPB VPWR",
    "hewfet_mux2i_1": "A0 A1 S S_N Y VGND VNB VPB VPWR",
    "sky130_fd_sc_hd__dfxtp_1": "CLK D VGND VNB VPB VPWR Q",
    "sky130_fd_sc_hd__fa_1": "A B CIN VGND VNB VPB VPWR COUT SUM",
}


@pytest.fixture
def extracted(tmp_path, monkeypatch):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell, order in OUR_ORDERS.items():
        netlist(folder, cell, order)
    monkeypatch.setattr(study, "EXTRACTED", folder)
    return folder


def evaluate_time(expression, period):
    text = re.sub(r"(\d+(?:\.\d*)?(?:e[+-]?\d+)?)p\b", r"(\1e-12)", expression.strip("{}"))
    return eval(text.replace("period", f"({period!r})"), {"__builtins__": {}})


def deck_points(text, source, period):
    lines = text.split(f"\n{source} ")[1].split("+ )")[0].splitlines()[1:]
    points = []
    for line in lines:
        moment, level = line[2:].rsplit(" ", 1)
        points.append((evaluate_time(moment, period), float(level)))
    return points


def test_deck_wires_each_cell_in_its_port_order(extracted, tmp_path):
    paths = study.netlists("kit", tmp_path)
    text = study.deck("kit", CORNER, paths, "/kit", PERIOD)
    assert "XFA clk_in da vgnd vgnd vpwr_in vpwr_in qa sky130_fd_sc_hd__dfxtp_1" in text
    assert "XFULL a b c vgnd vgnd vpwr_logic vpwr_logic carry sum sky130_fd_sc_hd__fa_1" in text
    assert "XFS clk_out sum vgnd vgnd vpwr_out vpwr_out s sky130_fd_sc_hd__dfxtp_1" in text
    text = study.deck("mux", CORNER, study.netlists("mux", tmp_path), "/kit", PERIOD)
    assert "XSUM cn c p pn sum vgnd vgnd vpwr_logic vpwr_logic hewfet_mux2i_1" in text
    assert "XCN c cn vgnd vgnd vpwr_logic vpwr_logic hewfet_inv_1" in text
    assert "VQC qc c 0" in text


def test_wrong_ports_fail(extracted, tmp_path):
    netlist(extracted, "hewfet_cgen_1", "A B X VGND VNB VPB VPWR")
    with pytest.raises(study.NgspiceError, match="hewfet_cgen_1 has ports"):
        study.deck("xor", CORNER, study.netlists("xor", tmp_path), "/kit", PERIOD)


def test_missing_netlist_names_the_cell(extracted, tmp_path):
    (extracted / "hewfet_mux2i_1.spice").unlink()
    with pytest.raises(study.StudyError, match="hewfet_mux2i_1.spice.*--stand-in"):
        study.netlists("mux", tmp_path)


def test_stand_in_is_the_schematic_with_x_devices(extracted, tmp_path):
    paths = study.netlists("mux", tmp_path, ("hewfet_mux2i_1", "hewfet_inv_1"))
    text = paths["hewfet_inv_1"].read_text()
    assert paths["hewfet_inv_1"].parent == tmp_path
    assert "XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8" in text
    assert not re.search(r"^M", text, re.MULTILINE)


@pytest.mark.parametrize("period", [SHORT, 904 * PS, LONG])
def test_clock_and_data_follow_the_period(extracted, tmp_path, period):
    text = study.deck("xor", CORNER, study.netlists("xor", tmp_path), "/kit", period)
    clock_points = deck_points(text, "VCLK", period)
    assert all(left[0] < right[0] for left, right in zip(clock_points, clock_points[1:]))
    rising = [(left[0] + right[0]) / 2 for left, right in zip(clock_points, clock_points[1:])
              if right[1] > left[1]]
    assert rising == pytest.approx([edge * period for edge in range(1, study.LAST_EDGE + 1)], abs=1e-15)
    changes = deck_points(text, "VC", period)[1:]
    middles = [(left[0] + right[0]) / 2 for left, right in zip(changes[::2], changes[1::2])]
    assert all(abs(middle / period - round(middle / period) - study.LAUNCH) < 1e-9 for middle in middles)


# NGSPICE OUTPUT

def test_waves_are_read():
    times, waves = good_waves()
    assert times[0] == 0 and times[-1] >= study.wave_end(PERIOD)
    assert waves["v(clk)"][0] == 0 and max(waves["v(clk)"]) == SUPPLY


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "empty"),
    (lambda lines: ["step" + lines[0][4:]] + lines[1:], "not time"),
    (lambda lines: [lines[0].replace("v(co)", "v(cx)")] + lines[1:], "no v\\(co\\)"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "abc")] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan")] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:-2])] + lines[6:], "fields"),
    (lambda lines: lines[:-40], "stops before"),
    (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:], "backwards"),
])
def test_garbled_waves_fail(change, message):
    names = study.full_names("xor")
    lines = wave_text(signals(PERIOD), names, study.stop_time(PERIOD)).splitlines()
    with pytest.raises(study.StudyError, match=message):
        study.read_waves("\n".join(change(lines)) + "\n", names, study.wave_end(PERIOD))


def test_crossings_and_running_integral():
    times = [0.0, 1.0, 2.0, 3.0]
    assert study.crossings(times, [0.0, 2.0, 2.0, 0.0], 1.0) == [(0.5, True), (2.5, False)]
    running = study.Running(times, [0.0, 2.0, 2.0, 0.0])
    assert running.between(0.0, 3.0) == pytest.approx(4.0)
    assert running.between(0.5, 2.5) == pytest.approx(0.75 + 2.0 + 0.75)
    with pytest.raises(study.StudyError, match="no samples"):
        running.between(0.0, 3.5)


# PASS RULE

def test_good_waves_pass():
    times, waves = good_waves()
    assert study.judge(times, waves, PERIOD, SUPPLY) == {}


@pytest.mark.parametrize("off, passes", [(0.09, True), (0.11, False)])
@pytest.mark.parametrize("name", study.OUTPUTS)
def test_sample_off_its_rail(name, off, passes):
    # One sample of each value moved off its rail
    nets = signals(PERIOD)
    expected = study.expected_outputs()
    edges = {value: [edge for edge in expected if expected[edge][name] == value][5] for value in (0, 1)}
    for value, edge in edges.items():
        level = (1 - off) * SUPPLY if value else off * SUPPLY
        nets[f"v({name.lower()})"] = with_level(nets[f"v({name.lower()})"], study.sample_time(edge, PERIOD), level)
    names = study.JUDGED
    times, waves = study.read_waves(wave_text(nets, names, study.stop_time(PERIOD)), names, study.wave_end(PERIOD))
    errors = study.judge(times, waves, PERIOD, SUPPLY)
    assert study.passes(errors) == passes
    assert errors == ({} if passes else {name: sorted(edges.values())})


def test_input_off_rail_is_reported_but_passes():
    nets = signals(PERIOD)
    nets["v(c)"] = with_level(nets["v(c)"], study.sample_time(40, PERIOD), 0.5 * SUPPLY)
    times, waves = study.read_waves(wave_text(nets, study.JUDGED, study.stop_time(PERIOD)), study.JUDGED,
                                    study.wave_end(PERIOD))
    errors = study.judge(times, waves, PERIOD, SUPPLY)
    assert errors == {"C": [40]} and study.passes(errors)


@pytest.mark.parametrize("name", study.OUTPUTS)
def test_wrong_output_fails(name):
    times, waves = good_waves(wrong=name)
    errors = study.judge(times, waves, PERIOD, SUPPLY)
    assert set(errors) == {name} and not study.passes(errors)


def test_clock_at_another_period_fails():
    # 0.6 ps a period: edge 1 is inside the 1 ps agreement and edge 2 past it
    times, waves = good_waves(PERIOD)
    with pytest.raises(study.StudyError, match="clock edge 2 "):
        study.judge(times, waves, PERIOD + 0.6 * PS, SUPPLY)


# READERS

@pytest.mark.parametrize("arrivals, slowest", [
    ({"sum": 900 * PS, "carry": 600 * PS}, "sum"),
    ({"sum": 600 * PS, "carry": 900 * PS}, "carry"),
    ({"carry": 900 * PS, "sum": 600 * PS}, "carry"),
    ({"carry": 600 * PS, "sum": 900 * PS}, "sum"),
])
def test_slower_path(arrivals, slowest):
    assert study.slower(arrivals) == slowest


@pytest.mark.parametrize("periods, least", [
    ({"xor": 1084 * PS, "mux": 904 * PS}, "mux"),
    ({"xor": 904 * PS, "mux": 1084 * PS}, "xor"),
    ({"mux": 904 * PS, "xor": 1084 * PS}, "mux"),
    ({"mux": 1084 * PS, "xor": 904 * PS}, "xor"),
])
def test_shorter_period(periods, least):
    assert study.shorter(periods) == least


@pytest.mark.parametrize("failures, outputs", [
    ({900 * PS: {"S": [8]}, 800 * PS: {"CO": [9]}}, ["S"]),
    ({800 * PS: {"S": [8]}, 900 * PS: {"CO": [9]}}, ["CO"]),
    ({900 * PS: {"CO": [9], "S": [8]}}, ["CO", "S"]),
])
def test_limiting_path_is_wrong_at_the_longest_failing_period(failures, outputs):
    assert study.limiting(failures) == outputs


def test_empty_readers_fail():
    for reader in (study.slower, study.shorter, study.limiting):
        with pytest.raises(study.StudyError):
            reader({})


# FIGURES

def test_delays_from_the_synthetic_bench():
    times, waves = good_waves(names=study.full_names("xor"))
    found = study.delays(times, waves, PERIOD, SUPPLY)
    assert found["delay"]["C"][0] == pytest.approx(200 * PS, abs=0.01 * PS)
    assert found["arrival"]["sum"][0] == pytest.approx(300 * PS, abs=0.01 * PS)
    assert found["arrival"]["carry"][0] == pytest.approx(250 * PS, abs=0.01 * PS)
    assert found["clock_to_q"]["A"][0] == pytest.approx(100 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("edge", [9, 51])
def test_worst_delay_is_the_late_cycle(edge):
    # One cycle 120 ps later than the rest, early in the run or late
    before, after = study.VECTORS[edge - 2], study.VECTORS[edge - 1]
    assert study.full_add(before)["S"] != study.full_add(after)["S"]
    times, waves = good_waves(names=study.full_names("xor"), slow=(edge, 420 * PS))
    found = study.delays(times, waves, PERIOD, SUPPLY)
    moved = [pin for pin in study.INPUTS if study.bits(before)[pin] != study.bits(after)[pin]]
    for pin in moved:
        assert found["delay"][pin] == (pytest.approx(320 * PS, abs=0.01 * PS), study.label(before, after))
    assert found["arrival"]["sum"] == (pytest.approx(420 * PS, abs=0.01 * PS), study.label(before, after))


def test_sum_that_never_arrives_fails():
    nets = signals(PERIOD)
    nets["v(sum)"] = [(0.0, 0.0)]
    names = study.full_names("xor")
    times, waves = study.read_waves(wave_text(nets, names, study.stop_time(PERIOD)), names, study.wave_end(PERIOD))
    with pytest.raises(study.StudyError, match="sum does not reach 1"):
        study.delays(times, waves, PERIOD, SUPPLY)


def test_energy_parts_are_vdd_times_charge_per_vector():
    times, waves = good_waves(names=study.full_names("xor"))
    energy = study.energies(times, waves, PERIOD, SUPPLY)
    per_period = {"input_flops": 1e-6, "logic": 2e-6, "output_flops": 3e-6, "input_clock": 4e-6,
                  "output_clock": 0.0, "data": 5e-6, "input_load": 1e-6}
    for name, current in per_period.items():
        assert energy[name] == pytest.approx(SUPPLY * current * PERIOD, rel=1e-9, abs=1e-24), name
    assert energy["total"] == pytest.approx(SUPPLY * 15e-6 * PERIOD)
    assert energy["bit"] == pytest.approx(SUPPLY * 6e-6 * PERIOD)


def test_stage_windows_are_sixty_four_periods():
    for start, end in study.stage_windows(PERIOD).values():
        assert end - start == pytest.approx(64 * PERIOD)
    shortest = 1.5 * study.RAMP / study.LAUNCH
    study.stage_windows(shortest + PS)
    with pytest.raises(study.StudyError, match="too short"):
        study.stage_windows(shortest - PS)


def test_load_is_charge_over_swing_in_rising_cycles():
    times, waves = good_waves(names=study.full_names("xor"))
    loads = study.input_loads(times, waves, PERIOD, SUPPLY)
    assert loads["C"]["mean"] == pytest.approx(1e-6 * PERIOD / SUPPLY)
    assert loads["A"]["greatest"] == 0


# BISECTION ON A FAKE SESSION

class FakeSession:
    """Answers each transient with synthetic waveforms, wrong in one output below a limit."""
    limit = 1000 * PS
    wrong = "S"

    def __init__(self, folder, deck_text, timeout=None):
        self.transients = 0

    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass

    def run(self, commands, names, stop, max_step):
        self.transients += 1
        period = float(re.match(r"alterparam period=(\S+)p", commands[0]).group(1)) * PS
        wrong = self.wrong if period < self.limit else None
        return "", wave_text(signals(period, wrong=wrong), names, stop)


@pytest.fixture
def fake_session(extracted, tmp_path, monkeypatch):
    install_fake_ngspice(tmp_path, monkeypatch)
    monkeypatch.setattr(study, "Session", FakeSession)
    monkeypatch.setattr(FakeSession, "limit", 1000 * PS)
    monkeypatch.setattr(FakeSession, "wrong", "S")
    return tmp_path


@pytest.mark.parametrize("wrong", study.OUTPUTS)
def test_bisection_finds_the_period_and_the_limiting_output(fake_session, monkeypatch, wrong):
    monkeypatch.setattr(FakeSession, "wrong", wrong)
    result = study.run("xor", CORNER, steps=4, folder=fake_session / "run")
    step = (LONG - SHORT) / 2 ** 4
    assert 1000 * PS <= result["period_ps"] * PS < 1000 * PS + step
    assert result["limited_by"] == [wrong]
    assert result["transients"] == 6
    assert result["figures"]["energy"]["logic"] == pytest.approx(SUPPLY * 2e-6 * LONG)


@pytest.mark.parametrize("limit, message", [(LONG + PS, "long end of the bracket fails"),
                                            (SHORT - PS, "short end of the bracket passes")])
def test_bracket_end_stops_the_study(fake_session, monkeypatch, limit, message):
    monkeypatch.setattr(FakeSession, "limit", limit)
    with pytest.raises(study.StudyError, match=message):
        study.run("xor", CORNER, steps=4, folder=fake_session / "run")


@pytest.mark.parametrize("limit, message", [(LONG + PS, "long end"), (SHORT - PS, "short end")])
def test_bracket_error_exits_non_zero(fake_session, monkeypatch, capsys, limit, message):
    monkeypatch.setattr(FakeSession, "limit", limit)
    monkeypatch.setattr(study, "BUILD", fake_session / "build")
    with pytest.raises(SystemExit) as stop:
        study.main(["--variant", "xor", "--corner", CORNER, "--steps", "2"])
    assert message in str(stop.value.code)


# BROKEN NGSPICE

@pytest.mark.parametrize("mode, message", [
    ("nowave", "wrote no wave_01.txt"),
    ("garbled", "not a number"),
    ("error", "ngspice reported"),
    ("zeros", "stops before"),
    ("exit", "ngspice stopped"),
])
def test_broken_ngspice_fails(extracted, tmp_path, monkeypatch, mode, message):
    install_fake_ngspice(tmp_path, monkeypatch)
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    with pytest.raises(study.StudyError, match=message):
        study.run("xor", CORNER, steps=2, folder=tmp_path / "run")


def test_missing_kit_fails(extracted, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(study.StudyError, match="PDK_ROOT"):
        study.run("xor", CORNER, steps=2, folder=tmp_path / "run")


# AREA

def lef(folder, cell, width, height=5.44):
    (folder / f"{cell}.lef").write_text(f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {width:.3f} BY {height:.3f} ;\n"
                                        f"END {cell}\n")


def test_area_is_widths_times_height(tmp_path):
    for cell, width in (("hewfet_tap_1", 0.92), ("hewfet_xor_xnor_1", 5.52), ("hewfet_cgen_1", 3.68),
                        ("hewfet_tspc_dff_1", 8.28)):
        lef(tmp_path, cell, width)
    assert study.bit_area("xor", tmp_path) == pytest.approx((2 * 0.92 + 2 * 5.52 + 3.68 + 2 * 8.28) * 5.44)


def test_committed_lefs_give_the_xor_bit():
    assert study.bit_area("xor", ROOT / "lef") == pytest.approx(32.20 * 5.44)


def test_kit_bit_is_fa_1_and_two_dfxtp_1():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    area = study.bit_area("kit", kit_lef=Path(pdk_root, study.KIT_LEF))
    assert area == pytest.approx(3 * 7.36 * 2.72) and round(area, 2) == 60.06


@pytest.mark.parametrize("text, message", [
    ("MACRO hewfet_tap_1\n  SIZE 0.920 BY 2.720 ;\nEND hewfet_tap_1\n", "2.72 um tall"),
    ("MACRO hewfet_tap_1\n  SIZE 0.920 5.440 ;\nEND hewfet_tap_1\n", "cannot read"),
    ("MACRO hewfet_tap_1\n  SIZE 0.9x0 BY 5.440 ;\nEND hewfet_tap_1\n", "cannot read"),
    ("MACRO hewfet_tap_1\n  CLASS CORE ;\nEND hewfet_tap_1\n", "no SIZE"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    for cell, width in (("hewfet_xor_xnor_1", 5.52), ("hewfet_cgen_1", 3.68), ("hewfet_tspc_dff_1", 8.28)):
        lef(tmp_path, cell, width)
    (tmp_path / "hewfet_tap_1.lef").write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.bit_area("xor", tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no LEF hewfet_tap_1.lef"):
        study.bit_area("mux", tmp_path)


# HAND CHECKS

@pytest.mark.parametrize("ratio, good", [(1.0, True), (1.5, True), (1.501, False), (2 / 3, True),
                                         (0.666, False), (2.0, False), (0.5, False)])
def test_band_catches_a_factor_of_two(ratio, good):
    assert study.in_band(ratio * 300 * PS, 300 * PS) == good


def test_band_needs_a_positive_estimate():
    with pytest.raises(study.StudyError, match="not positive"):
        study.in_band(1.0, 0.0)


class Table(dict):
    def __init__(self, values, index_1, index_2=None):
        super().__init__(index_1=[", ".join(map(str, index_1))])
        if index_2:
            self["index_2"] = [", ".join(map(str, index_2))]
        self.values = values

    def get_array(self, _):
        return self.values


def test_lookup_interpolates_and_extrapolates():
    table = Table([[1.0, 2.0], [3.0, 5.0]], [0.0, 1.0], [0.0, 10.0])
    assert study.lookup(table, 0.0, 0.0) == 1.0
    assert study.lookup(table, 0.5, 5.0) == pytest.approx((1.5 + 4.0) / 2)
    assert study.lookup(table, 2.0, 0.0) == pytest.approx(5.0)
    assert study.lookup(Table([[1.0, 3.0, 7.0]], [0.0, 1.0, 2.0]), 1.5) == pytest.approx(5.0)


@pytest.fixture(scope="module")
def library():
    return study.read_liberty(ROOT / "lib" / f"hewfet__{CORNER}.lib")


def test_load_estimate_is_the_pins_on_c(library):
    assert study.load_estimate(library) == pytest.approx((0.0147314124 + 0.0025458125) * 1e-12)


def test_period_estimate_runs_through_the_slowest_path(library):
    period, path = study.period_estimate(library)
    assert path in {f"{pin} to {net}" for pin in study.INPUTS for net in ("sum", "carry")}
    assert period > study.delay_estimate(library) > 0


def stored_figures(folder, period, delay, load, energy):
    folder.mkdir(parents=True, exist_ok=True)
    result = {"period_ps": period * 1e12, "bracket_ps": [SHORT * 1e12, LONG * 1e12],
              "figures": {"delay": {"C": [delay, "ABC 000 -> 001"]}, "load": {"C": {"mean": load}},
                          "energy": {"total": energy}}}
    (folder / "figures.json").write_text(json.dumps(result))


@pytest.mark.parametrize("factor, passes", [(1.0, True), (2.0, False), (0.5, False)])
@pytest.mark.parametrize("figure", ["period", "delay", "load", "energy"])
def test_check_catches_a_factor_of_two(library, tmp_path, monkeypatch, figure, factor, passes):
    monkeypatch.setattr(study, "read_liberty", lambda path: library)
    figures = {"period": study.period_estimate(library)[0], "delay": study.delay_estimate(library),
               "load": study.load_estimate(library), "energy": study.energy_estimate(library, SUPPLY, LONG)}
    figures[figure] *= factor
    stored_figures(tmp_path, **figures)
    lines, passed = study.check(CORNER, tmp_path)
    assert passed == passes
    assert len(lines) == 5


@pytest.mark.parametrize("text, message", [(None, "no figures.json"), ("{", "not JSON"),
                                           ('{"period_ps": 1000}', "lacks"),
                                           ('{"period_ps": "abc", "bracket_ps": [1, 2], "figures": {}}',
                                            "not a number")])
def test_check_without_figures_fails(library, tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(study, "read_liberty", lambda path: library)
    if text is not None:
        (tmp_path / "figures.json").write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.check(CORNER, tmp_path)


def test_check_without_liberty_fails(tmp_path):
    stored_figures(tmp_path, 1e-9, 3e-10, 1.7e-14, 4e-13)
    with pytest.raises(study.StudyError, match="cannot read"):
        study.check(CORNER, tmp_path, tmp_path / "nokit.lib")


def test_liberty_without_a_cell_fails(library):
    with pytest.raises(study.StudyError, match="no cell hewfet_nokit_1"):
        study.capacitance(library, "hewfet_nokit_1", "A")


# COMMAND

def test_command_writes_figures_and_summary(fake_session, monkeypatch, capsys):
    monkeypatch.setattr(study, "BUILD", fake_session / "build")
    study.main(["--variant", "xor", "--corner", CORNER, "--steps", "2"])
    result = json.loads((fake_session / "build" / "xor" / CORNER / "figures.json").read_text())
    assert result["area_um2"] == pytest.approx(32.20 * 5.44)
    assert result["limited_by"] == ["S"]
    assert "xor at tt_025C_1v80" in (fake_session / "build" / "summary.txt").read_text()


def test_summary_with_a_garbled_stored_run_exits_non_zero(fake_session, monkeypatch):
    monkeypatch.setattr(study, "BUILD", fake_session / "build")
    (fake_session / "build" / "kit" / CORNER).mkdir(parents=True)
    (fake_session / "build" / "kit" / CORNER / "figures.json").write_text('{"variant": "kit"}')
    with pytest.raises(SystemExit) as stop:
        study.main(["--variant", "xor", "--corner", CORNER, "--steps", "2"])
    assert "kit at tt_025C_1v80: figures.json lacks" in str(stop.value.code)


def test_command_without_a_lef_exits_non_zero(fake_session, monkeypatch):
    monkeypatch.setattr(study, "BUILD", fake_session / "build")
    (fake_session / "lef").mkdir()
    with pytest.raises(SystemExit) as stop:
        study.main(["--variant", "xor", "--corner", CORNER, "--steps", "2", "--lef", str(fake_session / "lef")])
    assert "no LEF hewfet_tap_1.lef" in str(stop.value.code)


def test_check_command_without_figures_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    with pytest.raises(SystemExit) as stop:
        study.main(["--check", "--corner", CORNER])
    assert "no figures.json" in str(stop.value.code)
