import os
import pickle
from pathlib import Path

import pytest

from hewfet import flop_tables as tables
from hewfet import flop_timing as timing
from tests.waves import install_fake_ngspice, interpolate

PS, FF = 1e-12, 1e-15
SUPPLY = 1.8
MARGIN = timing.RAIL_MARGIN * SUPPLY
ARRIVAL = 300 * PS
NETLIST = Path("build", "extracted", "hewfet_tspc_dff_1.spice")
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "hewfet_tspc_dff_1.cdl"
CELL = "hewfet_tspc_dff_1"
OUR_ORDER = "CLK D Q VGND VNB VPB VPWR"


# WAVEFORM TEXT

def wave_text(signals, end, grid=20 * PS):
    """A waveform file as wrdata writes it, from (time, value) points of each vector."""
    corners = {moment for points in signals.values() for moment, _ in points if 0 <= moment <= end}
    times = sorted(corners | {index * grid for index in range(int(end / grid) + 1)} | {end})
    lines = ["time " + " ".join(signals)]
    lines += [f"{moment:.15e} " + " ".join(f"{interpolate(points, moment):.12e}" for points in signals.values())
              for moment in times]
    return "\n".join(lines) + "\n"


def volts(points):
    return [(moment, level * SUPPLY) for moment, level in points]


def q_shape(value, arrival=None, loss=None, dip=None):
    """Q at the old value, reaching the new one at arrival, back at loss, or dipping at dip."""
    old, new = (1 - value) * SUPPLY, value * SUPPLY
    points = [(0.0, old)]
    if arrival is not None:
        points += [(arrival - 20 * PS, old), (arrival, new)]
        if dip:
            moment, depth = dip
            points += [(moment - 10 * PS, new), (moment, new - depth if value else new + depth), (moment + 10 * PS, new)]
        if loss:
            points += [(loss - 20 * PS, new), (loss, old)]
    return points


# AXES

def test_axes():
    assert tables.CLOCK_SLEWS == tables.SLEWS[:5] and tables.CLOCK_SLEWS[-1] == tables.MAX_CLOCK_SLEW
    assert tables.CONSTRAINT_CLOCK_SLEWS == (0.01, 0.0531329, 0.282311)
    assert tables.CONSTRAINT_DATA_SLEWS == (0.01, 0.5, 1.5) and tables.DATA_SLEWS == tables.SLEWS
    assert len(tables.LOADS) == 7 and tables.LOADS[-1] == 0.162058
    assert tables.CAPACITANCE_SLEW in tables.CLOCK_SLEWS and tables.CAPACITANCE_SLEW in tables.DATA_SLEWS


def test_ramp_is_the_slew_over_0_6():
    assert tables.ramp(0.0531329) == pytest.approx(0.0531329e-9 / 0.6)


@pytest.mark.parametrize("state, text", [((0, 0, 0), "!CLK&!D&!Q"), ((1, 0, 1), "CLK&!D&Q")])
def test_when(state, text):
    assert tables.when(*state) == text


# WAVEFORMS

def crossings(points, level):
    found = []
    for (left, low), (right, high) in zip(points, points[1:]):
        if (low - level) * (high - level) < 0:
            found.append(left + (level - low) * (right - left) / (high - low))
    return found


def test_edges_keep_their_50_percent_points_and_ramps():
    points = tables.wave(0, [(1e-9, 1, 100 * PS), (3e-9, 0, 100 * PS)])
    expected = ((0, 0), (0.95e-9, 0), (1.05e-9, 1), (2.95e-9, 1), (3.05e-9, 0))
    assert [moment for moment, _ in points] == pytest.approx([moment for moment, _ in expected], abs=1e-18)
    assert [level for _, level in points] == [level for _, level in expected]


@pytest.mark.parametrize("width", [20 * PS, 60 * PS, 99 * PS])
def test_pulse_narrower_than_its_ramp_keeps_its_width(width):
    points = tables.wave(0, [(1e-9, 1, 100 * PS), (1e-9 + width, 0, 100 * PS)])
    rise, fall = crossings(points, 0.5)
    assert fall - rise == pytest.approx(width, abs=1e-18)
    assert max(level for _, level in points) == pytest.approx(0.5 + width / 200 / PS)
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))


@pytest.mark.parametrize("edges, message", [
    ([(40 * PS, 1, 100 * PS)], "before time zero"),
    ([(1e-9, 1, 100 * PS), (1.01e-9, 0, 100 * PS), (1.02e-9, 1, 100 * PS)], "more than one edge"),
])
def test_impossible_waves_fail(edges, message):
    with pytest.raises(timing.TimingError, match=message):
        tables.wave(0, edges)


