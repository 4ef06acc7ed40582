import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hewfet import flop_timing as timing
from tests.waves import install_fake_ngspice, interpolate

PS = 1e-12
BENCH = timing.Bench(1.8)
SUPPLY = BENCH.supply
MARGIN = timing.RAIL_MARGIN * SUPPLY
STEP = (timing.SETUP_BRACKET[1] - timing.SETUP_BRACKET[0]) / 2 ** timing.STEPS
KIT_ORDER = "CLK D VGND VNB VPB VPWR Q"
OUR_ORDER = "CLK D Q VGND VNB VPB VPWR"


# WAVEFORM HELPERS

def spice_number(text):
    return float(re.sub(r"(\d(?:\.\d*)?(?:e[+-]?\d+)?)p", r"\1e-12", text))


def numeric_points(points, offset=None):
    """PWL points of the deck as numbers, with the offset parameter put in."""
    result = []
    for point in points:
        time, level = point.rsplit(" ", 1)
        if time.startswith("{"):
            expression = re.sub(r"offset_\w+", f"({offset / PS!r}p)", time.strip("{}"))
            time = eval(re.sub(r"(\d+(?:\.\d*)?(?:e[+-]?\d+)?)p", r"\1e-12", expression), {"__builtins__": {}})
        else:
            time = spice_number(time)
        result.append((time, float(level)))
    return result


def q_points(value, arrival, loss=None, dip=None):
    """Q from the old value to the new one at arrival, back again at loss, or dipping at dip."""
    old, new = (1 - value) * SUPPLY, value * SUPPLY
    points = [(0.0, old), (arrival - 20 * PS, old), (arrival, new)]
    if dip:
        moment, depth = dip
        toward = new - depth if value else new + depth
        points += [(moment - 10 * PS, new), (moment, toward), (moment + 10 * PS, new)]
    if loss:
        points += [(loss - 20 * PS, new), (loss, old)]
    return points


def wave_text(copies, offsets, q_shapes, end=timing.NEXT_EDGE):
    signals = {"v(clk)": numeric_points(timing.clock_points(BENCH))}
    for copy in copies:
        signals[f"v(d_{copy.name})"] = numeric_points(timing.data_points(copy, BENCH), offsets[copy.name])
        signals[f"v(q_{copy.name})"] = q_shapes[copy.name]
    corners = {time for points in signals.values() for time, _ in points if 0 <= time <= end}
    grid = sorted(corners | {index * 10 * PS for index in range(int(end / (10 * PS)) + 1)})
    lines = ["time " + " ".join(signals)]
    lines += [f"{moment:.12e} " + " ".join(f"{interpolate(points, moment):.9e}" for points in signals.values())
              for moment in grid]
    return "\n".join(lines) + "\n"


def setup_copies():
    return [timing.Copy(name, "setup", value) for name, value in timing.VALUES.items()]


# NETLIST

def netlist(tmp_path, order, cell="flop", continued=False):
    ports = order.split()
    header = f".subckt {cell} {' '.join(ports[:3])}\n+ {' '.join(ports[3:])}" if continued else \
        f".subckt {cell} {' '.join(ports)}"
    path = tmp_path / f"{cell}.spice"
    path.write_text(f"{header}\nR1 Q VGND 1k\n.ends\n")
    return path


@pytest.mark.parametrize("order", [KIT_ORDER, OUR_ORDER])
def test_port_order_is_read_from_the_subckt_line(tmp_path, order):
    assert timing.subcircuit_ports(netlist(tmp_path, order), "flop") == tuple(order.split())


def test_continued_subckt_line_is_read(tmp_path):
    assert timing.subcircuit_ports(netlist(tmp_path, OUR_ORDER, continued=True), "flop") == tuple(OUR_ORDER.split())


@pytest.mark.parametrize("order", ["CLK D VGND VNB VPB VPWR", "CLK D Q QN VGND VNB VPB VPWR"])
def test_wrong_ports_fail(tmp_path, order):
    with pytest.raises(timing.TimingError, match="expected"):
        timing.subcircuit_ports(netlist(tmp_path, order), "flop")


