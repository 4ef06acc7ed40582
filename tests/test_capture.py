import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hewfet import capture, flop_timing
from hewfet.capture import COPIES, SEQUENCE, CaptureError
from tests.waves import interpolate

ROOT = Path(__file__).resolve().parents[1]
RACING = Path(__file__).parent / "cases" / "tspc_racing_keepers.spice"
CELL = "hewfet_tspc_dff_1"
KIT_NETLIST = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
KIT_ORDER = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
HEADER = [".lib nokit.lib tt_mm", ".option seed=3", ".temp 25"]

PS = 1e-12
NS = 1e-9
SUPPLY = 1.8
MIDDLE = SUPPLY / 2
STEP = 0.001
SLOWEST = COPIES[-1]
EDGES = [(2 + 6 * index) * NS for index in range(len(SEQUENCE) + 2)]   # 50 % of each rising CLK, priming first
CHANGES = [1, 2, 4, 6]
RISE = 200 * PS
FALL = 170 * PS
AGREEMENT = 2 * PS          # between the bench's clock-to-Q and flop_timing's


def stored_values(supply=SUPPLY):
    """Measures of copies that all capture cleanly, Q moving 10 mV past either rail and crossing
    mid-rail RISE after the edge that stores a new 1 and FALL after the edge that stores a new 0."""
    values = {}
    for copy in COPIES:
        old = 0
        for index, value in enumerate(SEQUENCE):
            key = f"{copy.name}_{index}"
            values |= {f"read_{key}": value * supply, f"start_{key}": old * supply,
                       f"low_{key}": min(old, value) * supply - 0.01, f"high_{key}": max(old, value) * supply + 0.01}
            if value != old:
                values[f"cross_{key}"] = EDGES[index + 1] + (RISE if value else FALL)
            old = value
    return values


def without(values, *names):
    return {name: value for name, value in values.items() if name not in names}


def lost_ones(values, copy, indices):
    """Values where the copy reads 0 after the given captures of 1, so a new 1 among them has no crossing."""
    values = values | {f"read_{copy.name}_{index}": 0.0 for index in indices}
    return without(values, *(f"cross_{copy.name}_{index}" for index in indices))


def outcome(values, supply=SUPPLY):
    """What run returns for a log of these values."""
    return {copy: (capture.misses(values, copy, supply), capture.delays(values, copy, supply)) for copy in COPIES}