def test_alter_gives_seconds_and_volts():
    command = tables.alter("vd_c0", ((0.0, 0.0), (1e-9, 1.0)), 1.6)
    assert command == "alter @vd_c0[pwl] = [ 0 0 1e-09 1.6 ]"


def netlist(tmp_path, cell="flop"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f".subckt {cell} {OUR_ORDER}\nR1 Q VGND 1k\n.ends\n")
    return path


def test_deck_gives_every_copy_its_own_sources_and_starting_q(tmp_path):
    copy = tables.Copy("s1_3", tables.wave(0, [(1e-9, 1, 50 * PS)]), tables.wave(1, []), 9 * FF)
    text = tables.deck(netlist(tmp_path), "flop", OUR_ORDER.split(), "ss_100C_1v60", [copy], "pdk", "a title")
    assert text.startswith("* a title\n")
    assert "Xs1_3 clk_s1_3 d_s1_3 q_s1_3 vgnd vgnd vpwr_s1_3 vpwr_s1_3 flop" in text
    assert "VPWR_s1_3 vpwr_s1_3 0 1.6" in text and "CLOAD_s1_3 q_s1_3 0 9f" in text
    assert ".ic v(q_s1_3)=1.6" in text


# INTEGRALS AND LEVELS

def test_integral_of_a_ramp_between_samples():
    times, values = [0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 2.0, 4.0]
    assert tables.integral(times, values, 0.5, 3.0) == pytest.approx((9 - 0.25) / 2)


@pytest.mark.parametrize("start, end", [(-0.1, 1.0), (1.0, 4.1), (2.0, 2.0)])
def test_integral_outside_the_samples_fails(start, end):
    with pytest.raises(timing.TimingError, match="no samples"):
        tables.integral([0.0, 4.0], [1.0, 1.0], start, end)


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("depth, held", [(MARGIN, True), (MARGIN + 0.01, False)])
def test_steady_at_and_just_past_the_rail_margin(value, depth, held):
    level = value * SUPPLY + (-depth if value else depth)
    times, levels = [0.0, 1e-9, 2e-9], [value * SUPPLY, level, value * SUPPLY]
    assert tables.steady(times, levels, value, SUPPLY, 0.0, 2e-9) == held


# SEARCH BENCH
# A fake ngspice process rebuilds each copy's CLK and D from the alter commands and gives
# its Q a capture at the measured edge plus ARRIVAL when the offset or width seen on the
# waveform reaches the track's threshold.

class FakeRun:
    def __init__(self, tracks, thresholds, arrivals=None):
        self.tracks, self.thresholds, self.arrivals = tracks, thresholds, arrivals or {}
        self.transients = 0

    def run(self, commands, names, stop, max_step, measures=()):
        self.transients += 1
        sources = {}
        for command in commands:
            if command.startswith("alter @"):
                name = command.split("@")[1].split("[")[0]
                numbers = [float(word) for word in command.split("= [")[1].strip(" ]").split()]
                sources[name] = list(zip(numbers[0::2], numbers[1::2]))
        line = tables.search_line(self.tracks)
        signals = {}
        for index, track in enumerate(self.tracks):
            copy = f"c{index}"
            signals[f"v(clk_{copy})"], signals[f"v(d_{copy})"] = sources[f"vclk_{copy}"], sources[f"vd_{copy}"]
        inputs = timing.parse_waves(wave_text(signals, stop), list(signals), stop)
        for index, track in enumerate(self.tracks):
            seen = tables.offset_on_wave(*inputs, track, f"c{index}", line, SUPPLY)
            captured = seen >= self.thresholds[track.name]
            arrival = line.measured + self.arrivals.get(track.name, ARRIVAL)
            signals[f"v(q_c{index})"] = q_shape(track.value, arrival if captured else None)
        return "", wave_text(signals, stop)


def bisection_step(track, steps):
    low, high = track.bracket
    return (high - low) / 2 ** steps


@pytest.mark.parametrize("setup_rise, setup_fall", [(101.3 * PS, 207.9 * PS), (207.9 * PS, 101.3 * PS)])
def test_search_finds_each_boundary(setup_rise, setup_fall):
    tracks = [tables.Track("setup_1_0", "setup", 1, 0.01, 0.5), tables.Track("setup_0_0", "setup", 0, 0.01, 0.5),
              tables.Track("hold_1_0", "hold", 1, 0.282311, 1.5), tables.Track("hold_0_0", "hold", 0, 0.0531329, 0.01)]
    thresholds = {"setup_1_0": setup_rise, "setup_0_0": setup_fall, "hold_1_0": -212.4 * PS, "hold_0_0": 96.1 * PS}
    run, trace = FakeRun(tracks, thresholds), []
    least = tables.search_set(run, tracks, SUPPLY, tables.STEPS, trace)
    for track in tracks:
        limit = thresholds[track.name]
        assert limit <= least[track.name] <= limit + bisection_step(track, tables.STEPS) + 0.02 * PS
    # the reference run is the long end, then the short end and the steps
    assert run.transients == len(trace) == tables.STEPS + 2