def test_missing_cell_and_missing_file_fail(tmp_path):
    with pytest.raises(timing.TimingError, match="no .subckt nokit_flop"):
        timing.subcircuit_ports(netlist(tmp_path, OUR_ORDER), "nokit_flop")
    with pytest.raises(timing.TimingError, match="cannot read"):
        timing.subcircuit_ports(tmp_path / "absent.spice", "flop")


# DECK

def test_deck_wires_every_copy_in_the_cell_port_order(tmp_path):
    copies = setup_copies()
    text = timing.deck(netlist(tmp_path, KIT_ORDER), "flop", KIT_ORDER.split(), "ss_100C_1v60", copies,
                       {"rise": 100 * PS, "fall": 200 * PS}, timing.Bench(1.6, load=7e-15), "pdk")
    assert "Xrise clk d_rise vgnd vgnd vpwr vpwr q_rise flop" in text
    assert "Xfall clk d_fall vgnd vgnd vpwr vpwr q_fall flop" in text
    assert "CLOAD_rise q_rise 0 7f" in text and "CLOAD_fall q_fall 0 7f" in text
    assert ".param offset_rise=100p" in text and ".param offset_fall=200p" in text
    assert f".lib {Path('pdk', timing.MODELS)} ss" in text
    assert ".temp 100" in text and "VPWR vpwr 0 1.6" in text


def test_pwl_is_one_point_a_line_and_strictly_increasing():
    for copy in [*setup_copies(), timing.Copy("back", "hold", 1)]:
        source = timing.source("VD", "d 0", timing.data_points(copy, BENCH))
        assert all(line.startswith("+ ") for line in source.splitlines()[1:])
        for offset in (timing.SETUP_BRACKET if copy.kind == "setup" else timing.HOLD_BRACKET):
            times = [time for time, _ in numeric_points(timing.data_points(copy, BENCH), offset)]
            assert all(later > earlier for earlier, later in zip(times, times[1:]))
    times = [time for time, _ in numeric_points(timing.clock_points(BENCH))]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_clock_rises_at_the_three_edges():
    points = numeric_points(timing.clock_points(BENCH))
    middles = [(left + right) / 2 for (left, low), (right, high) in zip(points, points[1:]) if high > low]
    assert middles == pytest.approx([timing.PRIMING_EDGE, timing.MEASURED_EDGE, timing.NEXT_EDGE])
    ramp = [right - left for (left, low), (right, high) in zip(points, points[1:]) if high > low]
    assert ramp == pytest.approx([100 * PS / 0.6] * 3)


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("offset", [-120 * PS, 80 * PS])
def test_setup_offset_is_from_d_to_clk_at_50_percent(value, offset):
    points = numeric_points(timing.data_points(timing.Copy("x", "setup", value), BENCH), offset)
    assert points[0][1] == (1 - value) * SUPPLY and points[-1][1] == value * SUPPLY
    assert timing.MEASURED_EDGE - (points[-2][0] + points[-1][0]) / 2 == pytest.approx(offset, abs=1e-15)


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("offset", [-120 * PS, 80 * PS])
def test_hold_offset_is_from_clk_to_the_return_of_d(value, offset):
    points = numeric_points(timing.data_points(timing.Copy("x", "hold", value), BENCH), offset)
    levels = [level for _, level in points]
    assert levels == [(1 - value) * SUPPLY, (1 - value) * SUPPLY, value * SUPPLY, value * SUPPLY,
                      (1 - value) * SUPPLY]
    assert (points[-2][0] + points[-1][0]) / 2 - timing.MEASURED_EDGE == pytest.approx(offset, abs=1e-15)


def test_clock_to_q_measure_takes_the_q_edge_of_each_value():
    rise, fall = timing.clock_to_q_measures(setup_copies(), BENCH)
    assert "targ v(q_rise) val=0.9 rise=1" in rise and "targ v(q_fall) val=0.9 fall=1" in fall


@pytest.mark.parametrize("slew, passes", [(240 * PS, True), (240.1 * PS, False), (0.0, False)])
def test_slew_limit(slew, passes):
    if passes:
        timing.Bench(1.8, slew)
    else:
        with pytest.raises(timing.TimingError, match="slew"):
            timing.Bench(1.8, slew)


@pytest.mark.parametrize("load", [0.0, -1e-15])
def test_load_must_be_positive(load):
    with pytest.raises(timing.TimingError, match="load"):
        timing.Bench(1.8, load=load)


