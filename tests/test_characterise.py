import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from hewfet import cells, held_arcs
from hewfet import characterise as char
from hewfet.characterise import CharacteriseError, Copy, Event, Logic
from tests.waves import interpolate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.8
NANO = 1e-9
INVERTER = Logic({"Y": "!A"}, (0.001, 0.05))


# SYNTHETIC WAVEFORMS

def wave_text(columns, end, step=1e-12):
    """A wrdata file with one time column and the given piecewise-linear columns."""
    names = list(columns)
    lines = [" ".join(["time", *names])]
    count = int(round(end / step))
    for index in range(count + 1):
        moment = index * step
        lines.append(" ".join([f"{moment:.12e}", *(f"{interpolate(columns[name], moment):.9e}" for name in names)]))
    return "\n".join(lines) + "\n"


def inverter_waves(slew, group, copy, direction, out_at, out_span, pulses=(), start_off=0.0, end_off=0.0):
    """A moves once at EDGE, up for a rise and down for a fall, and Y moves the other way with
    its 50% point at out_at (ns). Y starts and ends the given shares of the supply inside its rails."""
    ramp = char.ramp(slew) * NANO
    edge = char.EDGE * NANO
    end = char.stop(slew, group) * NANO
    span = out_span * NANO
    rising = direction == "rise"
    before, after = (0.0, SUPPLY) if rising else (SUPPLY, 0.0)
    start = SUPPLY * (1 - start_off) if rising else SUPPLY * start_off
    finish = SUPPLY * end_off if rising else SUPPLY * (1 - end_off)
    out = [(0, start), (out_at * NANO - span / 2, start), (out_at * NANO + span / 2, finish), (end, finish)]
    current = [(0, 0.0)]
    for begin, length, amps in pulses:
        current += [(begin * NANO, 0.0), (begin * NANO + 1e-15, -amps), (begin * NANO + length * NANO, -amps),
                    (begin * NANO + length * NANO + 1e-15, 0.0)]
    current.append((end, 0.0))
    columns = {
        f"v(a_{copy.name})": [(0, before), (edge, before), (edge + ramp, after), (end, after)],
        f"v(y_{copy.name})": out,
        f"i(vpwr_{copy.name})": current,
        f"i(va_{copy.name})": [(0, 0.0), (end, 0.0)],
    }
    return wave_text(columns, end)


def measure_inverter(text, direction, slew=0.05, group=char.NEAR, copy=None, leakage=None):
    copy = copy or Copy("y0", group, (("Y", 0.001),))
    return char.measure(text, Event("A", ()), slew, group, direction, INVERTER, ["A"], [copy], SUPPLY,
                        leakage or {"!A": 0.0, "A": 0.0})


def plain_waves(direction, slew=0.05, **options):
    """Waves of copy y0 with Y moving 0.1 ns after EDGE in 50 ps."""
    copy = Copy("y0", char.NEAR, (("Y", 0.001),))
    return inverter_waves(slew, char.NEAR, copy, direction, char.EDGE + 0.1, 0.05, **options)


# EDGES AND ENERGY

def test_delay_and_transition_of_a_known_edge():
    slew = 0.05
    copy = Copy("y0", char.NEAR, (("Y", 0.001),))
    input_middle = char.EDGE + char.ramp(slew) / 2
    figures = {direction: measure_inverter(inverter_waves(slew, char.NEAR, copy, direction, input_middle + delay,
                                                          out_span=0.050), direction, slew, copy=copy)
               for direction, delay in (("rise", 0.040), ("fall", 0.060))}
    assert figures["rise"]["moved"] == {"Y": 0} and figures["fall"]["moved"] == {"Y": 1}
    assert figures["rise"]["delay"][("Y", 0.001)] == pytest.approx(40e-12, abs=0.01e-12)
    assert figures["fall"]["delay"][("Y", 0.001)] == pytest.approx(60e-12, abs=0.01e-12)
    # a straight edge spends 60% of its length between 20% and 80%
    assert figures["rise"]["transition"][("Y", 0.001)] == pytest.approx(30e-12, abs=0.01e-12)
    assert figures["fall"]["transition"][("Y", 0.001)] == pytest.approx(30e-12, abs=0.01e-12)


def test_energy_subtracts_the_load_only_where_the_output_rises():
    load = 0.001
    # 10 uA for 0.5 ns after the edge: 9 fJ from VPWR
    pulses = [(char.EDGE + 0.1, 0.5, 10e-6)]
    figures = {direction: measure_inverter(plain_waves(direction, pulses=pulses), direction)
               for direction in ("rise", "fall")}
    delivered = SUPPLY * 10e-6 * 0.5e-9
    assert figures["rise"]["energy"]["y0"] == pytest.approx(delivered, rel=1e-3)
    assert figures["fall"]["energy"]["y0"] == pytest.approx(delivered - load * 1e-12 * SUPPLY ** 2, rel=1e-3)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_energy_subtracts_leakage_over_the_window(direction):
    slew = 0.05
    leak = 1e-6
    figures = measure_inverter(plain_waves(direction, slew), direction, slew, leakage={"!A": leak, "A": 3 * leak})
    window = char.window(slew, char.NEAR) * NANO
    assert figures["energy"]["y0"] == pytest.approx(-2 * leak * window, rel=1e-3)


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("level, settles", [(0.019, True), (0.021, False)])
def test_an_output_just_past_the_settling_band_fails(direction, level, settles):
    text = plain_waves(direction, end_off=level)
    if settles:
        measure_inverter(text, direction)
    else:
        with pytest.raises(CharacteriseError, match="has not settled"):
            measure_inverter(text, direction)


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("level, on_rail", [(0.019, True), (0.021, False), (-0.019, True), (-0.021, False)])
def test_an_output_off_its_old_rail_when_the_edge_starts_fails(direction, level, on_rail):
    text = plain_waves(direction, start_off=level)
    if on_rail:
        measure_inverter(text, direction)
    else:
        with pytest.raises(CharacteriseError, match=f"Y of copy y0 is off its rail when A {direction}s"):
            measure_inverter(text, direction)