def pulse_run(thresholds):
    tracks = [track for track in tables.pulse_tracks() if track.name in thresholds]
    return tracks, FakeRun(tracks, thresholds)


def test_pulse_search_finds_the_least_widths():
    thresholds = {"high_1_0": 153.7 * PS, "low_0_2": 593.9 * PS}
    tracks, run = pulse_run(thresholds)
    least = tables.search_set(run, tracks, SUPPLY, tables.PULSE_STEPS, [])
    for track in tracks:
        step = bisection_step(track, tables.PULSE_STEPS)
        assert thresholds[track.name] <= least[track.name] <= thresholds[track.name] + step


def test_pulse_search_whose_short_end_passes_stops():
    tracks, run = pulse_run({"high_1_0": 150 * PS, "low_1_1": 0.0})
    with pytest.raises(timing.TimingError, match="short end of the bracket passes: low_1_1 at 20 ps"):
        tables.search_set(run, tracks, SUPPLY, tables.PULSE_STEPS, [])
    assert run.transients == 2


def test_pulse_search_whose_long_end_fails_stops():
    tracks, run = pulse_run({"high_0_2": tables.PULSE_BRACKET[1] + 1 * PS})
    with pytest.raises(timing.TimingError, match="long end of the bracket fails: high_0_2"):
        tables.search_set(run, tracks, SUPPLY, tables.PULSE_STEPS, [])


# PASS RULE

def judged(track, offset, arrival, limit=None, shift=0.0):
    """judge on one copy whose Q arrives at arrival after the edge; shift moves D off its offset."""
    line = tables.search_line([track])
    clock, data = tables.track_waves(track, line, offset + shift)
    end = line.next
    signals = {"v(clk_c0)": volts(clock), "v(d_c0)": volts(data),
               "v(q_c0)": q_shape(track.value, line.measured + arrival)}
    limits = None if limit is None else {track.name: limit}
    return tables.judge(wave_text(signals, end), [track], ["c0"], {track.name: offset}, line, SUPPLY, limits)


@pytest.mark.parametrize("late, passes", [(-1 * PS, True), (1 * PS, False)])
def test_arrival_at_and_1_ps_past_its_limit(late, passes):
    track = tables.Track("setup_1_0", "setup", 1, 0.01, 0.01)
    limit = ARRIVAL - 10 * PS - late        # q_shape is half way 10 ps before its arrival
    assert judged(track, 200 * PS, ARRIVAL, limit) == {"setup_1_0": passes}


@pytest.mark.parametrize("shift, agrees", [(0.99 * PS, True), (1.01 * PS, False)])
def test_offset_on_the_wave_must_agree(shift, agrees):
    track = tables.Track("hold_0_1", "hold", 0, 0.0531329, 0.5)
    if agrees:
        assert judged(track, -50 * PS, ARRIVAL, shift=shift) == {"hold_0_1": True}
    else:
        with pytest.raises(timing.TimingError, match="hold_0_1: the waveform shows"):
            judged(track, -50 * PS, ARRIVAL, shift=shift)


@pytest.mark.parametrize("kind, offset", [("setup", -120 * PS), ("hold", 80 * PS), ("high", 180 * PS),
                                          ("low", 40 * PS)])
@pytest.mark.parametrize("value", [1, 0])
def test_offset_is_read_back_from_the_wave(kind, offset, value):
    track = tables.Track(f"{kind}_{value}_0", kind, value, 0.122474, 0.5)
    line = tables.search_line([track])
    clock, data = tables.track_waves(track, line, offset)
    times, waves = timing.parse_waves(wave_text({"v(clk_c0)": volts(clock), "v(d_c0)": volts(data)}, line.next),
                                      ["v(clk_c0)", "v(d_c0)"], line.next)
    assert tables.offset_on_wave(times, waves, track, "c0", line, SUPPLY) == pytest.approx(offset, abs=0.01 * PS)


def test_hold_run_brings_d_back_to_the_old_value():
    track = tables.Track("hold_1_0", "hold", 1, 0.01, 1.5)
    line = tables.search_line([track])
    short, long = track.bracket
    whole = [level for _, level in tables.track_waves(track, line, long)[1]]
    narrow = [level for _, level in tables.track_waves(track, line, short)[1]]
    assert whole[0] == whole[-1] == narrow[0] == narrow[-1] == 0
    assert max(whole) == 1 and 0.5 < max(narrow) < 0.6
    assert line.measured + short + track.data_ramp / 2 < line.measured - track.clock_ramp / 2