# NGSPICE OUTPUT

def test_measures_are_read():
    log = "ngspice 4 -> meas tran cq_rise ...\ncq_rise             =  3.412595e-10 targ=  5.3e-09 trig=  5e-09\n"
    assert timing.parse_measures(log, ["cq_rise"]) == {"cq_rise": pytest.approx(341.2595 * PS)}


def test_missing_measure_fails():
    with pytest.raises(timing.TimingError, match="missing measurements cq_fall"):
        timing.parse_measures("cq_rise = 3e-10\n", ["cq_rise", "cq_fall"])


@pytest.mark.parametrize("garbled", ["nan", "inf", "3.4e-10x", "-"])
def test_garbled_measure_fails(garbled):
    with pytest.raises(timing.TimingError, match="not a number"):
        timing.parse_measures(f"cq_rise = {garbled}\n", ["cq_rise"])


@pytest.mark.parametrize("report", ["Error: measure  cq_rise  trig : out of interval",
                                    " meas tran cq_rise trig v(clk) failed!",
                                    "doAnalyses: TRAN:  Timestep too small; time = 5e-09"])
def test_failed_simulation_fails(report):
    with pytest.raises(timing.TimingError, match="ngspice reported"):
        timing.parse_measures(f"{report}\ncq_rise = 3e-10\n", ["cq_rise"])


def test_empty_log_fails():
    with pytest.raises(timing.TimingError, match="missing"):
        timing.parse_measures("", ["cq_rise"])


GOOD_WAVES = "time v(clk) v(q_a)\n0 0 0\n5e-9 0.9 0.5\n9e-9 1.8 1.8\n"