def log_of(values):
    lines = ["Circuit: * hewfet_tspc_dff_1 capture of 0 1 0 0 1 1 0, 5 fF on every Q",
             "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    for name, value in values.items():
        at = "  at=  8.051277e-09" if name.startswith(("low_", "high_")) else ""
        lines.append(f"{name:<20}=  {value:.6e}{at}")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def write_netlist(folder, name, ports, cell=CELL):
    path = folder / name
    path.write_text(f".subckt {cell} {' '.join(ports)}\nR1 Q VGND 1k\n.ends {cell}\n")
    return path


# NETLIST
def test_ports_in_any_order(tmp_path):
    assert capture.subcircuit_ports(write_netlist(tmp_path, "kit.spice", KIT_ORDER), CELL) == KIT_ORDER


def test_continued_subckt_line(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text(f".SUBCKT {CELL} CLK D Q\n+ VGND VNB VPB VPWR\n.ENDS\n")
    assert capture.subcircuit_ports(path, CELL) == capture.PORTS


@pytest.mark.parametrize("text, message", [
    (".subckt nokit_flop CLK D Q VGND VNB VPB VPWR\n.ends\n", f"no .subckt {CELL}"),
    (f".subckt {CELL} CLK D Q VGND VPB VPWR\n.ends\n", "expected CLK D Q"),
    (f".subckt {CELL} CLK D Q QN VGND VNB VPB VPWR\n.ends\n", "expected CLK D Q"),
    (f".subckt {CELL} CLK RESET_B D Q VGND VNB VPB\n.ends\n", "expected CLK D Q"),
    (f".subckt {CELL} CLK D Q VGND VNB VPB VPWR\n.ends\n" * 2, "a second .subckt"),
])
def test_wrong_netlist_fails_before_ngspice(tmp_path, monkeypatch, text, message):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    path = tmp_path / "wrong.spice"
    path.write_text(text)
    with pytest.raises(CaptureError, match=re.escape(message)):
        capture.run(path, CELL, tmp_path / "run", HEADER, SUPPLY)
    assert not (tmp_path / "run" / "capture.sp").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CaptureError, match="cannot read"):
        capture.subcircuit_ports(tmp_path / "missing.spice", CELL)


# DECK
def deck_text(ports=capture.PORTS, supply=SUPPLY):
    return capture.deck(CELL, ports, Path("cell.spice"), HEADER, supply)


def seconds(text):
    return float(text[:-1]) * PS if text.endswith("p") else float(text)


def waveforms(text):
    """Each PWL source's (time, level) points, read back from the deck."""
    sources, name = {}, None
    for line in text.splitlines():
        if line.endswith("PWL("):
            name = line.split()[0]
            sources[name] = []
        elif name and line.startswith("+ ") and line != "+ )":
            moment, level = line[2:].split()
            sources[name].append((seconds(moment), float(level)))
        else:
            name = None
    return sources


def ramps(points, rising):
    """(start, stop) of each ramp of a clock in one direction."""
    return [(left, right) for (left, low), (right, high) in zip(points, points[1:])
            if (high > low if rising else high < low)]


def windows(text):
    """The time of each read and start and the (from, to) window of each other measure, by name."""
    found = {}
    for line in text.splitlines():
        if match := re.fullmatch(r"meas tran ((?:read|start)_\w+) find v\((\w+)\) at=(\S+)", line):
            found[match[1]] = (match[2], seconds(match[3]))
        elif match := re.fullmatch(r"meas tran ((?:low|high)_\w+) (?:min|max) v\((\w+)\) from=(\S+) to=(\S+)", line):
            found[match[1]] = (match[2], seconds(match[3]), seconds(match[4]))
    return found


def crossings(text):
    """Each crossing measure by name: its line number, guard, node, level, delay and the line after it."""
    lines = text.splitlines()
    found = {}
    for number, line in enumerate(lines):
        if match := re.fullmatch(r"  meas tran (cross_\w+) when v\((\w+)\)=(\S+) cross=1 td=(\S+)", line):
            found[match[1]] = (number, lines[number - 1], match[2], float(match[3]), seconds(match[4]),
                               lines[number + 1])
    return found


def test_deck_has_one_loaded_copy_and_clock_per_slew():
    text = deck_text(KIT_ORDER)
    lines = text.splitlines()
    assert len([line for line in lines if line.startswith("X")]) == len(capture.SLEWS) == 5
    assert len([line for line in lines if line.startswith("VCLK_")]) == 5
    assert len([line for line in lines if line[:1].upper() in ("C", "R", "L")]) == 5
    assert len([line for line in lines if line.startswith("VD ")]) == 1
    for copy in COPIES:
        name = copy.name
        assert f"X_{name} clk_{name} d vgnd vgnd vpwr vpwr q_{name} {CELL}" in lines
        assert f"VCLK_{name} clk_{name} 0 PWL(" in lines
        assert f"CLOAD_{name} q_{name} 0 5f" in lines
        assert [line.split()[0] for line in lines if f" q_{name} " in line] == [f"X_{name}", f"CLOAD_{name}"]
    assert len({copy.name for copy in COPIES}) == 5


def test_copies_are_wired_in_our_port_order():
    assert f"X_{SLOWEST.name} clk_{SLOWEST.name} d q_{SLOWEST.name} vgnd vgnd vpwr vpwr {CELL}" in deck_text()


def test_header_lines_come_before_the_netlist():
    lines = deck_text(supply=1.6).splitlines()
    start = lines.index(HEADER[0])
    assert lines[start:start + len(HEADER) + 1] == [*HEADER, '.include "cell.spice"']
    assert "VPWR vpwr 0 1.6" in lines and "VGND vgnd 0 0" in lines
    assert "set num_threads=1" in lines
    assert lines[-2:] == [".endc", ".end"]


def test_pwl_points_strictly_increase():
    for points in waveforms(deck_text()).values():
        moments = [moment for moment, _ in points]
        assert moments == sorted(set(moments))


@pytest.mark.parametrize("copy", COPIES, ids=lambda copy: copy.name)
def test_clock_ramps_span_the_slew_from_20_to_80_percent(copy):
    clock = waveforms(deck_text())[f"VCLK_{copy.name}"]
    assert [level for _, level in clock] == [0, *[0, SUPPLY, SUPPLY, 0] * 8, 0, SUPPLY]

    # Each ramp is one straight segment, so its 20-80 % time is 0.6 of it
    for rising in (True, False):
        for start, stop in ramps(clock, rising):
            assert stop - start == pytest.approx(copy.slew / 0.6, rel=1e-6)


@pytest.mark.parametrize("copy", COPIES, ids=lambda copy: copy.name)
def test_data_carries_the_sequence_into_edges_one_to_seven(copy):
    sources = waveforms(deck_text())
    middles = [(start + stop) / 2 for start, stop in ramps(sources[f"VCLK_{copy.name}"], True)]
    assert len(middles) == len(SEQUENCE) + 2
    assert middles == pytest.approx(EDGES, abs=1e-3 * PS)
    data = sources["VD"]
    stored = [interpolate(data, moment) / SUPPLY for moment in middles]
    assert stored[0] == 0
    assert stored[1:len(SEQUENCE) + 1] == list(SEQUENCE)


def test_data_is_still_within_1_ns_of_every_rising_edge():
    sources = waveforms(deck_text())
    data = sources["VD"]
    changes = [(left, right) for (left, low), (right, high) in zip(data, data[1:]) if high != low]
    assert len(changes) == 4
    for copy in COPIES:
        for start, stop in ramps(sources[f"VCLK_{copy.name}"], True):
            for left, right in changes:
                assert right < start - 1 * NS or left > stop + 1 * NS


@pytest.mark.parametrize("copy", COPIES, ids=lambda copy: copy.name)
def test_reads_lie_in_the_low_phase_before_the_next_edge(copy):
    text = deck_text()
    clock = waveforms(text)[f"VCLK_{copy.name}"]
    rises, falls = ramps(clock, True), ramps(clock, False)
    found = windows(text)
    for index in range(len(SEQUENCE)):
        key = f"{copy.name}_{index}"
        node, read = found[f"read_{key}"]
        assert node == f"q_{copy.name}"
        assert falls[index + 1][1] < read < rises[index + 2][0]
        assert rises[index + 2][0] - read < 50 * PS
        assert interpolate(clock, read) == 0

        # Window from the start of the capturing edge to the read
        assert found[f"start_{key}"] == (node, pytest.approx(rises[index + 1][0], abs=1e-3 * PS))
        for extreme in ("low", "high"):
            assert found[f"{extreme}_{key}"] == (node, pytest.approx(rises[index + 1][0], abs=1e-3 * PS),
                                                 pytest.approx(read, abs=1e-3 * PS))


def test_simulation_runs_past_the_last_read():
    text = deck_text()
    last = max(window[1] for name, window in windows(text).items() if name.startswith("read_"))
    (tran,) = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert seconds(tran[2]) > last
    assert seconds(tran[4]) <= 10 * PS
    assert len(windows(text)) == len(capture.names()) == 5 * 7 * 4


def test_captures_of_a_new_value():
    assert capture.changes() == CHANGES
    assert capture.optional_names() == [f"cross_{copy.name}_{index}" for copy in COPIES for index in CHANGES]


@pytest.mark.parametrize("copy", COPIES, ids=lambda copy: copy.name)
def test_each_new_value_has_a_guarded_crossing_from_the_start_of_its_ramp(copy):
    text = deck_text(supply=1.6)
    lines = text.splitlines()
    rises = ramps(waveforms(text)[f"VCLK_{copy.name}"], True)
    found = crossings(text)
    assert sorted(name for name in found if name.startswith(f"cross_{copy.name}_")) == \
        sorted(f"cross_{copy.name}_{index}" for index in CHANGES)

    # Q must start below mid-rail and be read above it for a new 1, and the other way for a new 0
    for index, new, old in ((1, "gt", "lt"), (2, "lt", "gt"), (4, "gt", "lt"), (6, "lt", "gt")):
        key = f"{copy.name}_{index}"
        number, guard, node, level, delay, after = found[f"cross_{key}"]
        assert guard == f"if $&read_{key} {new} 0.8 and $&start_{key} {old} 0.8"
        assert (node, level, after) == (f"q_{copy.name}", 0.8, "end")
        assert delay == pytest.approx(rises[index + 1][0], abs=1e-3 * PS)

        # ngspice knows a measure only after the line that makes it
        made = [position for position, line in enumerate(lines)
                if line.startswith((f"meas tran read_{key} ", f"meas tran start_{key} "))]
        assert len(made) == 2 and max(made) < number - 1

    for index in (0, 3, 5):
        assert not [line for line in lines if f"_{copy.name}_{index} " in line and not line.startswith("meas tran ")]


def test_guards_close_and_match_the_optional_names():
    text = deck_text()
    lines = text.splitlines()
    assert set(crossings(text)) == set(capture.optional_names())
    assert len([line for line in lines if line.startswith("if ")]) == lines.count("end") == 5 * 4


@pytest.mark.parametrize("corner, section, temperature, supply", [
    ("tt_025C_1v80", "tt_mm", "25", 1.8),
    ("ss_100C_1v60", "ss_mm", "100", 1.6),
])
def test_corner_header_takes_the_mismatch_section(tmp_path, corner, section, temperature, supply):
    models = tmp_path / capture.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* nokit\n")
    header, found = capture.corner_header(corner, 7, str(tmp_path))
    assert header == [f".lib {models} {section}", ".option seed=7", f".temp {temperature}"]
    assert found == supply


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(CaptureError, match="unknown corner nokit"):
        capture.corner_header("nokit", 1, str(tmp_path))


def test_corner_without_kit_fails(tmp_path):
    with pytest.raises(CaptureError, match="under PDK_ROOT"):
        capture.corner_header("tt_025C_1v80", 1, str(tmp_path / "nokit"))


# LOG
def test_log_is_read():
    values = stored_values()
    assert capture.parse_log(log_of(values)) == pytest.approx(values, rel=1e-6, abs=1e-9)


def test_crossings_may_be_absent():
    values = {name: value for name, value in stored_values().items() if not name.startswith("cross_")}
    assert capture.parse_log(log_of(values)) == pytest.approx(values, rel=1e-6, abs=1e-9)


def with_value(name, text):
    return lambda log: re.sub(rf"^{name}\s*=\s*\S+", f"{name} = {text}", log, flags=re.MULTILINE)


def without_line(name):
    return lambda log: "\n".join(line for line in log.splitlines() if not line.startswith(f"{name} "))


@pytest.mark.parametrize("edit, message", [
    (without_line("high_s122474_6"), "missing measurements high_s122474_6"),
    (without_line("start_s10000_2"), "missing measurements start_s10000_2"),
    (lambda log: "", "missing measurements"),
    (lambda log: log + "read_s10000_0       =  0.000000e+00\n", "read_s10000_0 is printed twice"),
    (lambda log: log + "cross_s10000_1      =  8.200000e-09\n", "cross_s10000_1 is printed twice"),
    (with_value("cross_s282311_6", "nan"), "cross_s282311_6 is not a number"),
    (with_value("read_s53133_3", "1.8.0"), "read_s53133_3 is not a number"),
    (with_value("low_s23051_5", "1.79e+00x"), "low_s23051_5 is not a number"),
    (with_value("read_s282311_1", "nan"), "read_s282311_1 is not a number"),
    (with_value("high_s10000_3", "inf"), "high_s10000_3 is not a number"),
    (with_value("low_s10000_2", "-inf"), "low_s10000_2 is not a number"),
    (lambda log: log + "Error: measure  low_s23051_2  min : out of interval\n", "ngspice reported"),
    (lambda log: log + " meas tran read_s23051_2 find v(q_s23051) at=19970.8p failed!\n", "ngspice reported"),
    (lambda log: log + "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08\n", "ngspice reported"),
])
def test_broken_log_fails(edit, message):
    with pytest.raises(CaptureError, match=re.escape(message)):
        capture.parse_log(edit(log_of(stored_values())))


# DECISION
def test_clean_copies_have_no_misses():
    values = stored_values()
    assert all(capture.misses(values, copy, SUPPLY) == [] for copy in COPIES)


@pytest.mark.parametrize("index", [1, 5, 2, 3], ids=["1_over_0", "1_over_1", "0_over_1", "0_over_0"])
def test_read_at_and_just_past_half_the_supply(index):
    value = SEQUENCE[index]
    inward = -1 if value else 1
    key = f"{COPIES[2].name}_{index}"
    for read, wrong in ((value * SUPPLY + inward * MIDDLE, False), (value * SUPPLY + inward * (MIDDLE + STEP), True)):
        values = stored_values()
        values[f"read_{key}"] = read
        values[f"low_{key}"] = min(values[f"low_{key}"], read)
        values[f"high_{key}"] = max(values[f"high_{key}"], read)
        expected = [f"capture {index} of {value}: Q is {read:.3f} V at the read"] if wrong else []
        assert capture.misses(values, COPIES[2], SUPPLY) == expected


@pytest.mark.parametrize("index, extreme, outward", [(5, "low", -1), (0, "high", 1), (3, "high", 1)])
def test_glitch_to_and_just_past_mid_rail(index, extreme, outward):
    value = SEQUENCE[index]
    key = f"{COPIES[1].name}_{index}"
    values = stored_values() | {f"{extreme}_{key}": MIDDLE}
    assert capture.misses(values, COPIES[1], SUPPLY) == []

    level = MIDDLE + outward * STEP
    values[f"{extreme}_{key}"] = level
    assert capture.misses(values, COPIES[1], SUPPLY) == [f"capture {index} of {value} over {value}: Q reaches {level:.3f} V"]


@pytest.mark.parametrize("index, ignored, judged, level", [(5, "high", "low", 0.1), (3, "low", "high", 1.7)])
def test_held_value_is_judged_on_the_side_away_from_its_rail(index, ignored, judged, level):
    key = f"{COPIES[0].name}_{index}"
    values = stored_values() | {f"{ignored}_{key}": level}
    assert capture.misses(values, COPIES[0], SUPPLY) == []

    values[f"{judged}_{key}"] = level
    assert capture.misses(values, COPIES[0], SUPPLY) == [f"capture {index} of {SEQUENCE[index]} over "
                                                        f"{SEQUENCE[index]}: Q reaches {level:.3f} V"]


@pytest.mark.parametrize("index", [1, 2, 4, 6])
def test_capture_of_a_new_value_may_cross_mid_rail(index):
    key = f"{COPIES[3].name}_{index}"
    values = stored_values() | {f"low_{key}": -0.2, f"high_{key}": SUPPLY + 0.2}
    assert capture.misses(values, COPIES[3], SUPPLY) == []


def test_misses_of_one_copy_do_not_reach_another():
    values = stored_values() | {f"read_{COPIES[1].name}_1": 0.0, f"low_{COPIES[1].name}_0": -1.0,
                                f"high_{COPIES[1].name}_0": 1.0}
    assert capture.misses(values, COPIES[1], SUPPLY) == ["capture 0 of 0 over 0: Q reaches 1.000 V",
                                                         "capture 1 of 1: Q is 0.000 V at the read"]
    assert all(capture.misses(values, copy, SUPPLY) == [] for copy in COPIES if copy != COPIES[1])


# DELAYS
def test_clean_copies_have_a_delay_for_each_new_value():
    assert all(capture.delays(stored_values(), copy, SUPPLY) == pytest.approx([RISE, FALL, RISE, FALL])
               for copy in COPIES)


@pytest.mark.parametrize("index, crossing, delays", [
    (1, 14.22047, [220.47, 170, 200, 170]),
    (2, 20.18841, [200, 188.41, 200, 170]),
], ids=["rising", "falling"])
def test_delay_is_the_crossing_less_the_middle_of_the_edge(index, crossing, delays):
    # Captures 1 and 2 are stored by the edges at 14 ns and 20 ns
    values = stored_values() | {f"cross_{COPIES[2].name}_{index}": crossing * NS}
    assert capture.delays(values, COPIES[2], SUPPLY) == pytest.approx([delay * PS for delay in delays], abs=1e-6 * PS)


@pytest.mark.parametrize("index, start, read", [
    (1, 0.0, 0.0), (4, SUPPLY, SUPPLY), (1, 0.0, MIDDLE), (4, MIDDLE, SUPPLY),
    (2, SUPPLY, SUPPLY), (6, 0.0, 0.0), (2, SUPPLY, MIDDLE), (6, MIDDLE, 0.0),
], ids=["1_lost", "1_early", "1_read_at_middle", "1_started_at_middle",
        "0_lost", "0_early", "0_read_at_middle", "0_started_at_middle"])
def test_capture_that_did_not_move_q_has_no_delay(index, start, read):
    key = f"{COPIES[1].name}_{index}"
    values = without(stored_values(), f"cross_{key}") | {f"start_{key}": start, f"read_{key}": read}
    expected = [RISE if other in (1, 4) else FALL for other in CHANGES if other != index]
    assert capture.delays(values, COPIES[1], SUPPLY) == pytest.approx(expected)

    values[f"cross_{key}"] = EDGES[index + 1] + 100 * PS
    with pytest.raises(CaptureError, match=f"cross_{key} does not agree with Q"):
        capture.delays(values, COPIES[1], SUPPLY)


@pytest.mark.parametrize("index", [1, 2, 4, 6])
def test_missing_crossing_where_q_moved_fails(index):
    key = f"{COPIES[3].name}_{index}"
    with pytest.raises(CaptureError, match=f"cross_{key} does not agree with Q"):
        capture.delays(without(stored_values(), f"cross_{key}"), COPIES[3], SUPPLY)


def test_crossings_of_one_copy_do_not_reach_another():
    values = without(stored_values(), f"cross_{COPIES[0].name}_1")
    assert all(capture.delays(values, copy, SUPPLY) == pytest.approx([RISE, FALL, RISE, FALL])
               for copy in COPIES[1:])


@pytest.mark.parametrize("index", [1, 2], ids=["rising", "falling"])
def test_crossing_lies_between_the_start_of_the_ramp_and_the_read(index):
    key = f"{SLOWEST.name}_{index}"
    found = windows(deck_text())
    start, read = found[f"start_{key}"][1], found[f"read_{key}"][1]
    for crossing in (start + 1 * PS, read - 1 * PS):
        values = stored_values() | {f"cross_{key}": crossing}
        delay = capture.delays(values, SLOWEST, SUPPLY)[CHANGES.index(index)]
        assert delay == pytest.approx(crossing - EDGES[index + 1])

    for crossing in (start - 1 * PS, read + 1 * PS):
        values = stored_values() | {f"cross_{key}": crossing}
        with pytest.raises(CaptureError, match=f"cross_{key} is .* s, outside its capture"):
            capture.delays(values, SLOWEST, SUPPLY)


# REPORT
@pytest.mark.parametrize("failing, clean", [(0, 4), (4, 0)])
def test_failures_count_copies_not_misses(failing, clean):
    found = outcome(lost_ones(stored_values(), COPIES[failing], (1, 4, 5)))
    assert found[COPIES[clean]] == ([], pytest.approx([RISE, FALL, RISE, FALL]))
    assert found[COPIES[failing]][1] == pytest.approx([FALL, FALL])

    slew = f"{COPIES[failing].slew / NS:g}"
    assert capture.report(found) == [f"CLK {slew} ns: capture {index} of 1: Q is 0.000 V at the read"
                                     for index in (1, 4, 5)] + ["copies = 5", "failures = 1", "slowest_ps = 200.00"]


def test_one_miss_in_each_of_two_copies_counts_two():
    values = stored_values() | {f"read_{COPIES[1].name}_2": 1.2, f"high_{SLOWEST.name}_3": 1.0}
    lines = capture.report(outcome(without(values, f"cross_{COPIES[1].name}_2")))
    assert lines == ["CLK 0.0230506 ns: capture 2 of 0: Q is 1.200 V at the read",
                     "CLK 0.282311 ns: capture 3 of 0 over 0: Q reaches 1.000 V",
                     "copies = 5", "failures = 2", "slowest_ps = 200.00"]


@pytest.mark.parametrize("position", [0, -1], ids=["in_the_first_copy", "in_the_last_copy"])
def test_slowest_is_the_greatest_delay_over_copies(position):
    found = {copy: ([], [delay * PS for delay in delays]) for copy, delays in
             zip(COPIES, ([204.57, 172.65], [209.48, 177.39], [220.47, 188.41], [240.86, 208.39], [268.93, 234.43]))}
    found[COPIES[position]] = ([], [150 * PS, 312.456 * PS, 170 * PS])
    assert capture.report(found) == ["copies = 5", "failures = 0", "slowest_ps = 312.46"]


def test_slowest_counts_copies_that_also_miss():
    found = {copy: ([], [200 * PS]) for copy in COPIES} | {COPIES[1]: (["capture 3 of 0 over 0: Q reaches 1.000 V"],
                                                                       [150 * PS, 250 * PS])}
    assert capture.report(found)[-3:] == ["copies = 5", "failures = 1", "slowest_ps = 250.00"]


def test_no_slowest_without_a_delay():
    assert capture.report({copy: ([], []) for copy in COPIES}) == ["copies = 5", "failures = 0"]

    # Q held at 0 moves at no capture
    copy = COPIES[2]
    values = without(stored_values(), *(f"cross_{copy.name}_{index}" for index in CHANGES))
    values |= {f"{kind}_{copy.name}_{index}": 0.0 for kind in ("read", "start") for index in range(len(SEQUENCE))}
    found = {copy: (capture.misses(values, copy, SUPPLY), capture.delays(values, copy, SUPPLY))}
    assert found[copy][1] == []
    assert capture.report(found) == [
        *(f"CLK 0.0531329 ns: capture {index} of 1: Q is 0.000 V at the read" for index in (1, 4, 5)),
        "copies = 1", "failures = 1"]


# COMMAND LINE
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / capture.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* nokit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return write_netlist(tmp_path, "cell.spice", KIT_ORDER)


def fake_ngspice(folder, monkeypatch, log="", status=0, error="", pause=0):
    """An ngspice on PATH that prints a given log, and records where and how it was called."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    (bin_folder / "canned.log").write_text(log)
    (bin_folder / "canned.err").write_text(error)
    script = bin_folder / "ngspice"
    # exec, so a time-out kills the sleep itself and leaves nothing running
    body = f"exec sleep {pause}" if pause else (f"echo \"$PWD $*\" > '{bin_folder / 'call'}'\n"
                                                f"cat '{bin_folder / 'canned.log'}'\n"
                                                f"cat '{bin_folder / 'canned.err'}' >&2\nexit {status}")
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return bin_folder / "call"


@pytest.mark.parametrize("corner, section, supply", [("tt_025C_1v80", "tt_mm", 1.8), ("ss_100C_1v60", "ss_mm", 1.6)])
def test_command_prints_misses_and_counts(tmp_path, fake_kit, monkeypatch, capsys, corner, section, supply):
    values = lost_ones(stored_values(supply), SLOWEST, (4, 5))
    call = fake_ngspice(tmp_path, monkeypatch, log_of(values))
    assert capture.main([str(fake_kit), CELL, "--corner", corner, "--seed", "4", "--out", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.splitlines() == ["CLK 0.282311 ns: capture 4 of 1: Q is 0.000 V at the read",
                                                    "CLK 0.282311 ns: capture 5 of 1: Q is 0.000 V at the read",
                                                    "copies = 5", "failures = 1", "slowest_ps = 200.00"]
    assert call.read_text().split() == [str(tmp_path / "run"), "-b", "capture.sp"]

    deck = (tmp_path / "run" / "capture.sp").read_text().splitlines()
    assert f".lib {tmp_path / 'pdk' / capture.MODELS} {section}" in deck
    assert ".option seed=4" in deck and f"VPWR vpwr 0 {supply:g}" in deck
    assert f'.include "{fake_kit}"' in deck
    assert (tmp_path / "run" / "capture.log").read_text() == log_of(values)


@pytest.fixture
def signoff(tmp_path, fake_kit, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* nokit sample 1\n.option seed=1\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(fake_kit))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.95")
    return header


def test_command_reads_signoff_environment(tmp_path, signoff, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, log_of(stored_values(1.95)))
    assert capture.main(["--from-env", CELL]) == 0
    assert capsys.readouterr().out.splitlines() == ["copies = 5", "failures = 0", "slowest_ps = 200.00"]
    deck = (tmp_path / "signoff" / "capture.sp").read_text().splitlines()
    assert f'.include "{signoff}"' in deck and "VPWR vpwr 0 1.95" in deck
    assert not any(line.startswith(".lib ") for line in deck)


def test_supply_comes_from_signoff_vdd(tmp_path, signoff, monkeypatch, capsys):
    # Half of 1.95 V is 0.975 V, so a 1 read at 0.97 V is lost and has no crossing, and one at 0.98 V
    # is kept with its crossing; at 1.8 V both are kept, and the first would need a crossing
    values = stored_values(1.95) | {f"read_{COPIES[0].name}_1": 0.97, f"read_{COPIES[2].name}_1": 0.98}
    fake_ngspice(tmp_path, monkeypatch, log_of(without(values, f"cross_{COPIES[0].name}_1")))
    assert capture.main(["--from-env", CELL]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 1", "slowest_ps = 200.00"]


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_unset_signoff_variable_fails(tmp_path, signoff, monkeypatch, capsys, name):
    call = fake_ngspice(tmp_path, monkeypatch, log_of(stored_values(1.95)))
    monkeypatch.delenv(name)
    assert capture.main(["--from-env", CELL]) == 1
    output = capsys.readouterr()
    assert output.out == "" and output.err == f"hewfet.capture: {name} is not set\n"
    assert not call.exists()


@pytest.mark.parametrize("text", ["1v8", "nan", "inf"])
def test_garbled_signoff_supply_fails(tmp_path, signoff, monkeypatch, capsys, text):
    fake_ngspice(tmp_path, monkeypatch, log_of(stored_values(1.95)))
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert capture.main(["--from-env", CELL]) == 1
    assert f"SIGNOFF_VDD is not a number: {text}" in capsys.readouterr().err


@pytest.mark.parametrize("log, status, error, message", [
    (log_of(stored_values()), 1, "", "ngspice exited with 1"),
    (log_of(stored_values()), 0, "Error: no such vector q_s10000\n", "ngspice reported: Error: no such vector"),
    (log_of(stored_values()) + "Warning: singular matrix:  check node x_s10000.qb\n", 0, "",
     "ngspice reported: Warning: singular matrix"),
    (log_of({name: value for name, value in stored_values().items() if not name.endswith("_s53133_6")}), 0, "",
     "missing measurements"),
    ("", 0, "", "missing measurements"),
    (log_of(without(stored_values(), "cross_s53133_2")), 0, "", "cross_s53133_2 does not agree with Q"),
    (log_of(stored_values() | {"cross_s10000_4": 1e-9}), 0, "", "cross_s10000_4 is 1e-09 s, outside its capture"),
])
def test_command_fails_on_a_bad_run(tmp_path, fake_kit, monkeypatch, capsys, log, status, error, message):
    fake_ngspice(tmp_path, monkeypatch, log, status, error)
    assert capture.main([str(fake_kit), CELL, "--corner", "tt_025C_1v80", "--out", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and message in output.err
    assert (tmp_path / "run" / "capture.log").read_text() == log + error


def test_command_fails_without_ngspice(tmp_path, fake_kit, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert capture.main([str(fake_kit), CELL, "--corner", "tt_025C_1v80", "--out", str(tmp_path / "run")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_command_fails_on_a_hung_ngspice(tmp_path, fake_kit, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, pause=10)
    monkeypatch.setattr(capture, "TIMEOUT", 0.5)
    assert capture.main([str(fake_kit), CELL, "--corner", "tt_025C_1v80", "--out", str(tmp_path / "run")]) == 1
    assert "ngspice ran past 0.5 s" in capsys.readouterr().err


@pytest.mark.parametrize("argv, message", [
    (["cell.spice", CELL, "--corner", "nokit", "--out", "run"], "unknown corner nokit"),
    (["cell.spice", "nokit_flop", "--corner", "tt_025C_1v80", "--out", "run"], "no .subckt nokit_flop"),
    (["missing.spice", CELL, "--corner", "tt_025C_1v80", "--out", "run"], "cannot read"),
])
def test_command_fails_with_nothing_on_stdout(tmp_path, fake_kit, monkeypatch, capsys, argv, message):
    call = fake_ngspice(tmp_path, monkeypatch, log_of(stored_values()))
    monkeypatch.chdir(tmp_path)
    assert capture.main(argv) == 1
    output = capsys.readouterr()
    assert output.out == "" and message in output.err
    assert not call.exists()


def test_command_without_kit_fails(tmp_path, fake_kit, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert capture.main([str(fake_kit), CELL, "--corner", "tt_025C_1v80", "--out", str(tmp_path / "run")]) == 1
    assert "PDK_ROOT (not set)" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [
    ["cell.spice", CELL, "--from-env"],
    [CELL],
    ["cell.spice", CELL, "--out", "run"],
    ["cell.spice", CELL, "--corner", "tt_025C_1v80"],
])
def test_command_needs_one_netlist_a_corner_and_a_folder(argv):
    with pytest.raises(SystemExit):
        capture.main(argv)


def test_module_exit_status_without_signoff_environment(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "hewfet.capture", "--from-env", CELL], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr == "hewfet.capture: SIGNOFF_NETLIST is not set\n"


# RELATIVE PATHS AND SUPPLY
def test_relative_kit_is_found_from_the_run_folder(tmp_path, fake_kit, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, log_of(stored_values()))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "pdk")
    assert capture.main(["cell.spice", CELL, "--corner", "tt_025C_1v80", "--out", "run"]) == 0
    (library,) = [line.split()[1] for line in (tmp_path / "run" / "capture.sp").read_text().splitlines()
                  if line.startswith(".lib ")]
    assert (tmp_path / "run" / library).is_file()


def test_relative_signoff_header_is_found_from_the_run_folder(tmp_path, signoff, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, log_of(stored_values(1.95)))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", signoff.name)
    assert capture.main(["--from-env", CELL]) == 0
    deck = (tmp_path / "signoff" / "capture.sp").read_text().splitlines()
    header = [line.split('"')[1] for line in deck if line.startswith(".include")][0]
    assert (tmp_path / "signoff" / header).is_file()


@pytest.mark.parametrize("text", ["0", "-1.8"])
def test_supply_that_is_not_positive_fails(tmp_path, signoff, monkeypatch, capsys, text):
    fake_ngspice(tmp_path, monkeypatch, log_of(stored_values(0.0)))
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert capture.main(["--from-env", CELL]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


# SIMULATIONS
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The racing first design at fs, the kit's flip-flop at tt with mismatch and without, and flop_timing's
    clock-to-Q of the same flip-flop, run together to save wall time."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    kit = Path(pdk_root, KIT_NETLIST)
    assert kit.is_file(), f"no {KIT_NETLIST} under PDK_ROOT"
    folder = tmp_path_factory.mktemp("capture")
    models = Path(pdk_root, capture.MODELS)
    kit_header, kit_supply = capture.corner_header("tt_025C_1v80", 1, pdk_root)
    with ThreadPoolExecutor(max_workers=4) as pool:
        racing = pool.submit(capture.run, RACING, CELL, folder / "racing", [f".lib {models} fs", ".temp 100"], 1.95)
        robust = pool.submit(capture.run, kit, KIT_FLOP, folder / "kit", kit_header, kit_supply)
        nominal = pool.submit(capture.run, kit, KIT_FLOP, folder / "nominal", [f".lib {models} tt", ".temp 25"], 1.8)
        timing = pool.submit(flop_timing.measure, kit, KIT_FLOP, "tt_025C_1v80", folder / "flop_timing",
                             ["clk_to_q"], 53.1329 * PS, 5e-15)
    return {"racing": racing.result(), "kit": robust.result(), "nominal": nominal.result(),
            "flop_timing": timing.result()}


def test_racing_design_loses_every_stored_one_at_the_slowest_clock(runs):
    found = runs["racing"]
    assert SLOWEST.slew == pytest.approx(0.282311 * NS)
    assert [copy for copy, (wrong, _) in found.items() if wrong] == [SLOWEST]
    wrong, delays = found[SLOWEST]
    assert [text.split(":")[0] for text in wrong] == ["capture 1 of 1", "capture 4 of 1", "capture 5 of 1"]

    # Q of the slowest copy never leaves 0, so no guard holds and ngspice measures no crossing
    assert delays == []
    assert all(len(found[copy][1]) == 4 for copy in COPIES[:-1])
    slowest = max(delay for copy in COPIES[:-1] for delay in found[copy][1])
    assert capture.report(found)[-3:] == ["copies = 5", "failures = 1", f"slowest_ps = {slowest / PS:.2f}"]


def test_kit_flop_passes_under_mismatch(runs):
    lines = capture.report(runs["kit"])
    assert lines[:2] == ["copies = 5", "failures = 0"]
    assert len(lines) == 3 and lines[2].startswith("slowest_ps = ")

    # Mismatch moves the delays of every copy off the nominal ones, and with them the slowest
    for copy in COPIES:
        delays, nominal = runs["kit"][copy][1], runs["nominal"][copy][1]
        assert len(delays) == len(nominal) == 4
        assert delays == pytest.approx(nominal, rel=0.1)
        assert delays != pytest.approx(nominal, abs=0.01 * PS)
    assert lines[2] != capture.report(runs["nominal"])[2]


def test_bench_delay_agrees_with_flop_timing(runs):
    copy = COPIES[2]
    assert copy.slew == pytest.approx(53.1329 * PS)
    wrong, delays = runs["nominal"][copy]
    assert wrong == []

    # flop_timing moves D later and with the clock's slew, which shifts clock-to-Q by under a ps;
    # rise and fall differ by about 30 ps, so the tolerance also tells them apart
    rise, fall = runs["flop_timing"]["clk_to_q_rise"], runs["flop_timing"]["clk_to_q_fall"]
    assert abs(rise - fall) > 4 * AGREEMENT
    assert delays == pytest.approx([rise, fall, rise, fall], abs=AGREEMENT)
