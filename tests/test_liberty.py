import copy
import json
import re
import subprocess
from itertools import product
from pathlib import Path

import pytest

from hewfet import build, liberty
from hewfet.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char_records"
CORNER = "tt_025C_1v80"
NAMES = ["hewfet_aoi21_1", "hewfet_cgen_1", "hewfet_xor_xnor_1", "hewfet_mux2i_1", "hewfet_inv_1",
         "hewfet_tspc_dff_1", "hewfet_tap_1", "hewfet_fill_1"]
PORTS = {name: build.ports(ROOT / "cells" / f"{name}.cdl", name) for name in NAMES}


def record(name: str) -> dict:
    return json.loads((CASES / name / CORNER / "record.json").read_text())


def records() -> list[dict]:
    return [record(name) for name in NAMES]


def checked(item: dict) -> dict:
    return liberty.check(item, item["cell"], CORNER, PORTS[item["cell"]])


def arc(item: dict, pin: str, related: str, when=None) -> dict:
    return next(each for each in item["arcs"]
                if (each["pin"], each["related_pin"], each["when"]) == (pin, related, when))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / f"hewfet__{CORNER}.lib"
    liberty.write([checked(item) for item in records()], path, PORTS, CORNER)
    return path


@pytest.fixture(scope="module")
def parsed(written):
    from liberty.parser import parse_liberty
    return parse_liberty(written.read_text())


def plain(value) -> str:
    return str(getattr(value, "value", value))


def numbers(attribute) -> list[list[float]]:
    return [[float(part) for part in plain(row).split(",")] for row in attribute]


def cell_group(library, name):
    return next(cell for cell in library.get_groups("cell") if plain(cell.args[0]) == name)


def pin_group(cell, name):
    return next(pin for pin in cell.get_groups("pin") if plain(pin.args[0]) == name)


# EXPRESSIONS AND SENSES
def test_inversion_then_xor_then_and_then_or():
    tree = liberty.parse("A^B&C|!D")
    for a, b, c, d in product((0, 1), repeat=4):
        assert liberty.evaluate(tree, {"A": a, "B": b, "C": c, "D": d}) == (((a ^ b) & c) | (1 - d))


def test_juxtaposition_star_plus_and_postfix_inversion():
    tree = liberty.parse("A B' + C*D")
    for a, b, c, d in product((0, 1), repeat=4):
        assert liberty.evaluate(tree, {"A": a, "B": b, "C": c, "D": d}) == ((a & (1 - b)) | (c & d))