# CLOCK-TO-Q FIGURES

def clock_to_q_case(delays, loads=(1 * FF, 100 * FF), slew=0.0531329, current=-20e-6, settle=2e-9):
    """Waveforms of switching and keeping copies; VPWR draws current for the settle time after the edge."""
    line = tables.clock_to_q_line(tables.ramp(slew))
    switching, keeping = tables.clock_to_q_copies(line, slew, [load / tables.PF for load in loads])
    signals = {}
    for copy in switching + keeping:
        value = tables.copy_value(copy)
        q = q_shape(value, line.measured + delays[value]) if copy.name.startswith("s") else \
            [(0.0, value * SUPPLY)]
        start = line.measured - tables.ramp(slew) / 2
        supply_current = [(0.0, 0.0), (start, 0.0), (start + 1 * PS, current), (start + settle, current),
                          (start + settle + 1 * PS, 0.0)]
        signals |= {f"v(clk_{copy.name})": volts(copy.clock), f"v(d_{copy.name})": volts(copy.data),
                    f"v(q_{copy.name})": q, f"i(vpwr_{copy.name})": supply_current,
                    f"i(vclk_{copy.name})": [(0.0, 0.0)], f"i(vd_{copy.name})": [(0.0, 0.0)]}
    answer = "".join(f"cq_{copy.name} = {delays[tables.copy_value(copy)] - 10 * PS:.9e}\n" for copy in switching)
    return line, switching, keeping, answer, wave_text(signals, line.next)


@pytest.mark.parametrize("rise, fall", [(200 * PS, 320 * PS), (320 * PS, 200 * PS)])
def test_clock_to_q_keeps_each_edge_and_charges_the_load_only_where_q_rises(rise, fall):
    line, switching, keeping, answer, text = clock_to_q_case({1: rise, 0: fall})
    ramp = tables.ramp(0.0531329)
    figures = tables.clock_to_q_figures(text, answer, line, switching, keeping, SUPPLY, ramp)
    # q_shape reaches 50% 10 ps before its arrival and ramps over 20 ps
    assert figures["s1_1"]["delay"] == pytest.approx((rise - 10 * PS) / 1e-9, abs=1e-6)
    assert figures["s0_0"]["delay"] == pytest.approx((fall - 10 * PS) / 1e-9, abs=1e-6)
    assert figures["s1_0"]["transition"] == pytest.approx(0.012, abs=1e-6)
    energy = SUPPLY * 20e-6 * 2e-9 / tables.PJ
    for name, load in (("s1_0", 1 * FF), ("s1_1", 100 * FF)):
        event = figures[name]["event"]
        assert event["energy"] == pytest.approx(energy, rel=1e-6)
        assert event["load"] == pytest.approx(load * SUPPLY ** 2 / tables.PJ, rel=1e-6)
        assert (event["before"], event["after"]) == ("!CLK&D&!Q", "CLK&D&Q")
    assert figures["s0_1"]["event"]["load"] == 0.0
    assert figures["k1"]["rise"]["window"] == pytest.approx(tables.CLOCK_TO_Q_HIGH / 1e-9)


@pytest.mark.parametrize("difference, passes", [(0.99 * PS, True), (1.01 * PS, False)])
def test_clock_to_q_against_the_direct_measure(difference, passes):
    line, switching, keeping, answer, text = clock_to_q_case({1: 200 * PS, 0: 320 * PS})
    answer = answer.replace(f"cq_s1_1 = {190 * PS:.9e}", f"cq_s1_1 = {190 * PS + difference:.9e}")
    if passes:
        tables.clock_to_q_figures(text, answer, line, switching, keeping, SUPPLY, tables.ramp(0.0531329))
    else:
        with pytest.raises(timing.TimingError, match="s1_1: clock-to-Q"):
            tables.clock_to_q_figures(text, answer, line, switching, keeping, SUPPLY, tables.ramp(0.0531329))


