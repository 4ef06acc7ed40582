from pathlib import Path

import pytest

from hewfet import decks, rules
from hewfet.decks import DeckError
from hewfet.rules import RuleTableError

CASES = Path(__file__).parent / "cases"
TABLE = rules.load()


# THE TABLE AGAINST THE DECKS
@pytest.mark.parametrize("key", sorted(TABLE))
def test_row_is_in_its_deck(key):
    assert decks.confirm({key: TABLE[key]}) == []


@pytest.mark.parametrize("key", sorted(TABLE))
def test_relaxed_not_below_kit(key):
    rule = TABLE[key]
    assert rule.relaxed_um >= rule.kit_um


def test_table_covers_the_cell_rules():
    names = {rule.name for rule in TABLE.values()}
    wanted = {
        "difftap.1", "difftap.3", "difftap.7", "difftap.8", "difftap.9", "difftap.10", "difftap.11",
        "poly.1a", "poly.2", "poly.4", "poly.5", "poly.6", "poly.7", "poly.8",
        "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a", "licon.11", "licon.14",
        "li.1", "li.3", "li.5", "li.6", "ct.1", "ct.2",
        "m1.1", "m1.2", "m1.4", "m1.5", "m1.6", "via.1a", "via.2", "via.4a", "via1.5a",
        "m2.1", "m2.2", "m2.4", "m2.5", "m2.6", "nwell.1", "nwell.2a",
        "nsdm.1", "psdm.1", "n/psdm.1", "n/psdm.5a", "n/psdm.5b", "n/psdm.10a", "n/psdm.10b",
    }
    assert wanted <= names, sorted(wanted - names)

    spacings = {rule.layer for rule in TABLE.values() if rule.name == "n/psdm.1"}
    assert spacings == {"nsdm", "psdm"}
    assert TABLE["difftap.2"].kit_um == 0.42 and "exempt areaid.sc" in TABLE["difftap.2"].message
    assert TABLE["poly.1a"].kit_um == 0.15


def test_grid_and_area_units():
    for rule in TABLE.values():
        if rule.kind != "area":
            assert rule.relaxed_nm % 5 == 0, rule.name


# ROWS THE DECKS DO NOT BEAR OUT
def test_unknown_rule_fails():
    problems = decks.confirm(rules.load(CASES / "rules_unknown_rule.toml"))
    assert problems == ["difftap.99: no such rule in sky130A.lydrc"]


def test_via_5a_is_named_via1_5a_in_the_deck():
    rules_in_deck = {name for name, _ in decks.read("sky130A.lydrc")}
    assert "via1.5a" in rules_in_deck and "via.5a" not in rules_in_deck


@pytest.mark.parametrize("case, kit, deck", [
    ("rules_variant_036_with_042_message.toml", 0.36, 0.42),
    ("rules_variant_042_with_036_message.toml", 0.42, 0.36),
])
def test_wrong_difftap_2_variant_fails(case, kit, deck):
    problems = decks.confirm(rules.load(CASES / case))
    assert problems == [f"difftap.2: kit_um is {kit} but sky130A.lydrc has {deck}"]


def test_kit_value_one_grid_step_off_fails():
    problems = decks.confirm(rules.load(CASES / "rules_kit_off_by_grid.toml"))
    assert problems == ["difftap.1: kit_um is 0.155 but sky130A.lydrc has 0.15"]


def test_wrong_message_fails_and_lists_the_deck_messages():
    problems = decks.confirm(rules.load(CASES / "rules_wrong_message.toml"))
    assert len(problems) == 1
    assert "is not in sky130A.lydrc" in problems[0]
    assert "difftap.1 : min. difftap width : 0.15um" in problems[0]


# GARBLED TABLES
@pytest.mark.parametrize("case, text", [
    ("rules_broken_line.toml", "cannot read the rule table"),
    ("rules_missing_kind.toml", "row 1 lacks kind"),
    ("rules_relaxed_below_kit.toml", "relaxed 0.145 is below the kit minimum 0.15"),
    ("rules_relaxed_off_grid.toml", "relaxed 0.172 is not on the 5 nm grid"),
    ("rules_missing.toml", "cannot read the rule table"),
])
def test_garbled_table_raises(case, text):
    with pytest.raises(RuleTableError, match=text):
        rules.load(CASES / case)


def test_relaxed_at_kit_loads():
    table = rules.load(CASES / "rules_relaxed_at_kit.toml")
    assert table["difftap.1"].relaxed_nm == 150
    assert decks.confirm(table) == []


def test_unknown_layer_raises(tmp_path):
    text = (CASES / "rules_relaxed_at_kit.toml").read_text().replace('"difftap"', '"difftab"')
    (tmp_path / "table.toml").write_text(text)
    with pytest.raises(RuleTableError, match="unknown layer 'difftab'"):
        rules.load(tmp_path / "table.toml")


# DECK FILES
def test_missing_deck_fails(tmp_path):
    table = rules.load(CASES / "rules_relaxed_at_kit.toml")
    with pytest.raises(DeckError, match="deck file not found"):
        decks.confirm(table, {"sky130A.lydrc": tmp_path / "sky130A.lydrc"})
    with pytest.raises(DeckError, match="deck file not found"):
        decks.read("sky130A.tech", tmp_path / "sky130A.tech")


def test_unknown_deck_name_fails():
    with pytest.raises(DeckError, match="unknown deck 'nokit.lydrc'"):
        decks.read("nokit.lydrc")


@pytest.mark.parametrize("case, text", [
    ("rules_garbled.lydrc", "script line 3: cannot read the output call"),
    ("rules_no_outputs.lydrc", "no rules found"),
    ("rules_cut.lydrc", "cannot read the KLayout deck"),
    ("rules_no_drc.tech", "no complete drc section"),
    ("rules_unknown_keyword.tech", "unknown drc keyword 'bogus'"),
    ("rules_wrong_scale.tech", "drc scalefactor is 1, expected 10"),
])
def test_garbled_deck_raises(case, text):
    with pytest.raises(DeckError, match=text):
        decks.read("", CASES / case)


def test_magic_values():
    found = decks.read("", CASES / "rules_magic_small.tech")
    assert found == {
        ("nwell.1", "N-well width < %d (nwell.1)"): 0.84,
        ("licon.5a", "N-diffusion overlap of N-diffusion contact < %d (licon.5a)"): 0.04,
        ("li.6", "Local interconnect minimum area < %a (li.6)"): 0.0561,
        ("capm.7", "MiM cap must be rectangular (capm.7)"): None,
        ("licon.16", "All taps must be contacted (licon.16)"): None,
    }


def test_klayout_copper_flow_rules_left_out():
    found = decks.read("sky130A.lydrc")
    names = {name for name, _ in found}
    assert "via.1a" in names and "via.11" not in names and "via1.14" not in names
    assert found[("li.6", "li.6 : min. li area : 0.0561um²")] == 0.0561


def test_area_rule_has_no_length():
    with pytest.raises(rules.RuleTableError, match="li.6 is an area"):
        rules.relaxed("li.6")