def test_waves_are_read():
    times, waves = timing.parse_waves(GOOD_WAVES, ["v(clk)", "v(q_a)"], 8.9e-9)
    assert times == [0, 5e-9, 9e-9] and waves["v(q_a)"] == [0, 0.5, 1.8]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(clk)\n0 0\n9e-9 1.8\n", "has no v\\(q_a\\)"),
    ("time v(clk) v(q_a)\n0 0 0\n9e-9 1.8\n", "2 fields"),
    ("time v(clk) v(q_a)\n0 0 0\n9e-9 1.8 nan\n", "not a number"),
    ("time v(clk) v(q_a)\n0 0 0\n9e-9 1.8 1.8e\n", "not a number"),
    ("time v(clk) v(q_a)\n0 0 0\n9e-9 1.8 1.8\n8e-9 1.8 1.8\n", "backwards"),
    ("time v(clk) v(q_a)\n0 0 0\n8e-9 1.8 1.8\n", "stops before"),
    ("v(clk) v(q_a)\n0 0\n9e-9 1.8\n", "not time"),
])
def test_garbled_waves_fail(text, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.parse_waves(text, ["v(clk)", "v(q_a)"], 8.9e-9)


# PASS RULE

ARRIVAL = timing.MEASURED_EDGE + 300 * PS


def grid(points):
    times = sorted({time for time, _ in points} | {index * 10 * PS for index in range(901)})
    return times, [interpolate(points, moment) for moment in times]


@pytest.mark.parametrize("value", [1, 0])
def test_capture_that_holds_passes(value):
    assert timing.captures(*grid(q_points(value, ARRIVAL)), value, BENCH)


@pytest.mark.parametrize("value", [1, 0])
def test_capture_lost_before_the_next_edge_fails(value):
    # Q takes the value at its first edge, so a bench watching only that edge would pass it
    loss = BENCH.window_end - 100 * PS
    times, levels = grid(q_points(value, ARRIVAL, loss=loss))
    assert timing.crossing(times, levels, SUPPLY / 2, bool(value), BENCH.edge_start) < ARRIVAL
    assert not timing.captures(times, levels, value, BENCH)


@pytest.mark.parametrize("value", [1, 0])
def test_no_capture_fails(value):
    old = (1 - value) * SUPPLY
    assert not timing.captures(*grid([(0.0, old), (10e-9, old)]), value, BENCH)


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("depth, passes", [(MARGIN, True), (MARGIN + 0.01, False)])
def test_dip_at_and_past_the_rail_margin(value, depth, passes):
    shape = q_points(value, ARRIVAL, dip=(timing.MEASURED_EDGE + 2e-9, depth))
    assert timing.captures(*grid(shape), value, BENCH) == passes


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("arrival, passes", [(BENCH.window_end - 10 * PS, True), (BENCH.window_end + 10 * PS, False)])
def test_capture_just_before_and_just_after_the_next_edge(value, arrival, passes):
    assert timing.captures(*grid(q_points(value, arrival)), value, BENCH) == passes


@pytest.mark.parametrize("value", [1, 0])
def test_unprimed_q_fails(value):
    new = value * SUPPLY
    with pytest.raises(timing.TimingError, match="priming value"):
        timing.captures(*grid([(0.0, new), (10e-9, new)]), value, BENCH)


def test_judge_reads_every_copy_from_one_file():
    copies, offsets = setup_copies(), {"rise": 100 * PS, "fall": 150 * PS}
    text = wave_text(copies, offsets, {"rise": q_points(1, ARRIVAL), "fall": q_points(0, ARRIVAL, loss=8e-9)})
    assert timing.judge(text, copies, offsets, BENCH) == {"rise": True, "fall": False}


# PUSH-OUT
CLOCK_MIDDLE = timing.MEASURED_EDGE        # the 50% point of the measured CLK edge


@pytest.mark.parametrize("value, name", [(1, "rise"), (0, "fall")])
@pytest.mark.parametrize("late, passes", [(-1 * PS, True), (1 * PS, False)])
def test_arrival_at_and_past_the_push_out_limit(value, name, late, passes):
    # Q's 50% point is 10 ps before the end of its 20 ps edge in q_points
    copies, offsets = setup_copies(), {"rise": 100 * PS, "fall": 150 * PS}
    limit = 300 * PS
    shapes = {copy.name: q_points(copy.value, ARRIVAL) for copy in copies}
    shapes[name] = q_points(value, CLOCK_MIDDLE + limit + 10 * PS + late)
    text = wave_text(copies, offsets, shapes)
    limits = {"rise": 1.0, "fall": 1.0} | {name: limit}
    assert timing.judge(text, copies, offsets, BENCH, limits)[name] == passes


def test_push_out_limits_are_ten_percent_over_each_relaxed_arrival():
    copies, offsets = setup_copies(), {"rise": 1000 * PS, "fall": 1000 * PS}
    shapes = {"rise": q_points(1, CLOCK_MIDDLE + 210 * PS), "fall": q_points(0, CLOCK_MIDDLE + 310 * PS)}
    limits = timing.push_out_limits(wave_text(copies, offsets, shapes), copies, offsets, BENCH)
    assert limits["rise"] == pytest.approx(1.1 * 200 * PS, abs=0.5 * PS)
    assert limits["fall"] == pytest.approx(1.1 * 300 * PS, abs=0.5 * PS)


def test_push_out_limits_need_a_capture_at_the_long_end():
    copies, offsets = setup_copies(), {"rise": 1000 * PS, "fall": 1000 * PS}
    shapes = {"rise": q_points(1, ARRIVAL), "fall": q_points(0, ARRIVAL, loss=8e-9)}
    with pytest.raises(timing.TimingError, match="long end of the bracket fails: fall"):
        timing.push_out_limits(wave_text(copies, offsets, shapes), copies, offsets, BENCH)


def test_bisection_on_waveforms_rejects_a_late_capture():
    # Between the limit and 30 ps short of it, Q captures and holds but arrives 20% late
    copies = setup_copies()
    boundaries = {"rise": 48.2 * PS, "fall": 131.7 * PS}
    on_time = CLOCK_MIDDLE + 250 * PS
    limits = {name: 1.1 * 240 * PS for name in boundaries}

    def evaluate(offsets):
        shapes = {}
        for copy in copies:
            offset, boundary = offsets[copy.name], boundaries[copy.name]
            if offset >= boundary:
                shapes[copy.name] = q_points(copy.value, on_time)
            elif offset >= boundary - 30 * PS:
                shapes[copy.name] = q_points(copy.value, on_time + 48 * PS)
            else:
                shapes[copy.name] = q_points(copy.value, ARRIVAL)[:1]
        return timing.judge(wave_text(copies, offsets, shapes), copies, offsets, BENCH, limits)

    least = timing.bisect(evaluate, {copy.name: timing.SETUP_BRACKET for copy in copies})
    for name, boundary in boundaries.items():
        assert boundary <= least[name] <= boundary + STEP


def test_judge_checks_the_offset_on_the_wave():
    copies, offsets = setup_copies(), {"rise": 100 * PS, "fall": 150 * PS}
    text = wave_text(copies, offsets, {"rise": q_points(1, ARRIVAL), "fall": q_points(0, ARRIVAL)})
    with pytest.raises(timing.TimingError, match="fall: D sits 150.00 ps from CLK"):
        timing.judge(text, copies, offsets | {"fall": 152 * PS}, BENCH)


@pytest.mark.parametrize("value", [1, 0])
def test_hold_offset_is_read_from_the_return_of_d(value):
    copy = timing.Copy("back", "hold", value)
    text = wave_text([copy], {"back": -70 * PS}, {"back": q_points(value, ARRIVAL)})
    times, waves = timing.parse_waves(text, timing.wave_names([copy]), BENCH.window_end)
    assert timing.offset_on_wave(times, waves, copy, BENCH) == pytest.approx(-70 * PS, abs=0.01 * PS)


# CLOCK-TO-Q

def clock_to_q_text(rise, fall):
    copies = setup_copies()
    offsets = {copy.name: timing.CLOCK_TO_Q_LEAD for copy in copies}
    shapes = {"rise": q_points(1, timing.MEASURED_EDGE + rise + 10 * PS),
              "fall": q_points(0, timing.MEASURED_EDGE + fall + 10 * PS)}
    return copies, wave_text(copies, offsets, shapes)


@pytest.mark.parametrize("rise, fall", [(200 * PS, 300 * PS), (300 * PS, 200 * PS)])
def test_clock_to_q_keeps_each_edge(rise, fall):
    copies, text = clock_to_q_text(rise, fall)
    figures = timing.clock_to_q_figures(text, {"cq_rise": rise, "cq_fall": fall}, copies, BENCH)
    assert figures == {"clk_to_q_rise": pytest.approx(rise, abs=0.01 * PS),
                       "clk_to_q_fall": pytest.approx(fall, abs=0.01 * PS)}


@pytest.mark.parametrize("difference, passes", [(0.99 * PS, True), (1.01 * PS, False)])
def test_clock_to_q_against_the_direct_measure(difference, passes):
    copies, text = clock_to_q_text(200 * PS, 300 * PS)
    measured = {"cq_rise": 200 * PS + difference, "cq_fall": 300 * PS}
    if passes:
        timing.clock_to_q_figures(text, measured, copies, BENCH)
    else:
        with pytest.raises(timing.TimingError, match="ngspice's measure"):
            timing.clock_to_q_figures(text, measured, copies, BENCH)


def test_clock_to_q_with_a_swapped_measure_fails():
    copies, text = clock_to_q_text(200 * PS, 300 * PS)
    with pytest.raises(timing.TimingError, match="ngspice's measure"):
        timing.clock_to_q_figures(text, {"cq_rise": 300 * PS, "cq_fall": 200 * PS}, copies, BENCH)


# BISECTION

def boundaries(limits, calls=None):
    def evaluate(offsets):
        if calls is not None:
            calls.append(dict(offsets))
        return {track: offset >= limits[track] for track, offset in offsets.items()}
    return evaluate


@pytest.mark.parametrize("rise, fall", [(48.7 * PS, 109.2 * PS), (109.2 * PS, 48.7 * PS)])
def test_bisection_finds_each_boundary(rise, fall):
    calls = []
    brackets = {"rise": timing.SETUP_BRACKET, "fall": timing.SETUP_BRACKET}
    least = timing.bisect(boundaries({"rise": rise, "fall": fall}, calls), brackets)
    assert rise <= least["rise"] <= rise + STEP and fall <= least["fall"] <= fall + STEP
    assert len(calls) == timing.STEPS + 2


@pytest.mark.parametrize("limit", [timing.SETUP_BRACKET[1] - 0.01 * PS, timing.SETUP_BRACKET[0] + 0.01 * PS])
def test_boundary_just_inside_the_bracket(limit):
    least = timing.bisect(boundaries({"rise": limit}), {"rise": timing.SETUP_BRACKET})
    assert limit <= least["rise"] <= limit + STEP


def test_long_end_that_fails_stops():
    limits = {"rise": 0.0, "fall": timing.SETUP_BRACKET[1] + 0.01 * PS}
    brackets = {"rise": timing.SETUP_BRACKET, "fall": timing.SETUP_BRACKET}
    with pytest.raises(timing.TimingError, match="long end of the bracket fails: fall at 1000 ps"):
        timing.bisect(boundaries(limits), brackets)


def test_short_end_that_passes_stops():
    limits = {"rise": timing.HOLD_BRACKET[0], "fall": 0.0}
    brackets = {"rise": timing.HOLD_BRACKET, "fall": timing.HOLD_BRACKET}
    with pytest.raises(timing.TimingError, match="short end of the bracket passes: rise at -1000 ps"):
        timing.bisect(boundaries(limits), brackets)


def test_evaluation_that_drops_a_track_fails():
    with pytest.raises(timing.TimingError, match="answered for"):
        timing.bisect(lambda offsets: {"rise": True}, {"rise": (0.0, 1.0), "fall": (0.0, 1.0)})


def test_bisection_on_waveforms_rejects_a_lost_capture():
    # Between the limit and 20 ps short of it, Q captures and flips back before the next edge
    copies = setup_copies()
    limits = {"rise": 61.3 * PS, "fall": 112.9 * PS}

    def evaluate(offsets):
        shapes = {}
        for copy in copies:
            offset, limit = offsets[copy.name], limits[copy.name]
            if offset >= limit:
                shapes[copy.name] = q_points(copy.value, ARRIVAL)
            elif offset >= limit - 20 * PS:
                shapes[copy.name] = q_points(copy.value, ARRIVAL, loss=timing.MEASURED_EDGE + 1e-9)
            else:
                shapes[copy.name] = q_points(copy.value, ARRIVAL)[:1]
        return timing.judge(wave_text(copies, offsets, shapes), copies, offsets, BENCH)

    least = timing.bisect(evaluate, {copy.name: timing.SETUP_BRACKET for copy in copies})
    for name, limit in limits.items():
        assert limit <= least[name] <= limit + STEP


def test_scan_boundary():
    results = {offset * PS: offset >= 90 for offset in range(40, 150, 10)}
    assert timing.scan_boundary(results) == 90 * PS


@pytest.mark.parametrize("results, message", [
    ({0.0: False, 1.0: False}, "fails at its greatest"),
    ({0.0: True, 1.0: True}, "passes at its least"),
    ({0.0: False, 1.0: True, 2.0: False, 3.0: True}, "below a failing offset"),
])
def test_scan_that_does_not_bracket_fails(results, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.scan_boundary(results)


# REPORT AND COMMAND

def test_report_lines_are_name_and_number():
    figures = {name: (100 + index) * PS for index, name in enumerate(timing.ORDER)}
    lines = timing.report(figures, 100 * PS, 5e-15).splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert values["slew_ps"] == "100" and values["load_ff"] == "5"
    assert float(values["bisection_step_ps"]) == pytest.approx(STEP / PS, rel=1e-3)
    assert [float(values[f"{name}_ps"]) for name in timing.ORDER] == [100, 101, 102, 103, 104, 105]


class FakeSession:
    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass


@pytest.mark.parametrize("limit, message", [(2e-9, "long end"), (-2e-9, "short end")])
def test_bracket_error_exits_non_zero(tmp_path, monkeypatch, capsys, limit, message):
    def fake_reference(session, copies, offsets, bench):
        failing = [name for name, offset in offsets.items() if offset < limit]
        if failing:
            raise timing.TimingError(f"the long end of the bracket fails: {', '.join(failing)}")
        return {name: 1.0 for name in offsets}

    monkeypatch.setattr(timing, "start", lambda *arguments: FakeSession())
    monkeypatch.setattr(timing, "reference", fake_reference)
    monkeypatch.setattr(timing, "evaluate", lambda session, copies, offsets, bench, limits=None:
                        {name: offset >= limit for name, offset in offsets.items()})
    with pytest.raises(SystemExit) as stop:
        timing.main(["flop.spice", "flop", "--out", str(tmp_path), "--measure", "setup"])
    assert stop.value.code != 0 and message in str(stop.value.code)
    assert "setup_rise_ps" not in capsys.readouterr().out


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install_fake_ngspice(tmp_path, monkeypatch)
    return netlist(tmp_path, OUR_ORDER)


@pytest.mark.parametrize("mode, message", [
    ("exit", "stopped before"),
    ("nowave", "wrote no"),
    ("garbled", "not a number"),
    ("error", "ngspice reported"),
])
def test_broken_ngspice_fails_a_step(fake_ngspice, tmp_path, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    copies = setup_copies()
    offsets = {copy.name: 0.0 for copy in copies}
    with pytest.raises(timing.TimingError, match=message):
        with timing.start(fake_ngspice, "flop", "tt_025C_1v80", tmp_path / "run", copies, offsets, BENCH) as session:
            timing.evaluate(session, copies, offsets, BENCH)


def test_silent_ngspice_times_out(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "silent")
    monkeypatch.setattr(timing, "TIMEOUT", 1)
    with pytest.raises(timing.TimingError, match="no answer in 1 s"):
        timing.start(fake_ngspice, "flop", "tt_025C_1v80", tmp_path / "run", [], {}, BENCH)


@pytest.mark.parametrize("mode, measurement, message", [
    ("nomeas", "clk_to_q", "missing measurements cq_rise, cq_fall"),
    ("garbled", "setup", "not a number"),
])
def test_command_exits_non_zero_on_broken_output(fake_ngspice, tmp_path, monkeypatch, capsys, mode, measurement,
                                                 message):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    with pytest.raises(SystemExit) as stop:
        timing.main([str(fake_ngspice), "flop", "--out", str(tmp_path / "run"), "--measure", measurement])
    assert stop.value.code != 0 and message in stop.value.code
    assert "_ps" not in capsys.readouterr().out


def test_command_without_ngspice_exits_non_zero(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SystemExit, match="ngspice is not installed"):
        timing.main([str(fake_ngspice), "flop", "--out", str(tmp_path / "run"), "--measure", "hold"])


def test_command_without_kit_exits_non_zero(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="under PDK_ROOT"):
        timing.main([str(fake_ngspice), "flop", "--out", str(tmp_path / "run"), "--measure", "setup"])


# HAND CHECK
# The bisection's setup for D falling must land within one scan step of a 10 ps scan made
# in a separate transient, one cell copy for each offset. D falling needs about twice the
# setup of D rising on dfxtp_1, so swapped data values fail the order check.

KIT_NETLIST = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
SCAN = [offset * PS for offset in range(40, 150, 10)]
SCAN_STEP = 10 * PS
SETUP_GAP = 20 * PS


HOLD_SCAN = [offset * PS for offset in range(-160, 50, 10)]


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    """Bisections and scans of dfxtp_1 at tt, all started together to save wall time."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    kit = Path(pdk_root, KIT_NETLIST)
    folder = tmp_path_factory.mktemp("kit")
    with ThreadPoolExecutor(max_workers=3) as pool:
        bisection = pool.submit(timing.measure, kit, KIT_FLOP, "tt_025C_1v80", folder / "bisect",
                                ("clk_to_q", "setup", "hold"))
        setup = pool.submit(timing.scan, kit, KIT_FLOP, "tt_025C_1v80", "setup", 0, SCAN, folder / "setup", BENCH)
        hold = pool.submit(timing.scan, kit, KIT_FLOP, "tt_025C_1v80", "hold", 0, HOLD_SCAN, folder / "hold", BENCH)
    return folder, bisection.result(), setup.result(), hold.result()


def test_setup_bisection_against_a_scan(kit_runs):
    folder, figures, setup, _ = kit_runs
    boundary = timing.scan_boundary(setup)

    assert boundary - SCAN_STEP < figures["setup_fall"] <= boundary + STEP
    assert figures["setup_fall"] - figures["setup_rise"] > SETUP_GAP
    assert 100 * PS < figures["clk_to_q_rise"] < 600 * PS and 100 * PS < figures["clk_to_q_fall"] < 600 * PS
    steps = (folder / "bisect" / "setup" / "steps.txt").read_text().splitlines()
    assert len(steps) == timing.STEPS + 2


def test_hold_bisection_against_a_scan(kit_runs):
    _, figures, _, hold = kit_runs
    boundary = timing.scan_boundary(hold)

    assert boundary - SCAN_STEP < figures["hold_fall"] <= boundary + STEP