@pytest.mark.parametrize("broken, message", [
    (lambda answer, text: ("\n".join(answer.splitlines()[1:]), text), "missing measurements cq_s1_0"),
    (lambda answer, text: (answer.replace("cq_s0_1 = ", "cq_s0_1 = x"), text), "not a number"),
    (lambda answer, text: ("Error: measure cq_s1_0 failed!\n" + answer, text), "ngspice reported"),
    (lambda answer, text: (answer, text.replace("i(vpwr_k0)", "i(vpwr_kx)")), "has no i\\(vpwr_k0\\)"),
    (lambda answer, text: (answer, text[:len(text) // 2]), "stops before|fields"),
    (lambda answer, text: (answer, ""), "empty"),
])
def test_missing_or_garbled_clock_to_q_output_fails(broken, message):
    line, switching, keeping, answer, text = clock_to_q_case({1: 200 * PS, 0: 320 * PS})
    answer, text = broken(answer, text)
    with pytest.raises(timing.TimingError, match=message):
        tables.clock_to_q_figures(text, answer, line, switching, keeping, SUPPLY, tables.ramp(0.0531329))


def test_q_that_does_not_capture_fails():
    line, switching, keeping, answer, text = clock_to_q_case({1: 200 * PS, 0: 320 * PS})
    lost = text.splitlines()
    column = lost[0].split().index("v(q_s0_1)")
    lost = [lost[0]] + [" ".join(word if index != column else f"{SUPPLY:.12e}" for index, word in enumerate(row.split()))
                        for row in lost[1:]]
    with pytest.raises(timing.TimingError, match="s0_1: Q does not capture 0"):
        tables.clock_to_q_figures("\n".join(lost) + "\n", answer, line, switching, keeping, SUPPLY,
                                  tables.ramp(0.0531329))


# LEAKAGE

def leakage_text(power=None, stored=None):
    """Static copies drawing power (W) from VPWR, with Q at the stored value unless stored overrides it."""
    copies = tables.leakage_copies()
    signals = {}
    for copy, (clock, data, value) in zip(copies, tables.STATES):
        draw = (power or {}).get(copy.name, 1e-9)
        level = (stored or {}).get(copy.name, value) * SUPPLY
        signals |= {f"v(clk_{copy.name})": [(0.0, clock * SUPPLY)], f"v(d_{copy.name})": [(0.0, data * SUPPLY)],
                    f"v(q_{copy.name})": [(0.0, level)], f"i(vpwr_{copy.name})": [(0.0, -draw / SUPPLY)],
                    f"i(vclk_{copy.name})": [(0.0, 0.0)], f"i(vd_{copy.name})": [(0.0, 0.0)]}
    return copies, wave_text(signals, tables.LEAKAGE_STOP, grid=1e-6)


def test_leakage_is_the_mean_static_power():
    copies, text = leakage_text({"z101": 4.25e-9})
    figures = tables.leakage_figures(text, copies, SUPPLY)
    assert figures["CLK&!D&Q"] == pytest.approx(4.25) and figures["!CLK&!D&!Q"] == pytest.approx(1.0)


@pytest.mark.parametrize("power, passes", [(1e-15, True), (0.0, False), (-1e-10, False)])
def test_leakage_must_be_positive(power, passes):
    copies, text = leakage_text({"z111": power})
    if passes:
        tables.leakage_figures(text, copies, SUPPLY)
    else:
        with pytest.raises(timing.TimingError, match="CLK&D&Q is not positive"):
            tables.leakage_figures(text, copies, SUPPLY)


def test_leakage_of_a_lost_state_fails():
    copies, text = leakage_text(stored={"z011": 0})
    with pytest.raises(timing.TimingError, match="z011: Q is not at 1"):
        tables.leakage_figures(text, copies, SUPPLY)


def test_leakage_wave_that_stops_early_fails():
    copies, text = leakage_text()
    with pytest.raises(timing.TimingError, match="stops before"):
        tables.leakage_figures(text.rsplit("\n", 3)[0] + "\n", copies, SUPPLY)


# MERGE

def item(energy, before="!CLK&!D&!Q", after="!CLK&!D&!Q", window=1.0, load=0.0):
    return {"energy": energy, "window": window, "before": before, "after": after, "load": load}


def parts(clock_capacitance=(0.006, 0.005), data_capacitance=(0.002, 0.0021), pulse=None, leak=1000.0):
    """Job results of made-up figures, each value telling where it came from."""
    rows, loads = len(tables.CLOCK_SLEWS), len(tables.LOADS)
    clock = {
        "job": "clk_to_q",
        **{name: [[base + row + column / 100 for column in range(loads)] for row in range(rows)]
           for name, base in (("cell_rise", 10), ("cell_fall", 20), ("rise_transition", 30), ("fall_transition", 40))},
        "rise_events": [[item(0.5, load=0.2) for _ in range(loads)] for _ in range(rows)],
        "fall_events": [[item(0.3) for _ in range(loads)] for _ in range(rows)],
        "clock_rise_events": {"0": [item(0.1)] * rows, "1": [item(0.2)] * rows},
        "clock_fall_events": {"0": [item(0.05)] * rows, "1": [item(0.07)] * rows},
        "clock_capacitance": {"rise": {"D=0": clock_capacitance[0], "D=1": clock_capacitance[1]},
                              "fall": {"D=0": clock_capacitance[1], "D=1": clock_capacitance[0]}},
    }
    data = {
        "job": "data_power",
        "rise_events": {"0": [item(0.01)] * 7, "1": [item(0.03)] * 7},
        "fall_events": {"0": [item(0.02)] * 7, "1": [item(0.04)] * 7},
        "capacitance": {"rise": {"!CLK&!Q": data_capacitance[0], "CLK&Q": data_capacitance[1]},
                        "fall": {"!CLK&!Q": data_capacitance[1], "CLK&Q": data_capacitance[0]}},
    }

    def constraint(slew):
        return {name: [base + row + slew for row in range(3)]
                for name, base in (("setup_rise", 100), ("setup_fall", 200), ("hold_rise", 300), ("hold_fall", 400))}

    pulse = pulse or {"high_rise": [1, 2, 3], "high_fall": [4, 1, 2], "low_rise": [5, 6, 7], "low_fall": [8, 5, 9]}
    return [
        {"job": "search_0", "constraints_2": constraint(0.3), "pulse_width": pulse},
        {"job": "search_1", "constraints_0": constraint(0.1), "constraints_1": constraint(0.2)},
        clock, data,
        {"job": "leakage", "leakage": {tables.when(*state): leak + index for index, state in enumerate(tables.STATES)}},
    ]


def constraint_of(record, kind):
    return next(item for item in record["constraints"] if item["timing_type"] == kind)


def test_liberty_rise_constraint_is_that_of_a_rising_d():
    setup, hold = tables.liberty_constraints({"setup_rise": "a", "setup_fall": "b"},
                                             {"hold_rise": "c", "hold_fall": "d"})
    assert setup == {"rise_constraint": "a", "fall_constraint": "b"}
    assert hold == {"rise_constraint": "d", "fall_constraint": "c"}


def test_merged_constraints_are_rows_by_clk_slew_and_columns_by_d_slew():
    record = tables.merge(parts())
    setup, hold = constraint_of(record, "setup_rising"), constraint_of(record, "hold_rising")
    assert setup["rise_constraint"] == [[100.1, 100.2, 100.3], [101.1, 101.2, 101.3], [102.1, 102.2, 102.3]]
    assert setup["fall_constraint"][2] == [202.1, 202.2, 202.3]
    # a rising D in a hold run is the run that carries 0 into the edge
    assert hold["rise_constraint"][0] == [400.1, 400.2, 400.3]
    assert hold["fall_constraint"][1] == [301.1, 301.2, 301.3]
    assert setup["pin"] == hold["pin"] == "D" and setup["related_pin"] == "CLK"
    assert setup["index_1"] == list(tables.CONSTRAINT_CLOCK_SLEWS)
    assert setup["index_2"] == list(tables.CONSTRAINT_DATA_SLEWS)


@pytest.mark.parametrize("pulse, high, low", [
    ({"high_rise": [1, 2, 3], "high_fall": [4, 1, 2], "low_rise": [5, 6, 7], "low_fall": [8, 5, 9]},
     [4, 2, 3], [8, 6, 9]),
    ({"high_rise": [4, 1, 2], "high_fall": [1, 2, 3], "low_rise": [8, 5, 9], "low_fall": [5, 6, 7]},
     [4, 2, 3], [8, 6, 9]),
])
def test_min_pulse_width_is_the_greater_of_both_values(pulse, high, low):
    width = constraint_of(tables.merge(parts(pulse=pulse)), "min_pulse_width")
    assert width["rise_constraint"] == high and width["fall_constraint"] == low
    assert width["pin"] == width["related_pin"] == "CLK"


@pytest.mark.parametrize("capacitances", [(0.006, 0.005), (0.005, 0.006)])
def test_pin_capacitance_is_the_greater_state(capacitances):
    pins = {pin["name"]: pin for pin in tables.merge(parts(clock_capacitance=capacitances,
                                                           data_capacitance=capacitances[::-1]))["pins"]}
    for name in ("CLK", "D"):
        assert pins[name]["rise_capacitance"] == pins[name]["fall_capacitance"] == 0.006


def test_merged_pins_ff_leakage_and_arc():
    record = tables.merge(parts())
    assert [pin["name"] for pin in record["pins"]] == ["CLK", "D", "Q"]
    clock, data, q = record["pins"]
    assert clock["clock"] is True and clock["max_transition"] == tables.MAX_CLOCK_SLEW
    assert data["clock"] is False and clock["direction"] == data["direction"] == "input"
    assert q == {"name": "Q", "direction": "output", "function": "IQ", "max_capacitance": 0.162058}
    assert record["ff"] == {"clocked_on": "CLK", "next_state": "D"}
    assert [state["when"] for state in record["leakage"]][:2] == ["!CLK&!D&!Q", "!CLK&!D&Q"]
    assert len(record["leakage"]) == 8 and record["leakage"][7]["value"] == 1007
    arc, = record["arcs"]
    assert (arc["pin"], arc["related_pin"], arc["when"]) == ("Q", "CLK", None)
    assert (arc["timing_type"], arc["timing_sense"]) == ("rising_edge", "non_unate")
    assert arc["index_1"] == list(tables.CLOCK_SLEWS) and arc["index_2"] == list(tables.LOADS)
    assert arc["cell_rise"][4][6] == 14.06 and arc["fall_transition"][0][1] == 40.01


def test_internal_energy_less_leakage_load_and_clock_at_the_same_d():
    record = tables.merge(parts(leak=1000.0))
    leak = (1000.0 + 1000.0) / 2 * 1.0 * 1e-6         # !CLK&!D&!Q at 1000 nW over 1 ns, in pJ
    arc = record["arcs"][0]
    # Q rises with D high and falls with D low: each takes off CLK's rise energy at that D
    assert arc["rise_power"][0][0] == pytest.approx((0.5 - leak - 0.2) - (0.2 - leak))
    assert arc["fall_power"][0][0] == pytest.approx((0.3 - leak) - (0.1 - leak))
    low, high, data = record["input_power"]
    assert (low["pin"], low["when"], high["pin"], high["when"]) == ("CLK", "!D", "CLK", "D")
    assert low["index_1"] == high["index_1"] == list(tables.CLOCK_SLEWS)
    assert low["rise_power"][0] == pytest.approx(0.1 - leak) and high["rise_power"][0] == pytest.approx(0.2 - leak)
    assert low["fall_power"][0] == pytest.approx(0.05 - leak) and high["fall_power"][0] == pytest.approx(0.07 - leak)
    assert (data["pin"], data["when"]) == ("D", None) and data["index_1"] == list(tables.DATA_SLEWS)
    assert data["rise_power"][0] == pytest.approx(0.02 - leak)
    assert data["fall_power"][0] == pytest.approx(0.03 - leak)


def test_internal_energy_takes_the_leakage_of_both_states():
    energy = tables.internal(item(0.1, before="CLK&D&Q", after="!CLK&D&Q", window=2.0, load=0.03),
                             {"CLK&D&Q": 10.0, "!CLK&D&Q": 30.0})
    assert energy == pytest.approx(0.1 - 20.0 * 2.0 * 1e-6 - 0.03)


def test_merge_takes_results_in_any_order_and_as_pairs():
    listing = parts()
    assert tables.merge(listing[::-1]) == tables.merge(listing)
    assert tables.merge([(part["job"], part) for part in listing]) == tables.merge(listing)


@pytest.mark.parametrize("change, message", [
    (lambda listing: listing[:-1], "no results from leakage"),
    (lambda listing: listing + [listing[0]], "two results of search_0"),
    (lambda listing: listing[:2] + [{"job": "nothing"}] + listing[2:], "names no job"),
    (lambda listing: [{key: value for key, value in part.items() if key != "constraints_1"} for part in listing],
     "the searches gave"),
])
def test_missing_or_extra_results_fail(change, message):
    with pytest.raises(timing.TimingError, match=message):
        tables.merge(change(parts()))


def test_missing_leakage_state_fails():
    listing = parts()
    del listing[-1]["leakage"]["CLK&D&Q"]
    with pytest.raises(timing.TimingError, match="not the eight"):
        tables.merge(listing)


# SLEW STUDY

SHARP, SLOW = 0.01, 0.282311


def study(sharp, slow):
    return {(slew, value, load): delay for (slew, value), delay in
            {(SHARP, 1): sharp[0], (SHARP, 0): sharp[1], (SLOW, 1): slow[0], (SLOW, 0): slow[1]}.items()
            for load in (0.0005, 0.162058)}


@pytest.mark.parametrize("slews", [(SHARP, SLOW), (SLOW, SHARP)])
@pytest.mark.parametrize("slow, works", [((0.6, 0.8), True), ((0.6, 0.8 + 1e-9), False), ((None, 0.5), False)])
def test_slew_works_within_twice_the_sharpest_clock_to_q(slews, slow, works):
    verdicts = tables.works(study((0.3, 0.4), slow), slews, (0.0005, 0.162058))
    assert verdicts == {SHARP: True, SLOW: works}


# JOBS

def test_jobs_are_named_and_picklable(tmp_path):
    listing = tables.jobs(NETLIST, CELL, "ss_100C_1v60", tmp_path)
    names = [name for name, _ in listing]
    assert names == [f"{CELL}/ss_100C_1v60/{job}" for job in tables.JOB_NAMES]
    folders = {call.args[2] for _, call in listing}
    assert len(folders) == len(listing) and all(folder.parent == tmp_path for folder in folders)
    pickle.dumps(listing)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="no corner"):
        tables.jobs(NETLIST, CELL, "nokit_025C_1v80", tmp_path)


def test_search_sets_fill_every_copy():
    assert {len(tracks()) for tracks, _, _ in tables.SETS.values()} == {12}
    assert sorted(name for names in tables.SEARCHES for name in names) == sorted(tables.SETS)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install_fake_ngspice(tmp_path, monkeypatch)
    return netlist(tmp_path)


@pytest.mark.parametrize("mode, message", [
    ("exit", "stopped before"),
    ("nowave", "wrote no"),
    ("garbled", "not a number"),
    ("error", "ngspice reported"),
])
@pytest.mark.parametrize("job", ["leakage", "data_power"])
def test_broken_ngspice_fails_the_job(fake_ngspice, tmp_path, monkeypatch, mode, message, job):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    call = dict((name.rsplit("/", 1)[1], call) for name, call in tables.jobs(fake_ngspice, "flop", "tt_025C_1v80",
                                                                              tmp_path / "char"))[job]
    with pytest.raises(timing.TimingError, match=message):
        call()


def test_job_without_the_kit_fails(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(timing.TimingError, match="under PDK_ROOT"):
        tables.jobs(fake_ngspice, "flop", "tt_025C_1v80", tmp_path / "char")[0][1]()


def test_search_with_a_wave_that_stops_early_fails(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "zeros")
    with pytest.raises(timing.TimingError, match="stops before"):
        tables.search_tables(fake_ngspice, "flop", "tt_025C_1v80", tmp_path / "search", ("pulse_width",))
    assert (tmp_path / "search" / "steps.txt").read_text().startswith("# hewfet.flop_tables search of pulse_width")


# HAND CHECK
# At 162 fF on Q the supply's share of a rising Q is C V^2, 0.52 pJ at tt, far above the
# flip-flop's own energy. The raw energy of the rising CLK edge that raises Q must grow by
# that much from 0.5 fF to 162 fF, and the edge that lowers Q must not. After the load is
# taken off, Q's rise energy at 162 fF is within a few tens of fJ of that at 0.5 fF. The
# check runs the schematic, because the unit tests come before the extraction in CI.

@pytest.fixture(scope="module")
def hand_check(tmp_path_factory):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("hand_check")
    schematic = folder / "schematic.spice"
    schematic.write_text("".join(("X" + line if line.startswith("M") else line) + "\n"
                                 for line in SCHEMATIC.read_text().splitlines()))
    slew = 0.0531329
    loads = (tables.LOADS[0], tables.LOADS[-1])
    line = tables.clock_to_q_line(tables.ramp(slew))
    switching, keeping = tables.clock_to_q_copies(line, slew, loads)
    names = [copy.name for copy in switching + keeping]
    with tables.session(schematic, CELL, "tt_025C_1v80", folder / "run", switching + keeping, "hand check") as run:
        answer, text = run.run([], tables.voltages(names) + tables.currents(names), line.next, tables.MAX_STEP,
                               tables.clock_to_q_measures(line, switching, SUPPLY, tables.ramp(slew)))
    return tables.clock_to_q_figures(text, answer, line, switching, keeping, SUPPLY, tables.ramp(slew)), run


def test_energy_of_a_large_load_is_its_c_v_squared(hand_check):
    figures, _ = hand_check
    c_v_squared = (tables.LOADS[-1] - tables.LOADS[0]) * tables.PF * SUPPLY ** 2 / tables.PJ
    rise = figures["s1_1"]["event"]["energy"] - figures["s1_0"]["event"]["energy"]
    fall = figures["s0_1"]["event"]["energy"] - figures["s0_0"]["event"]["energy"]
    assert 0.95 * c_v_squared < rise < 1.2 * c_v_squared
    assert abs(fall) < 0.1 * c_v_squared
    assert figures["s1_1"]["event"]["load"] == pytest.approx(tables.LOADS[-1] * tables.PF * SUPPLY ** 2 / tables.PJ,
                                                             rel=0.06)
    internal = [figures[name]["event"]["energy"] - figures[name]["event"]["load"] for name in ("s1_0", "s1_1")]
    assert 0 < internal[0] < internal[1] < internal[0] + 0.15 * c_v_squared


def test_a_job_is_timed_and_named(tmp_path):
    def figures(value):
        return {"value": value}

    result = tables.timed("clk_to_q", figures, tmp_path, 7)
    assert result["value"] == 7 and result["job"] == "clk_to_q" and result["seconds"]["wall"] >= 0
    lines = (tmp_path / "time.txt").read_text().splitlines()
    assert lines[0] == "# hewfet.flop_tables clk_to_q (figures), seconds" and lines[1].startswith("wall = ")