@pytest.mark.parametrize("wave, measured, missing", [("rise", "fall", "falling"), ("fall", "rise", "rising")])
def test_a_wave_measured_as_the_other_edge_fails(wave, measured, missing):
    with pytest.raises(CharacteriseError, match=f"no {missing} crossing"):
        measure_inverter(plain_waves(wave), measured)


@pytest.mark.parametrize("direction", ["up", "Rise", "", None])
def test_an_edge_that_is_neither_rise_nor_fall_fails(direction):
    with pytest.raises(CharacteriseError, match="neither rise nor fall"):
        measure_inverter(plain_waves("rise"), direction)


def test_a_missing_wave_column_fails():
    header, rest = plain_waves("rise").split("\n", 1)
    with pytest.raises(CharacteriseError, match="no i\\(vpwr_y0\\)"):
        measure_inverter(header.replace("i(vpwr_y0)", "i(vother)") + "\n" + rest, "rise")


def test_a_short_or_garbled_wave_file_fails():
    lines = plain_waves("rise").splitlines()
    with pytest.raises(CharacteriseError, match="stops before"):
        measure_inverter("\n".join(lines[:len(lines) // 2]) + "\n", "rise")
    lines[10] = lines[10].replace(lines[10].split()[2], "nan")
    with pytest.raises(CharacteriseError, match="not a number"):
        measure_inverter("\n".join(lines) + "\n", "rise")


# CHOICES

def test_slowest_takes_the_greater_delay_in_both_orders():
    quick, slow = {"delay": 1.0, "name": "quick"}, {"delay": 2.0, "name": "slow"}
    assert char.slowest([quick, slow])["name"] == "slow"
    assert char.slowest([slow, quick])["name"] == "slow"
    assert char.slowest([dict(quick, name="first"), dict(quick, name="second")])["name"] == "first"
    with pytest.raises(CharacteriseError):
        char.slowest([])


def synthetic_measured(logic, events, delays):
    """Figures for each (event, slew, group) with delay = delays[event](row, column), both edges."""
    measured = {}
    for event in events:
        for row, slew in enumerate(char.SLEWS):
            for group in ("near", "far"):
                figures = {}
                for direction, value in (("rise", 1), ("fall", 0)):
                    after = event.state(value)
                    before = event.state(1 - value)
                    moved = {output: char.evaluate(function, after) for output, function in logic.functions.items()
                             if char.evaluate(function, before) != char.evaluate(function, after)}
                    entry = {"delay": {}, "transition": {}, "energy": {}, "moved": moved, "charge": {}}
                    for column, load in enumerate(logic.loads):
                        if char.group_of(column) != group:
                            continue
                        for output in moved:
                            entry["delay"][(output, load)] = delays[event](row, column)
                            entry["transition"][(output, load)] = 2 * delays[event](row, column)
                            entry["energy"][f"{output.lower()}{column}"] = 3 * delays[event](row, column)
                    entry["energy"]["bare"] = 1.0
                    figures[direction] = entry
                measured[(event, slew, group)] = figures
    return measured


@pytest.mark.parametrize("order", [0, 1])
def test_default_arc_takes_the_slowest_side_state_at_each_point(order):
    logic = char.CELLS["hewfet_cgen_1"]
    first, second = Event("A", (("B", 0), ("C", 1))), Event("A", (("B", 1), ("C", 0)))
    # first is slower at row 0 and second everywhere else
    delays = {first: lambda row, column: 5.0 if row == 0 else 1.0,
              second: lambda row, column: 2.0}
    events = [first, second] if order == 0 else [second, first]
    measured = synthetic_measured(logic, events, delays)
    entries = [(event, direction) for event in events for direction in ("rise", "fall")]
    tables = char.arc_tables(logic, "X", measured, entries)
    assert tables["cell_rise"][0][0] == pytest.approx(5.0 * 1e9)
    assert tables["cell_rise"][1][0] == pytest.approx(2.0 * 1e9)
    assert tables["rise_transition"][0][3] == pytest.approx(10.0 * 1e9)
    assert tables["fall_power"][2][6] == pytest.approx(6.0 * 1e12)


def test_energy_of_two_moving_outputs_shares_the_bare_copy():
    logic = char.CELLS["hewfet_xor_xnor_1"]
    event = Event("A", (("B", 0),))
    measured = synthetic_measured(logic, [event], {event: lambda row, column: 1.0})
    share = char.energy_share(measured, event, char.SLEWS[0], "rise", "X", 0, list(logic.functions))
    assert share == pytest.approx(3.0 - 0.5)
    single = char.CELLS["hewfet_aoi21_1"]
    event = Event("B1", (("A1", 0), ("A2", 0)))
    measured = synthetic_measured(single, [event], {event: lambda row, column: 1.0})
    assert char.energy_share(measured, event, char.SLEWS[0], "rise", "Y", 0, ["Y"]) == pytest.approx(3.0)


def test_events_split_into_switching_and_quiet():
    logic = char.CELLS["hewfet_aoi21_1"]
    switching, quiet = char.events(logic, char.inputs_of(logic))
    assert len(switching) == 5 and len(quiet) == 7
    assert Event("A1", (("A2", 1), ("B1", 0))) in switching
    switching, quiet = char.events(char.CELLS["hewfet_xor_xnor_1"], ["A", "B"])
    assert len(switching) == 4 and quiet == []


def test_arcs_of_a_non_unate_pin_carry_a_when_for_each_side_state():
    logic = char.CELLS["hewfet_xor_xnor_1"]
    inputs = ["A", "B"]
    switching, _ = char.events(logic, inputs)
    measured = synthetic_measured(logic, switching, {event: (lambda row, column: 1.0) for event in switching})
    for event in switching:
        for (key_event, slew, group), figures in list(measured.items()):
            if key_event == event:
                for direction in figures:
                    figures[direction]["charge"] = {"x0": 1e-15}
    parts = [{"pins": [pin], "leakage": {"!A&!B": 1e-9, "!A&B": 1e-9, "A&!B": 1e-9, "A&B": 1e-9},
              "measured": {key: value for key, value in measured.items() if key[0].pin == pin}} for pin in inputs]
    record = char.assemble(logic, parts, SUPPLY)
    arcs = {(arc["pin"], arc["related_pin"], arc["when"]): arc["timing_sense"] for arc in record["arcs"]}
    assert arcs[("X", "A", "!B")] == "positive_unate" and arcs[("X", "A", "B")] == "negative_unate"
    assert arcs[("X", "A", None)] == "non_unate" and arcs[("XN", "B", "!A")] == "negative_unate"
    assert len(arcs) == 12


# COMPLEMENTARY INPUTS

MUX = char.CELLS["hewfet_mux2i_1"]
MUX_INPUTS = ["A0", "A1", "S", "S_N"]


def legal(state):
    return state["S_N"] == 1 - state["S"]


def test_mux_events_and_states_are_all_legal():
    assert char.inputs_of(MUX) == MUX_INPUTS
    switching, quiet = char.events(MUX, MUX_INPUTS)
    assert len(switching) == 6 and len(quiet) == 6
    for event in switching + quiet:
        assert event.pin != "S_N"
        assert legal(event.state(0)) and legal(event.state(1))
        assert event.followers() == (["S_N"] if event.pin == "S" else [])
    assert all(dict(event.side)["S"] == 0 for event in switching if event.pin == "A0")
    assert all(dict(event.side)["S"] == 1 for event in switching if event.pin == "A1")
    assert {char.when_of(dict(event.side)) for event in switching if event.pin == "S"} == {"!A0&A1", "A0&!A1"}
    states = char.states_of(MUX_INPUTS, MUX.complements)
    assert len(states) == 8 and all(legal(state) for state in states.values())
    assert states["state0"] == {"A0": 0, "A1": 0, "S": 0, "S_N": 1}


def test_the_s_event_carries_s_n_opposite_s():
    event = char.Event("S", (("A0", 0), ("A1", 1)), (("S_N", "S"),))
    assert event.state(1) == {"A0": 0, "A1": 1, "S": 1, "S_N": 0}
    assert event.state(0) == {"A0": 0, "A1": 1, "S": 0, "S_N": 1}
    held = char.Event("A0", (("A1", 1), ("S", 0)), (("S_N", "S"),))
    assert held.state(1)["S_N"] == 1 and held.followers() == []


@pytest.mark.parametrize("complements, message", [
    ({"S_N": "T"}, "complement 'S_N' of 'T': both must be inputs"),
    ({"S": "S"}, "S is named as its own complement"),
    ({"S_N": "S", "S": "S_N"}, "the partner no complement itself"),
])
def test_an_unknown_or_self_referencing_complement_fails(complements, message):
    logic = Logic(MUX.functions, INVERTER.loads, complements)
    with pytest.raises(CharacteriseError, match=message):
        char.events(logic, char.inputs_of(logic))


def test_a_pair_state_that_the_function_cannot_evaluate_fails():
    with pytest.raises(CharacteriseError, match=r"in the state !A0&!S&S_N: no value for A1"):
        char.events(MUX, ["A0", "S", "S_N"])
    with pytest.raises(CharacteriseError, match="complement 'S_N' of 'S': both must be inputs"):
        char.events(MUX, ["A0", "A1", "S"])


def test_a_complement_is_never_driven_alone(tmp_path):
    netlist = schematic(tmp_path, "hewfet_mux2i_1")
    with pytest.raises(CharacteriseError, match="S_N of hewfet_mux2i_1 only follows its partner"):
        char.cell_runs(netlist, "hewfet_mux2i_1", "tt_025C_1v80", tmp_path / "runs", ["S_N"])
    assert not (tmp_path / "runs").exists()


def pair_sum(select, complement):
    """S plus S_N at every corner of either."""
    return [interpolate(select, moment) + interpolate(complement, moment)
            for moment in sorted({time for time, _ in select + complement})]


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("group, slew", [(char.NEAR, 0.05), (char.QUIET, 1.5)])
def test_source_points_of_a_paired_ramp(group, slew, direction):
    event = char.Event("S", (("A0", 0), ("A1", 1)), (("S_N", "S"),))
    copy = Copy("quiet2", char.QUIET, (("Y", 0.0005),), char.SLEWS[2]) if group == char.QUIET \
        else Copy("y0", char.NEAR, (("Y", 0.0005),))
    select = char.source_points(copy, "S", event, slew, group, direction, SUPPLY)
    complement = char.source_points(copy, "S_N", event, slew, group, direction, SUPPLY)
    length = char.ramp(copy.slew or slew) * NANO
    edge = char.EDGE * NANO
    before, after = (0.0, SUPPLY) if direction == "rise" else (SUPPLY, 0.0)
    assert select == [(0.0, before), (edge, before), (edge + length, after)]
    assert complement == [(0.0, after), (edge, after), (edge + length, before)]
    assert pair_sum(select, complement) == pytest.approx([SUPPLY] * 3)
    assert char.source_points(copy, "A1", event, slew, group, direction, SUPPLY) == [(0.0, SUPPLY)]
    assert char.source_points(copy, "A0", event, slew, group, direction, SUPPLY) == [(0.0, 0.0)]


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_copies_outside_the_run_rest_in_a_legal_state(direction):
    event = char.Event("A1", (("A0", 1), ("S", 1)), (("S_N", "S"),))
    idle = Copy("y5", char.FAR, (("Y", 0.0332277),))
    rest = {pin: char.source_points(idle, pin, event, 0.05, char.NEAR, direction, SUPPLY) for pin in MUX_INPUTS}
    assert rest == {"A0": [(0.0, 0.0)], "A1": [(0.0, 0.0)], "S": [(0.0, 0.0)], "S_N": [(0.0, SUPPLY)]}
    assert pair_sum(rest["S"], rest["S_N"]) == [SUPPLY]
    running = Copy("y0", char.NEAR, ())
    held = {pin: char.source_points(running, pin, event, 0.05, char.NEAR, direction, SUPPLY) for pin in MUX_INPUTS}
    assert {pin: held[pin] for pin in ("A0", "S", "S_N")} == {"A0": [(0.0, SUPPLY)], "S": [(0.0, SUPPLY)],
                                                              "S_N": [(0.0, 0.0)]}
    assert pair_sum(held["S"], held["S_N"]) == [SUPPLY]
    assert [level for _, level in held["A1"]] == ([0.0, 0.0, SUPPLY] if direction == "rise" else [SUPPLY, SUPPLY, 0.0])


def test_energy_counts_the_complement_source():
    copy = Copy("y0", char.NEAR, (("Y", 0.001),))
    end = 1e-9
    columns = {"i(vpwr_y0)": [(0, -1e-6), (end, -1e-6)]}
    for pin, level, amps in (("a0", 0.0, 0.0), ("a1", SUPPLY, 0.0), ("s", SUPPLY, -2e-6), ("s_n", SUPPLY, -3e-6)):
        columns[f"v({pin}_y0)"] = [(0, level), (end, level)]
        columns[f"i(v{pin}_y0)"] = [(0, amps), (end, amps)]
    times, waves = char.parse_waves(wave_text(columns, end, step=1e-11), list(columns), end)
    energy = char.delivered(times, waves, copy, MUX_INPUTS, SUPPLY, 0.0, end)
    assert energy == pytest.approx(SUPPLY * (1e-6 + 2e-6 + 3e-6) * end, rel=1e-9)


def mux_measured(delays, charges):
    """Synthetic figures of the mux: delays[event](row, column), and the charges of S and S_N by side state."""
    switching, quiet = char.events(MUX, MUX_INPUTS)
    measured = synthetic_measured(MUX, switching, delays)
    for (event, slew, group), figures in measured.items():
        for direction, entry in figures.items():
            copies = [f"y{index}" for index, _ in enumerate(MUX.loads) if char.group_of(index) == group]
            own, paired = charges.get((event, direction), (1e-15, 1e-15))
            entry["charge"] = {name: own for name in copies}
            entry["paired"] = {pin: {name: paired for name in copies} for pin in event.followers()}
    for event in quiet:
        figures = {}
        for direction in ("rise", "fall"):
            own, paired = charges.get((event, direction), (1e-15, 1e-15))
            figures[direction] = {
                "moved": {}, "delay": {}, "transition": {},
                "energy": {f"quiet{index}": 1e-15 for index in range(len(char.SLEWS))},
                "charge": {f"quiet{index}": own for index in range(len(char.SLEWS))},
                "paired": {pin: {f"quiet{index}": paired for index in range(len(char.SLEWS))}
                           for pin in event.followers()}}
        measured[(event, None, "quiet")] = figures
    states = char.states_of(MUX_INPUTS, MUX.complements).values()
    leakage = {char.state_key(state, MUX_INPUTS): 1e-9 for state in states}
    return [{"pins": [pin], "leakage": leakage,
             "measured": {key: value for key, value in measured.items() if key[0].pin == pin}}
            for pin in ("A0", "A1", "S")]


@pytest.mark.parametrize("slower", ["!A0&A1", "A0&!A1"])
def test_mux_select_is_non_unate_with_a_group_for_each_side_state(slower):
    switching, _ = char.events(MUX, MUX_INPUTS)
    delays = {event: (lambda row, column: 1.0) for event in switching}
    for event in switching:
        if event.pin == "S":
            value = 3.0 if char.when_of(dict(event.side)) == slower else 2.0
            delays[event] = lambda row, column, value=value: value
    record = char.assemble(MUX, mux_measured(delays, {}), SUPPLY)
    arcs = {(arc["related_pin"], arc["when"]): arc for arc in record["arcs"]}
    assert sorted(arcs, key=str) == sorted([("A0", None), ("A1", None), ("S", None), ("S", "!A0&A1"),
                                            ("S", "A0&!A1"), ("S_N", None), ("S_N", "!A0&A1"),
                                            ("S_N", "A0&!A1")], key=str)
    assert arcs[("S", "!A0&A1")]["timing_sense"] == "negative_unate"
    assert arcs[("S", "A0&!A1")]["timing_sense"] == "positive_unate"
    assert arcs[("S", None)]["timing_sense"] == arcs[("S_N", None)]["timing_sense"] == "non_unate"
    assert arcs[("S_N", "!A0&A1")]["timing_sense"] == "positive_unate"
    assert arcs[("S_N", "A0&!A1")]["timing_sense"] == "negative_unate"
    assert arcs[("A0", None)]["timing_sense"] == arcs[("A1", None)]["timing_sense"] == "negative_unate"
    assert arcs[("S", slower)]["cell_rise"][0][0] == pytest.approx(3.0 * 1e9)
    assert arcs[("S", None)]["cell_rise"] == arcs[("S", slower)]["cell_rise"]
    assert arcs[("S", None)]["cell_fall"] == arcs[("S", slower)]["cell_fall"]
    # the complement sees the same edges, and the pair's energy stays on S alone
    for when in (None, "!A0&A1", "A0&!A1"):
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert arcs[("S_N", when)][key] == arcs[("S", when)][key]
        assert "rise_power" in arcs[("S", when)] and "rise_power" not in arcs[("S_N", when)]
    assert record["complements"] == {"S_N": "S"}


@pytest.mark.parametrize("order", [0, 1])
def test_complement_capacitance_is_its_own_charge_over_swing(order):
    switching, quiet = char.events(MUX, MUX_INPUTS)
    selects = [event for event in switching + quiet if event.pin == "S"]
    # the side state with the larger charges comes first, then second
    big, small = (selects[0], selects[1]) if order == 0 else (selects[1], selects[0])
    charges = {(big, "rise"): (5e-15, 4e-15), (big, "fall"): (6e-15, 7e-15),
               (small, "rise"): (2e-15, 1e-15), (small, "fall"): (3e-15, 2e-15)}
    delays = {event: (lambda row, column: 1.0) for event in switching}
    record = char.assemble(MUX, mux_measured(delays, charges), SUPPLY)
    pins = {pin["name"]: pin for pin in record["pins"] if pin["direction"] == "input"}
    assert pins["S"]["rise_capacitance"] == pytest.approx(5e-15 / SUPPLY * 1e12)
    assert pins["S"]["fall_capacitance"] == pytest.approx(6e-15 / SUPPLY * 1e12)
    # S_N rises while S falls
    assert pins["S_N"]["rise_capacitance"] == pytest.approx(7e-15 / SUPPLY * 1e12)
    assert pins["S_N"]["fall_capacitance"] == pytest.approx(4e-15 / SUPPLY * 1e12)
    assert [item["when"] for item in record["leakage"]] == [
        "!A0&!A1&!S&S_N", "!A0&!A1&S&!S_N", "!A0&A1&!S&S_N", "!A0&A1&S&!S_N",
        "A0&!A1&!S&S_N", "A0&!A1&S&!S_N", "A0&A1&!S&S_N", "A0&A1&S&!S_N"]


def test_mux_assembly_expects_no_runs_of_the_complement():
    switching, _ = char.events(MUX, MUX_INPUTS)
    parts = mux_measured({event: (lambda row, column: 1.0) for event in switching}, {})
    parts.append({"pins": ["S_N"], "leakage": {}, "measured": {}})
    with pytest.raises(CharacteriseError, match="expected A0, A1, S$"):
        char.assemble(MUX, parts, SUPPLY)


def test_assembly_without_a_pin_fails():
    logic = char.CELLS["hewfet_xor_xnor_1"]
    with pytest.raises(CharacteriseError, match="expected A, B"):
        char.assemble(logic, [{"pins": ["A"], "leakage": {}, "measured": {}}], SUPPLY)


# OPERATING POINTS

def op_log(currents):
    lines = []
    for name, values in currents.items():
        lines += [f"@@op {name}", *(f"{vector} = {value}" for vector, value in values.items())]
    return "\n".join(lines) + "\n"


def test_leakage_of_every_state():
    states = char.states_of(["A"])
    log = op_log({"state0": {"i(vpwr_y0)": "-1e-9", "i(va_y0)": "0"},
                  "state1": {"i(vpwr_y0)": "-2e-9", "i(va_y0)": "-1e-12"}})
    leakage = char.parse_leakage(log, states, "y0", ["A"], SUPPLY)
    assert leakage["!A"] == pytest.approx(1.8e-9)
    assert leakage["A"] == pytest.approx(3.6e-9 + 1.8e-12)


@pytest.mark.parametrize("currents, message", [
    ({"state0": {"i(vpwr_y0)": "-1e-9", "i(va_y0)": "0"}}, "no operating point"),
    ({"state0": {"i(vpwr_y0)": "-1e-9"}, "state1": {"i(vpwr_y0)": "-1e-9", "i(va_y0)": "0"}}, "has no i\\(va_y0\\)"),
    ({"state0": {"i(vpwr_y0)": "garbled", "i(va_y0)": "0"}, "state1": {"i(vpwr_y0)": "0", "i(va_y0)": "0"}},
     "not a number"),
    ({"state7": {"i(vpwr_y0)": "0", "i(va_y0)": "0"}}, "not asked for"),
])
def test_missing_or_garbled_operating_points_fail(currents, message):
    with pytest.raises(CharacteriseError, match=message):
        char.parse_leakage(op_log(currents), char.states_of(["A"]), "y0", ["A"], SUPPLY)


# APPLIED EDGES
NOMINAL = 1 / char.SLEW_SPAN


def edge_waves(folder, columns, runs, end=2e-9):
    """Wave files of the given (direction, columns) pairs and a runs.json listing them, one run each."""
    folder.mkdir(parents=True)
    plan_runs = []
    for index, (direction, wave_columns) in enumerate(columns):
        wave = f"wave_{index:03d}.txt"
        (folder / wave).write_text(wave_text(wave_columns, end))
        plan_runs.append(runs | {"wave": wave, "direction": direction})
    plan = {"supply": SUPPLY, "inputs": [runs["pin"], *runs["paired"]], "outputs": ["Y"], "runs": plan_runs}
    (folder / "runs.json").write_text(json.dumps(plan))


def one_edge(direction, length, offset=0.0):
    """Corners of an input that moves once at EDGE over length (s), offset later."""
    before, after = (0.0, SUPPLY) if direction == "rise" else (SUPPLY, 0.0)
    edge = char.EDGE * NANO + offset
    return [(0, before), (edge, before), (edge + length, after), (2e-9, after)]


def edge_run(folder, factors, slew=0.05):
    """A rise run and a fall run of A on copy y0, each ramp slew * factors[direction] long."""
    columns = [(direction, {"v(a_y0)": one_edge(direction, slew * factor * NANO)})
               for direction, factor in factors.items()]
    edge_waves(folder, columns, {"pin": "A", "paired": [], "group": "near", "copies": {"y0": slew}})


@pytest.mark.parametrize("off", ["rise", "fall"])
@pytest.mark.parametrize("factor, passes", [(NOMINAL, True), (1.0, False), (1.009 * NOMINAL, True),
                                            (1.011 * NOMINAL, False)])
def test_applied_edges_must_have_the_table_slew(tmp_path, factor, passes, off):
    edge_run(tmp_path / "A", {"rise": NOMINAL, "fall": NOMINAL} | {off: factor})
    if passes:
        assert char.check_edges(tmp_path) == 2
    else:
        edge_name, wave = ("rising", "wave_000") if off == "rise" else ("falling", "wave_001")
        with pytest.raises(CharacteriseError, match=f"A {edge_name} on copy y0 in {wave}.txt: 20-80% time"):
            char.check_edges(tmp_path)


def paired_edge_run(folder, offsets, slew=0.05):
    """A rise run and a fall run of S with S_N moving the other way, its edge offsets[direction] (s) late."""
    length = char.ramp(slew) * NANO
    columns = [(direction, {"v(s_y0)": one_edge(direction, length),
                            "v(s_n_y0)": one_edge(char.OTHER_EDGE[direction], length, offset)})
               for direction, offset in offsets.items()]
    edge_waves(folder, columns, {"pin": "S", "paired": ["S_N"], "group": "near", "copies": {"y0": slew}})


@pytest.mark.parametrize("off", ["rise", "fall"])
@pytest.mark.parametrize("offset, passes", [(0.0, True), (0.49e-12, True), (0.51e-12, False), (-0.51e-12, False)])
def test_a_paired_edge_must_start_with_its_partner(tmp_path, offset, passes, off):
    paired_edge_run(tmp_path / "runs", {"rise": 0.0, "fall": 0.0} | {off: offset})
    if passes:
        assert char.check_edges(tmp_path) == 4
    else:
        edge_name = "falling" if off == "rise" else "rising"
        with pytest.raises(CharacteriseError, match=f"S_N {edge_name} on copy y0 .* from that of S"):
            char.check_edges(tmp_path)


def rewrite_plan(folder, change):
    plan = json.loads((folder / "runs.json").read_text())
    change(plan["runs"])
    (folder / "runs.json").write_text(json.dumps(plan))


def test_edge_check_of_a_run_without_its_paired_list_fails(tmp_path):
    paired_edge_run(tmp_path / "runs", {"rise": 0.0, "fall": 0.0})
    rewrite_plan(tmp_path / "runs", lambda runs: runs[0].pop("paired"))
    with pytest.raises(CharacteriseError, match="a run without 'paired'"):
        char.check_edges(tmp_path)


@pytest.mark.parametrize("index", [0, 1])
def test_edge_check_of_a_run_without_its_direction_fails(tmp_path, index):
    paired_edge_run(tmp_path / "runs", {"rise": 0.0, "fall": 0.0})
    rewrite_plan(tmp_path / "runs", lambda runs: runs[index].pop("direction"))
    with pytest.raises(CharacteriseError, match="a run without 'direction'"):
        char.check_edges(tmp_path)


@pytest.mark.parametrize("direction", ["up", "Rise", None, ["rise"]])
def test_edge_check_of_a_garbled_direction_fails(tmp_path, direction):
    edge_run(tmp_path / "A", {"rise": NOMINAL, "fall": NOMINAL})
    rewrite_plan(tmp_path / "A", lambda runs: runs[1].update(direction=direction))
    with pytest.raises(CharacteriseError, match=r"runs\.json: "):
        char.check_edges(tmp_path)


@pytest.mark.parametrize("pin", ["A", "S"])
@pytest.mark.parametrize("recorded, missing", [(("fall", "rise"), "falling"), (("fall", "fall"), "falling"),
                                               (("rise", "rise"), "rising")])
def test_edge_check_of_a_run_with_the_wrong_direction_fails(tmp_path, pin, recorded, missing):
    if pin == "A":
        edge_run(tmp_path / "runs", {"rise": NOMINAL, "fall": NOMINAL})
    else:
        paired_edge_run(tmp_path / "runs", {"rise": 0.0, "fall": 0.0})

    def record(runs):
        for run, direction in zip(runs, recorded):
            run["direction"] = direction

    rewrite_plan(tmp_path / "runs", record)
    with pytest.raises(CharacteriseError, match=f"no {missing} crossing"):
        char.check_edges(tmp_path)


def test_edge_check_without_runs_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no runs.json"):
        char.check_edges(tmp_path)
    (tmp_path / "A").mkdir()
    (tmp_path / "A" / "runs.json").write_text("{garbled")
    with pytest.raises(CharacteriseError, match="cannot read"):
        char.check_edges(tmp_path)


def test_edge_check_command_exits_non_zero(tmp_path):
    edge_run(tmp_path / "A", {"rise": 1.0, "fall": 1.0})
    done = subprocess.run([sys.executable, "-m", "hewfet.characterise", "--check-edges", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "applied edge" in done.stderr


# LIBRARY JOBS

def test_area_from_the_lef(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO cell\n  SIZE 2.300 BY 5.440 ;\nEND cell\n")
    assert char.area(lef) == pytest.approx(12.512)
    lef.write_text("MACRO cell\nEND cell\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        char.area(lef)
    with pytest.raises(CharacteriseError, match="cannot read"):
        char.area(tmp_path / "missing.lef")


def test_every_library_cell_has_a_characterisation():
    assert sorted(cells.NAMES) == sorted([*char.CELLS, *char.FLOPS, *char.NO_LOGIC])


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no characterisation"):
        char.jobs("nokit_inv_1", "tt_025C_1v80", tmp_path)
    done = subprocess.run([sys.executable, "-m", "hewfet.characterise", "--build", str(tmp_path), "nokit_inv_1"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "nokit_inv_1" in done.stderr


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="not installed"):
        char.run_ngspice(tmp_path / "run", "* empty\n.end\n")


# SIMULATIONS
# A short grid keeps the real runs to seconds: one slew, a small near load and a large far one.

@pytest.fixture(scope="module")
def short_grid():
    saved = (char.SLEWS, char.CAPACITANCE_SLEW, char.NEAR_LOADS)
    char.SLEWS, char.CAPACITANCE_SLEW, char.NEAR_LOADS = (0.0531329,), 0, 1
    yield
    char.SLEWS, char.CAPACITANCE_SLEW, char.NEAR_LOADS = saved


def schematic(folder, name):
    """A hand-written CDL for ngspice, whose kit devices are subcircuits."""
    lines = ["X" + line if line.startswith("M") else line
             for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines()]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def simulated(short_grid, tmp_path_factory):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("char")
    load = 0.05
    char.CELLS["char_inverter"] = Logic({"Y": "!A"}, (0.0005, load))
    char.CELLS["hewfet_xor_xnor_1_schematic"] = Logic(char.CELLS["hewfet_xor_xnor_1"].functions, (0.0005, load))
    char.CELLS["hewfet_mux2i_1_schematic"] = Logic(MUX.functions, (0.0005, load), MUX.complements)
    xor = schematic(folder, "hewfet_xor_xnor_1")
    xor.write_text(xor.read_text().replace(".SUBCKT hewfet_xor_xnor_1 ", ".SUBCKT hewfet_xor_xnor_1_schematic "))
    mux = schematic(folder, "hewfet_mux2i_1")
    mux.write_text(mux.read_text().replace(".SUBCKT hewfet_mux2i_1 ", ".SUBCKT hewfet_mux2i_1_schematic "))
    try:
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=3) as pool:
            inverter = pool.submit(char.cell_runs, CASES / "char_inverter.spice", "char_inverter", "tt_025C_1v80",
                                   folder / "inverter")
            exclusive = pool.submit(char.cell_runs, xor, "hewfet_xor_xnor_1_schematic", "tt_025C_1v80",
                                    folder / "xor", ["A"])
            select = pool.submit(char.cell_runs, mux, "hewfet_mux2i_1_schematic", "tt_025C_1v80",
                                 folder / "mux", ["S"])
            yield {"inverter": inverter.result(), "xor": exclusive.result(), "mux": select.result(), "load": load,
                   "folder": folder}
    finally:
        del char.CELLS["char_inverter"], char.CELLS["hewfet_xor_xnor_1_schematic"]
        del char.CELLS["hewfet_mux2i_1_schematic"]


def test_inverter_energy_against_c_v_squared(simulated):
    """The supplies deliver C V^2 of a large load on the rising output, and the tables keep only the rest."""
    load, slew = simulated["load"], char.SLEWS[0]
    figures = simulated["inverter"]["measured"][(Event("A", ()), slew, "far")]
    swing = load * 1e-12 * SUPPLY ** 2
    # the input falls, so Y rises and the load's C V^2 was taken off
    internal_rise = figures["fall"]["energy"]["y1"]
    internal_fall = figures["rise"]["energy"]["y1"]
    assert abs(internal_rise) < 0.1 * swing and abs(internal_fall) < 0.1 * swing
    assert internal_rise + swing == pytest.approx(swing, rel=0.1)


def test_xor_energy_counts_its_input_sources(simulated):
    """A drives X's side through the pass devices, so the energy from A is part of the event."""
    load, slew = simulated["load"], char.SLEWS[0]
    event = Event("A", (("B", 0),))
    near = simulated["xor"]["measured"][(event, slew, "near")]["rise"]["energy"]
    far = simulated["xor"]["measured"][(event, slew, "far")]["rise"]["energy"]
    swing = (load - 0.0005) * 1e-12 * SUPPLY ** 2
    # X rises with A: after C V^2 comes off, the large and small loads leave nearly the same energy
    assert abs(far["x1"] - near["x0"]) < 0.1 * swing
    runs = json.loads((simulated["folder"] / "xor" / "runs.json").read_text())["runs"]
    wave = next(run["wave"] for run in runs if run["group"] == "near" and run["pin"] == "A"
                and run["direction"] == "rise")
    # the deck writes the stop time to 9 digits, so the wave may end just short of it
    end = char.stop(slew, char.NEAR) * NANO - char.END_SLACK
    times, waves = char.parse_waves((simulated["folder"] / "xor" / wave).read_text(), ["v(a_x0)", "i(va_x0)"], end)
    power = [-voltage * current for voltage, current in zip(waves["v(a_x0)"], waves["i(va_x0)"])]
    from_a = char.integral(times, power, char.EDGE * NANO, end)
    assert from_a > 5e-15


def test_applied_edges_of_a_real_run(simulated):
    """The inverter, the XOR-XNOR's A and the mux's S with S_N beside it."""
    assert char.check_edges(simulated["folder"]) > 0


def test_mux_deck_never_applies_an_illegal_select(simulated):
    """Before every operating point and transient, S and S_N of each copy add up to the supply at every breakpoint."""
    blocks, current = [], {}
    for line in (simulated["folder"] / "mux" / "deck.sp").read_text().splitlines():
        if line.startswith("alter @"):
            source = line.split("@")[1].split("[")[0]
            values = [float(word) for word in line.split("[ ")[1].rstrip(" ]").split()]
            current[source] = list(zip(values[::2], values[1::2]))
        elif line == "op" or line.startswith("tran "):
            blocks.append(dict(current))
    # 8 operating points, then a rise and a fall of S for each of 2 switching side states in
    # the near and far groups and for each of 2 quiet side states
    assert len(blocks) == 8 + 2 * (2 * 2 + 2)

    runs = json.loads((simulated["folder"] / "mux" / "runs.json").read_text())["runs"]
    assert len(runs) == len(blocks) - 8
    for run, block in zip(runs, blocks[8:]):
        levels = (0.0, SUPPLY) if run["direction"] == "rise" else (SUPPLY, 0.0)
        for name in run["copies"]:
            select = block[f"vs_{name}"]
            assert (select[0][1], select[-1][1]) == levels

    for block in blocks:
        copies = {source[len("vs_n_"):] for source in block if source.startswith("vs_n_")}
        assert copies
        for name in copies:
            select, complement = block[f"vs_{name}"], block[f"vs_n_{name}"]
            for moment in sorted({time for time, _ in select + complement}):
                assert interpolate(select, moment) + interpolate(complement, moment) == pytest.approx(SUPPLY)


def test_mux_complement_is_charged_by_its_own_source(simulated):
    part = simulated["mux"]
    assert sorted(part["leakage"]) == sorted(char.state_key(state, MUX_INPUTS)
                                             for state in char.states_of(MUX_INPUTS, MUX.complements).values())
    event = char.Event("S", (("A0", 0), ("A1", 1)), (("S_N", "S"),))
    figures = part["measured"][(event, char.SLEWS[0], "near")]
    for direction in ("rise", "fall"):
        assert figures[direction]["moved"] == {"Y": 0 if direction == "rise" else 1}
        # each source charges a gate of a few fF through its own edge
        assert 0.5e-15 < figures[direction]["charge"]["y0"] < 20e-15
        assert 0.5e-15 < figures[direction]["paired"]["S_N"]["y0"] < 20e-15
    runs = json.loads((simulated["folder"] / "mux" / "runs.json").read_text())["runs"]
    assert runs and all(run["pin"] == "S" and run["paired"] == ["S_N"] for run in runs)
    assert [run["direction"] for run in runs] == ["rise", "fall"] * (len(runs) // 2)


def test_select_edges_match_the_held_state_bench(simulated, tmp_path, monkeypatch):
    """S falls with A0=0, A1=1 from a held select, with p0 leaked down, and rises with A0=1, A1=0.
    Both edges give the delay and slew of the held-state bench on the same netlist."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    cell = "hewfet_mux2i_1_schematic"
    slew, load = char.SLEWS[0], char.CELLS[cell].loads[0]
    points = ((slew, load),)
    checks = (held_arcs.Check("S", "Y", True, "!A0&A1", (held_arcs.SELECT_FALLS,), points),
              held_arcs.Check("S", "Y", True, "A0&!A1", (held_arcs.SELECT_RISES,), points))
    monkeypatch.setitem(held_arcs.CHECKS, cell, checks)
    monkeypatch.setitem(held_arcs.OUTPUTS, cell, ("Y",))
    monkeypatch.setitem(held_arcs.COMPLEMENTS, cell, dict(MUX.complements))
    header, supply = held_arcs.corner_header("tt_025C_1v80", pdk_root)
    found = held_arcs.simulate(simulated["folder"] / "hewfet_mux2i_1.spice", cell, tmp_path / "held", header, supply)

    for check in checks:
        case = check.cases[0]
        event = char.Event("S", case.held, (("S_N", "S"),))
        figures = simulated["mux"]["measured"][(event, slew, "near")]["rise" if case.rising else "fall"]
        assert figures["moved"] == {"Y": 1}
        delay, transition = found[(check, slew, load)]
        assert figures["delay"][("Y", load)] == pytest.approx(delay, rel=0.02, abs=1e-12)
        assert figures["transition"][("Y", load)] == pytest.approx(transition, rel=0.02, abs=1e-12)