@pytest.mark.parametrize("text", ["A&", "(A|B", "A|B)", "A&&B", "A#B", "", "2A"])
def test_garbled_expression_fails(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


def test_senses_of_the_three_kinds():
    assert liberty.sense("!((A1&A2)|B1)", "A1", ["A1", "A2", "B1"]) == "negative_unate"
    assert liberty.sense("(A&B)|(A&C)|(B&C)", "C", ["A", "B", "C"]) == "positive_unate"
    assert liberty.sense("(A&!B)|(!A&B)", "A", ["A", "B"]) == "non_unate"


def test_sense_under_when():
    assert liberty.sense("(A&!B)|(!A&B)", "A", ["A", "B"], "!B") == "positive_unate"
    assert liberty.sense("(A&!B)|(!A&B)", "A", ["A", "B"], "B") == "negative_unate"
    assert liberty.sense("(A&!B)|(!A&B)", "B", ["A", "B"], "A") == "negative_unate"


def test_sense_of_a_function_with_an_absent_input_fails():
    with pytest.raises(LibertyError, match="C, which is not an input"):
        liberty.sense("A&C", "A", ["A", "B"])


def test_sense_of_an_input_the_output_ignores_fails():
    with pytest.raises(LibertyError, match="does not depend on B"):
        liberty.sense("A", "B", ["A", "B"])
    with pytest.raises(LibertyError, match="does not depend on A"):
        liberty.sense("A&B", "A", ["A", "B"], "!B")


def test_sense_under_a_when_that_allows_nothing_or_names_the_pin_fails():
    with pytest.raises(LibertyError, match="allows no input state"):
        liberty.sense("A^B", "A", ["A", "B"], "B&!B")
    with pytest.raises(LibertyError, match="names the switching pin"):
        liberty.sense("A^B", "A", ["A", "B"], "A")


# SENSES AGAINST THE VERILOG MODELS
def verilog_functions(path: Path) -> dict[str, str]:
    return dict(re.findall(r"^\s*assign\s+(\w+)\s*=\s*(.+?);", path.read_text(), re.MULTILINE))


TERNARY = re.compile(r"\(\s*(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)\s*\)")


def verilog_value(expression: str, state: dict[str, int]) -> int:
    # Python's ~, &, ^ and | bind as Verilog's do, and bit 0 of the result is the 1-bit answer.
    # A select of single names, (S ? A1 : A0), becomes its and-or form first.
    code = TERNARY.sub(r"((\1 & \2) | (~\1 & \3))", expression).replace("!", "~")
    assert re.fullmatch(r"[\w\s~&|^()]+", code), expression
    return eval(code, {"__builtins__": {}}, dict(state)) & 1


def verilog_sense(expression: str, pin: str, inputs: list[str], allowed, complements=None) -> str:
    """The sense of pin over the allowed legal states, each complement switching opposite its partner."""
    complements = complements or {}
    seen = set()
    for bits in product((0, 1), repeat=len(inputs)):
        low = dict(zip(inputs, bits))
        if low[pin] or not liberty.legal(low, complements) or not allowed(low):
            continue
        high = dict(low)
        for name in liberty.linked(pin, inputs, complements):
            high[name] = 1 - low[name]
        before, after = verilog_value(expression, low), verilog_value(expression, high)
        if before != after:
            seen.add("positive_unate" if after > before else "negative_unate")
    return "non_unate" if len(seen) == 2 else seen.pop()


def combinational_cells() -> list[str]:
    return sorted(path.stem for path in (ROOT / "cells").glob("*.v") if verilog_functions(path))


@pytest.mark.parametrize("name", combinational_cells())
def test_senses_from_the_liberty_function_agree_with_the_verilog(name):
    item = record(name)
    inputs = [pin["name"] for pin in item["pins"] if pin["direction"] == "input"]
    assigned = verilog_functions(ROOT / "cells" / f"{name}.v")
    outputs = {pin["name"]: pin["function"] for pin in item["pins"] if pin["direction"] == "output"}
    assert sorted(outputs) == sorted(assigned)
    complements = item.get("complements", {})
    conditions = {(each["pin"], each["related_pin"], each["when"]) for each in item["arcs"]}
    for output, function in outputs.items():
        tree = liberty.parse(function)
        for state in product((0, 1), repeat=len(inputs)):
            values = dict(zip(inputs, state))
            assert liberty.evaluate(tree, values) == verilog_value(assigned[output], values)
        for pin in inputs:
            found = liberty.sense(function, pin, inputs, complements=complements)
            assert found == verilog_sense(assigned[output], pin, inputs, lambda state: True, complements)
        for pin_name, related, when in conditions:
            if pin_name == output and when is not None:
                condition = liberty.parse(when)
                expected = verilog_sense(assigned[output], related, inputs,
                                         lambda state: liberty.evaluate(condition, state), complements)
                assert liberty.sense(function, related, inputs, when, complements) == expected


MUX_INPUTS = ["A0", "A1", "S", "S_N"]
PAIR = {"S_N": "S"}
MUX_FUNCTION = "!((S&A1)|(!S&A0))"


def test_mux_select_is_non_unate_and_unate_under_each_side_state():
    assert liberty.sense(MUX_FUNCTION, "S", MUX_INPUTS) == "non_unate"
    assert liberty.sense(MUX_FUNCTION, "S", MUX_INPUTS, "!A0&A1") == "negative_unate"
    assert liberty.sense(MUX_FUNCTION, "S", MUX_INPUTS, "A0&!A1") == "positive_unate"
    assert liberty.sense(MUX_FUNCTION, "A0", MUX_INPUTS) == "negative_unate"
    assert liberty.sense(MUX_FUNCTION, "A1", MUX_INPUTS) == "negative_unate"
    for pin, when in (("S", None), ("S", "!A0&A1"), ("A0", None)):
        assert liberty.sense(MUX_FUNCTION, pin, MUX_INPUTS, when, PAIR) == liberty.sense(MUX_FUNCTION, pin,
                                                                                           MUX_INPUTS, when)


def test_complement_switches_with_its_partner():
    assert liberty.sense(MUX_FUNCTION, "S_N", MUX_INPUTS, None, PAIR) == "non_unate"
    assert liberty.sense(MUX_FUNCTION, "S_N", MUX_INPUTS, "!A0&A1", PAIR) == "positive_unate"
    assert liberty.sense(MUX_FUNCTION, "S_N", MUX_INPUTS, "A0&!A1", PAIR) == "negative_unate"
    # without the pair the function never reads S_N
    with pytest.raises(LibertyError, match="does not depend on S_N"):
        liberty.sense(MUX_FUNCTION, "S_N", MUX_INPUTS)
    # a function written with both selects is negative unate in S until the pair is known
    both = "!((S&A1)|(S_N&A0))"
    assert liberty.sense(both, "S", MUX_INPUTS) == "negative_unate"
    assert liberty.sense(both, "S", MUX_INPUTS, None, PAIR) == "non_unate"


@pytest.mark.parametrize("complements, message", [
    ({"S_N": "S_N"}, "its own complement"),
    ({"S_N": "T"}, "both must be inputs"),
    ({"S_N": "S", "S": "A0"}, "the partner no complement itself"),
    (["S_N", "S"], "not a mapping"),
])
def test_unknown_or_self_referencing_complements_fail(complements, message):
    with pytest.raises(LibertyError, match=message):
        liberty.sense(MUX_FUNCTION, "S", MUX_INPUTS, None, complements)
    item = record("hewfet_mux2i_1")
    item["complements"] = complements
    with pytest.raises(LibertyError, match=message):
        checked(item)


def test_when_naming_the_switching_complement_fails():
    with pytest.raises(LibertyError, match="names the switching pin S_N"):
        liberty.sense(MUX_FUNCTION, "S", MUX_INPUTS, "S_N", PAIR)
    item = record("hewfet_mux2i_1")
    arc(item, "Y", "S", "!A0&A1")["when"] = "!A0&A1&S_N"
    with pytest.raises(LibertyError, match="when names the switching pin"):
        checked(item)


@pytest.mark.parametrize("pin, when, wrong, right", [
    ("S", "!A0&A1", "positive_unate", "negative_unate"),
    ("S", "A0&!A1", "negative_unate", "positive_unate"),
    ("S_N", "!A0&A1", "negative_unate", "positive_unate"),
    ("S_N", "A0&!A1", "positive_unate", "negative_unate"),
])
def test_mux_select_group_of_the_other_sense_fails(pin, when, wrong, right):
    item = record("hewfet_mux2i_1")
    arc(item, "Y", pin, when)["timing_sense"] = wrong
    with pytest.raises(LibertyError, match=f"when {re.escape(when)}: timing_sense {wrong} but .* gives {right}"):
        checked(item)


def test_mux_without_the_complement_arc_or_the_pair_fails():
    item = record("hewfet_mux2i_1")
    item["arcs"] = [each for each in item["arcs"] if (each["related_pin"], each["when"]) != ("S_N", None)]
    with pytest.raises(LibertyError, match="no default arc S_N->Y"):
        checked(item)
    item = record("hewfet_mux2i_1")
    del item["complements"]
    with pytest.raises(LibertyError, match="does not depend on S_N"):
        checked(item)


@pytest.mark.parametrize("when", ["!A0&!A1&!S&!S_N", "A0&A1&S"])
def test_leakage_state_with_a_complement_equal_to_its_partner_fails(when):
    item = record("hewfet_mux2i_1")
    item["leakage"][0]["when"] = when
    with pytest.raises(LibertyError, match="sets a complement equal to its partner"):
        checked(item)


# RECORD CHECKS
def test_case_records_pass():
    for item in records():
        checked(item)


@pytest.mark.parametrize("key", ["area", "pins", "leakage", "constraints", "voltage"])
def test_record_missing_a_key_fails(key):
    item = record("hewfet_aoi21_1")
    del item[key]
    with pytest.raises(LibertyError, match=f"missing {key}"):
        checked(item)


def test_arc_missing_a_table_fails():
    item = record("hewfet_aoi21_1")
    del item["arcs"][1]["cell_fall"]
    with pytest.raises(LibertyError, match="missing cell_fall"):
        checked(item)


def test_unknown_key_fails():
    item = record("hewfet_aoi21_1")
    item["arcs"][0]["rise_powr"] = item["arcs"][0].pop("rise_power")
    with pytest.raises(LibertyError, match="rise_powr"):
        checked(item)


def test_garbled_json_fails():
    with pytest.raises(LibertyError, match="not JSON"):
        liberty.read(CASES / "garbled_record.json", "hewfet_aoi21_1", CORNER)


def test_nan_fails():
    with pytest.raises(LibertyError, match="not finite"):
        liberty.read(CASES / "nan_record.json", "hewfet_aoi21_1", CORNER)


def test_infinite_leakage_fails():
    item = record("hewfet_aoi21_1")
    item["leakage"][3]["value"] = float("inf")
    with pytest.raises(LibertyError, match="not finite"):
        checked(item)


def test_negative_leakage_fails():
    item = record("hewfet_aoi21_1")
    item["leakage"][0]["value"] = 0.0
    checked(item)
    item["leakage"][0]["value"] = -1e-9
    with pytest.raises(LibertyError, match="below zero"):
        checked(item)


def test_missing_record_fails(tmp_path):
    with pytest.raises(LibertyError, match="no record"):
        liberty.read(tmp_path / "record.json", "hewfet_aoi21_1", CORNER)


def test_record_of_another_cell_or_corner_fails():
    with pytest.raises(LibertyError, match="for cell"):
        liberty.check(record("hewfet_aoi21_1"), "hewfet_cgen_1", CORNER)
    with pytest.raises(LibertyError, match="for corner"):
        liberty.check(record("hewfet_aoi21_1"), "hewfet_aoi21_1", "ss_100C_1v60")


def test_table_of_the_wrong_shape_fails():
    item = record("hewfet_aoi21_1")
    item["arcs"][0]["cell_rise"][2].pop()
    with pytest.raises(LibertyError, match=r"cell_rise\[2\]: 1 entries for an axis of 2"):
        checked(item)


def test_transposed_table_fails():
    item = record("hewfet_aoi21_1")
    rows = item["arcs"][0]["rise_transition"]
    item["arcs"][0]["rise_transition"] = [list(column) for column in zip(*rows)]
    with pytest.raises(LibertyError, match="2 rows for an index_1 of 3"):
        checked(item)


def test_one_dimensional_table_of_the_wrong_length_fails():
    item = record("hewfet_tspc_dff_1")
    item["constraints"][2]["fall_constraint"].append(0.2)
    with pytest.raises(LibertyError, match="4 entries for an axis of 3"):
        checked(item)


def test_axis_must_increase_strictly():
    item = record("hewfet_aoi21_1")
    item["arcs"][0]["index_2"] = [0.002, 0.002]
    with pytest.raises(LibertyError, match="not strictly increasing"):
        checked(item)
    item["arcs"][0]["index_2"] = [0.002, 0.0020001]
    checked(item)


def test_pin_capacitance_must_be_above_zero():
    item = record("hewfet_aoi21_1")
    item["pins"][0]["fall_capacitance"] = 0.0
    with pytest.raises(LibertyError, match="above zero"):
        checked(item)
    item["pins"][0]["fall_capacitance"] = 1e-6
    checked(item)


def test_slew_of_zero_fails():
    item = record("hewfet_cgen_1")
    item["arcs"][2]["fall_transition"][0][0] = 0.0
    with pytest.raises(LibertyError, match="fall_transition.*above zero"):
        checked(item)


def test_arc_pin_that_is_not_a_pin_fails():
    item = record("hewfet_aoi21_1")
    item["arcs"][0]["pin"] = "Z"
    with pytest.raises(LibertyError, match="pin 'Z' is no output"):
        checked(item)
    item = record("hewfet_aoi21_1")
    item["arcs"][0]["related_pin"] = "C1"
    with pytest.raises(LibertyError, match="related_pin 'C1' is no input"):
        checked(item)


def test_constraint_or_power_on_an_unknown_pin_fails():
    item = record("hewfet_tspc_dff_1")
    item["constraints"][0]["pin"] = "E"
    with pytest.raises(LibertyError, match="'E' is no input"):
        checked(item)
    item = record("hewfet_tspc_dff_1")
    item["input_power"][1]["pin"] = "Q"
    with pytest.raises(LibertyError, match="'Q' is no input"):
        checked(item)


def test_function_with_an_input_absent_from_the_pins_fails():
    item = record("hewfet_aoi21_1")
    item["pins"][3]["function"] = "!((A1&A2)|B1|C1)"
    with pytest.raises(LibertyError, match="C1, which is not an input"):
        checked(item)


def test_when_with_an_unknown_pin_fails():
    item = record("hewfet_xor_xnor_1")
    item["arcs"][1]["when"] = "!C"
    with pytest.raises(LibertyError, match="C, which is no pin"):
        checked(item)


def test_sense_against_the_function_fails():
    item = record("hewfet_aoi21_1")
    item["arcs"][2]["timing_sense"] = "positive_unate"
    with pytest.raises(LibertyError, match="gives negative_unate"):
        checked(item)
    item = record("hewfet_xor_xnor_1")
    item["arcs"][1]["timing_sense"] = "non_unate"
    with pytest.raises(LibertyError, match="gives positive_unate"):
        checked(item)


def test_missing_default_arc_fails():
    item = record("hewfet_xor_xnor_1")
    item["arcs"] = [each for each in item["arcs"] if (each["pin"], each["related_pin"], each["when"]) != ("X", "B", None)]
    with pytest.raises(LibertyError, match="no default arc B->X"):
        checked(item)


def test_output_without_arcs_fails():
    item = record("hewfet_aoi21_1")
    item["pins"][3]["function"] = "1"
    item["arcs"] = []
    with pytest.raises(LibertyError, match="no arc to Y"):
        checked(item)


def test_arc_given_twice_fails():
    item = record("hewfet_cgen_1")
    item["arcs"].append(copy.deepcopy(item["arcs"][0]))
    with pytest.raises(LibertyError, match="given twice"):
        checked(item)


def test_flop_without_hold_or_pulse_width_fails():
    item = record("hewfet_tspc_dff_1")
    item["constraints"] = [each for each in item["constraints"] if each["timing_type"] != "hold_rising"]
    with pytest.raises(LibertyError, match="no hold_rising of D"):
        checked(item)
    item = record("hewfet_tspc_dff_1")
    item["constraints"] = [each for each in item["constraints"] if each["timing_type"] != "min_pulse_width"]
    with pytest.raises(LibertyError, match="no min_pulse_width of CLK"):
        checked(item)


def test_clock_flag_must_match_the_flop():
    item = record("hewfet_tspc_dff_1")
    item["pins"][0]["clock"] = False
    with pytest.raises(LibertyError, match="clock pins none differ"):
        checked(item)


def test_pins_must_be_the_schematic_ports():
    item = record("hewfet_aoi21_1")
    item["pins"][2]["name"] = "C1"
    item["pins"][3]["function"] = "!((A1&A2)|C1)"
    for each in item["arcs"]:
        each["related_pin"] = each["related_pin"].replace("B1", "C1")
    item["leakage"] = [dict(each, when=each["when"].replace("B1", "C1")) for each in item["leakage"]]
    with pytest.raises(LibertyError, match="differ from the schematic"):
        checked(item)


def test_pins_are_written_in_the_schematic_order():
    item = record("hewfet_aoi21_1")
    item["pins"].reverse()
    text = liberty.text([checked(item)], PORTS, CORNER)
    assert re.findall(r' pin \("(\w+)"\)', text) == ["A1", "A2", "B1", "Y"]


def test_record_conditions_must_match_the_corner_name():
    item = checked(record("hewfet_aoi21_1"))
    item["voltage"] = 1.79
    with pytest.raises(LibertyError, match="disagree with the corner"):
        liberty.text([item], PORTS, CORNER)
    item = checked(record("hewfet_cgen_1"))
    item["corner"] = "typical"
    with pytest.raises(LibertyError, match="not named"):
        liberty.text([item], PORTS, "typical")


def test_power_with_one_edge_only_fails():
    item = record("hewfet_aoi21_1")
    del item["arcs"][0]["fall_power"]
    with pytest.raises(LibertyError, match="rise_power without its other edge"):
        checked(item)


# GREATEST AND LEAST
@pytest.mark.parametrize("rise, fall", [(0.0031, 0.0029), (0.0029, 0.0031)])
def test_pin_capacitance_is_the_greater_edge(tmp_path, rise, fall):
    from liberty.parser import parse_liberty
    item = record("hewfet_cgen_1")
    item["pins"][1].update(rise_capacitance=rise, fall_capacitance=fall)
    path = tmp_path / "one.lib"
    liberty.write([checked(item)], path, PORTS, CORNER)
    pin = pin_group(cell_group(parse_liberty(path.read_text()), "hewfet_cgen_1"), "B")
    assert float(pin["capacitance"]) == 0.0031
    assert (float(pin["rise_capacitance"]), float(pin["fall_capacitance"])) == (rise, fall)


@pytest.mark.parametrize("last", [(0.01, 0.012), (0.012, 0.01)])
def test_max_capacitance_is_the_least_last_load(tmp_path, last):
    item = record("hewfet_cgen_1")
    for each, load in zip(item["arcs"][:2], last):
        each["index_2"] = [0.002, load]
    text = liberty.text([checked(item)], PORTS, CORNER)
    assert "max_capacitance : 0.0100000000;" in text


def test_max_capacitance_past_the_tables_fails():
    item = checked(record("hewfet_xor_xnor_1"))
    item["pins"][3]["max_capacitance"] = 0.01
    assert "max_capacitance : 0.0100000000;" in liberty.text([item], PORTS, CORNER)
    item["pins"][3]["max_capacitance"] = 0.0100001
    with pytest.raises(LibertyError, match="past its tables"):
        liberty.text([item], PORTS, CORNER)


# THE WRITTEN LIBRARY
def test_library_header(written):
    lines = written.read_text().splitlines()
    assert lines[0].startswith("/* Generated by python3 -m hewfet.liberty")
    assert lines[1] == f'library ("hewfet__{CORNER}") {{'


def test_tables_read_back(parsed):
    item = record("hewfet_xor_xnor_1")
    pin = pin_group(cell_group(parsed, "hewfet_xor_xnor_1"), "X")
    timings = pin.get_groups("timing")
    assert len(timings) == 6
    for timing in timings:
        when = plain(timing["when"]) if timing["when"] is not None else None
        given = arc(item, "X", plain(timing["related_pin"]), when)
        assert plain(timing["timing_sense"]) == given["timing_sense"]
        assert plain(timing["timing_type"]) == "combinational"
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = timing.get_group(key)
            assert numbers(table["index_1"]) == [given["index_1"]]
            assert numbers(table["index_2"]) == [given["index_2"]]
            assert numbers(table["values"]) == given[key]
    senses = {(plain(timing["related_pin"]), plain(timing["when"] or "")): plain(timing["timing_sense"])
              for timing in timings}
    assert senses == {("A", ""): "non_unate", ("A", "!B"): "positive_unate", ("A", "B"): "negative_unate",
                      ("B", ""): "non_unate", ("B", "!A"): "positive_unate", ("B", "A"): "negative_unate"}


def test_mux_groups_read_back(parsed):
    cell = cell_group(parsed, "hewfet_mux2i_1")
    output = pin_group(cell, "Y")
    timings = sorted((plain(timing["related_pin"]), plain(timing["when"] or ""), plain(timing["timing_sense"]))
                     for timing in output.get_groups("timing"))
    assert timings == [("A0", "", "negative_unate"), ("A1", "", "negative_unate"),
                       ("S", "", "non_unate"), ("S", "!A0&A1", "negative_unate"), ("S", "A0&!A1", "positive_unate"),
                       ("S_N", "", "non_unate"), ("S_N", "!A0&A1", "positive_unate"),
                       ("S_N", "A0&!A1", "negative_unate")]
    powered = sorted(plain(group["related_pin"]) for group in output.get_groups("internal_power"))
    assert powered == ["A0", "A1", "S", "S", "S"]
    assert float(pin_group(cell, "S_N")["capacitance"]) == 0.00334


def test_when_carries_an_sdf_condition(parsed):
    pin = pin_group(cell_group(parsed, "hewfet_xor_xnor_1"), "X")
    found = {plain(timing["when"]): plain(timing["sdf_cond"]) for timing in pin.get_groups("timing")
             if timing["when"] is not None}
    assert found == {"!B": "B == 1'b0", "B": "B == 1'b1", "!A": "A == 1'b0", "A": "A == 1'b1"}
    assert liberty.sdf_condition(liberty.parse("A&!B|C")) == "(A == 1'b1 && B == 1'b0) || C == 1'b1"


def test_area_leakage_and_capacitance_read_back(parsed):
    for item in records():
        cell = cell_group(parsed, item["cell"])
        assert float(cell["area"]) == item["area"]
        states = {plain(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
        assert states == {each["when"]: each["value"] for each in item["leakage"]}
        if states:
            assert float(cell["cell_leakage_power"]) == pytest.approx(sum(states.values()) / len(states), abs=1e-10)
        else:
            assert cell["cell_leakage_power"] is None
        for pin in item["pins"]:
            group = pin_group(cell, pin["name"])
            if pin["direction"] == "input":
                assert float(group["capacitance"]) == max(pin["rise_capacitance"], pin["fall_capacitance"])
            else:
                assert plain(group["function"]) == pin["function"]


def test_power_pins_follow_the_schematic(parsed):
    for name in NAMES:
        pg = sorted(plain(group.args[0]) for group in cell_group(parsed, name).get_groups("pg_pin"))
        assert pg == sorted(port for port in PORTS[name] if port in liberty.SUPPLIES)
    tap = cell_group(parsed, "hewfet_tap_1")
    assert all(group["related_bias_pin"] is None for group in tap.get_groups("pg_pin"))
    assert tap.get_groups("pin") == []


def test_flop_groups_read_back(parsed):
    item = record("hewfet_tspc_dff_1")
    cell = cell_group(parsed, "hewfet_tspc_dff_1")
    flop = cell.get_group("ff")
    assert [plain(arg) for arg in flop.args] == ["IQ", "IQ_N"]
    assert (plain(flop["clocked_on"]), plain(flop["next_state"])) == ("CLK", "D")
    clock = pin_group(cell, "CLK")
    assert plain(clock["clock"]) == "true" and float(clock["max_transition"]) == 0.2
    pulse = clock.get_group("timing")
    assert plain(pulse["timing_type"]) == "min_pulse_width"
    assert numbers(pulse.get_group("rise_constraint")["values"]) == [item["constraints"][2]["rise_constraint"]]
    data = pin_group(cell, "D")
    checks = {plain(timing["timing_type"]): timing for timing in data.get_groups("timing")}
    assert sorted(checks) == ["hold_rising", "setup_rising"]
    setup = checks["setup_rising"].get_group("fall_constraint")
    assert numbers(setup["values"]) == item["constraints"][0]["fall_constraint"]
    assert numbers(setup["index_2"]) == [item["constraints"][0]["index_2"]]
    assert plain(data.get_group("internal_power")["when"]) == "!CLK"
    edge = pin_group(cell, "Q").get_group("timing")
    assert (plain(edge["timing_type"]), plain(edge["related_pin"])) == ("rising_edge", "CLK")


def test_opensta_reads_the_library_with_no_warning(written):
    script = f"read_liberty {written}\nreport_lib_cell hewfet__{CORNER}/hewfet_xor_xnor_1\nexit\n"
    result = subprocess.run(["sta", "-no_init", "-no_splash"], input=script, capture_output=True, text=True,
                            timeout=60)
    said = result.stdout + result.stderr
    assert result.returncode == 0, said
    assert not re.search(r"warning|error", said, re.IGNORECASE), said
    assert "when !B" in said and "function=(A*!B)+(!A*B)" in said


def test_opensta_complaint_is_seen(written, tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(written.read_text().replace('"non_unate"', '"bogus"', 1))
    result = subprocess.run(["sta", "-no_init", "-no_splash"], input=f"read_liberty {broken}\nexit\n",
                            capture_output=True, text=True, timeout=60)
    assert "Warning" in result.stdout + result.stderr


def test_yosys_reads_the_library(written):
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {written}"], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0 and not (result.stdout + result.stderr).strip()


def test_output_is_deterministic(tmp_path, written):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    liberty.write([checked(item) for item in records()], first, PORTS, CORNER)
    shuffled = records()[::-1]
    for item in shuffled:
        item["arcs"].reverse()
        item["leakage"].reverse()
    liberty.write([checked(item) for item in shuffled], second, PORTS, CORNER)
    assert first.read_bytes() == second.read_bytes()
    assert first.read_text().splitlines()[1:] == written.read_text().splitlines()[1:]


def test_numbers_are_fixed_and_never_negative_zero():
    assert liberty.number(0.0312) == "0.0312000000"
    assert liberty.number(-1e-13) == "0.0000000000"
    assert liberty.number(-0.0203) == "-0.0203000000"


def test_write_checks_its_records(tmp_path):
    item = record("hewfet_cgen_1")
    del item["arcs"][0]["cell_rise"]
    path = tmp_path / "unchecked.lib"
    with pytest.raises(LibertyError, match="missing cell_rise"):
        liberty.write([record("hewfet_aoi21_1"), item], path, PORTS)
    assert not path.exists()


# COMMAND LINE
def copy_records(tmp_path, names) -> Path:
    folder = tmp_path / "char"
    for name in names:
        target = folder / name / CORNER
        target.mkdir(parents=True)
        (target / "record.json").write_text((CASES / name / CORNER / "record.json").read_text())
    return folder


def test_command_writes_the_library(tmp_path, written):
    folder = copy_records(tmp_path, NAMES)
    out = tmp_path / "out.lib"
    argv = ["--corner", CORNER, "--records", str(folder), "--cells", str(ROOT / "cells"), "--out", str(out), *NAMES]
    assert liberty.main(argv) == 0
    assert out.read_text().splitlines()[1:] == written.read_text().splitlines()[1:]


def test_command_with_a_missing_record_writes_nothing(tmp_path, capsys):
    folder = copy_records(tmp_path, ["hewfet_aoi21_1"])
    out = tmp_path / "out.lib"
    argv = ["--corner", CORNER, "--records", str(folder), "--cells", str(ROOT / "cells"), "--out", str(out),
            "hewfet_aoi21_1", "hewfet_cgen_1"]
    assert liberty.main(argv) == 1
    assert "no record" in capsys.readouterr().err
    assert not out.exists()


def test_command_with_a_broken_record_writes_nothing(tmp_path):
    folder = copy_records(tmp_path, ["hewfet_aoi21_1", "hewfet_cgen_1"])
    broken = folder / "hewfet_cgen_1" / CORNER / "record.json"
    broken.write_text(broken.read_text().replace('"area": 20.0192,', ""))
    out = tmp_path / "out.lib"
    argv = ["--corner", CORNER, "--records", str(folder), "--cells", str(ROOT / "cells"), "--out", str(out),
            "hewfet_aoi21_1", "hewfet_cgen_1"]
    assert liberty.main(argv) == 1
    assert not out.exists() and not list(tmp_path.glob("*.partial"))
