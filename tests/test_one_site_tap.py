import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from hewfet import cells
from hewfet.floorplan import SITE_WIDTH, frame
from hewfet.geometry import Cell
from hewfet.rules import relaxed

STUDY = Path(__file__).resolve().parents[1] / "benches" / "study" / "one_site_tap.py"
spec = importlib.util.spec_from_file_location("one_site_tap", STUDY)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def violation(rule: str, value):
    return SimpleNamespace(rule=rule, measured_um=value)


# LEAST VALUE
@pytest.mark.parametrize("values", [(0.29, 0.19), (0.19, 0.29)], ids=["falling", "rising"])
def test_grouped_keeps_the_least_value(values):
    found = study.grouped("s", "c", [violation("difftap.3", value) for value in values], {"difftap.3": 0.3})
    assert [(f.rule, f.count, f.measured_um) for f in found] == [("difftap.3", 2, 0.19)]


# EDGE INSET
def probe(gap: int) -> Cell:
    cell = Cell("probe")
    frame(cell, 1, implants="none")
    cell.rect("li1", gap, 1000, gap + 170, 1500)
    return cell


def test_inset_catches_li1_one_step_inside_the_limit():
    half = relaxed("li.3") // 2
    found = study.inset(probe(half - 5))
    assert [(f.rule, f.measured_um) for f in found] == [("li.3 / 2 (li1)", (half - 5) / 1000)]


def test_inset_passes_li1_at_the_limit():
    assert study.inset(probe(relaxed("li.3") // 2)) == []


def test_inset_refuses_a_layer_without_a_rule(monkeypatch):
    cell = probe(200)
    cell.rect("met2", 100, 1000, 300, 1500)
    monkeypatch.delitem(study.INSET_RULES, "met2")
    with pytest.raises(study.StudyError, match="no inset rule"):
        study.inset(cell)


# OUTLINE, AGAINST THE HAND FIGURES
def test_inset_candidate_is_site_less_relaxed_spacing():
    measured = study.outline(study.one_site(study.VARIANTS[0]))
    assert measured["tap"] == SITE_WIDTH - relaxed("difftap.3") == 160
    assert measured["to_edge"] == relaxed("difftap.3") // 2 == 150


def test_present_tap_outline():
    measured = study.outline(cells.build("hewfet_tap_1"))
    assert (measured["sites"], measured["tap"], measured["to_edge"], measured["mcons"]) == (2, 280, 320, 2)


def test_outline_needs_two_taps():
    with pytest.raises(study.StudyError, match="0 tap shapes, not 2"):
        study.outline(probe(200))


# BROKEN INPUTS
def test_missing_klayout_report_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no KLayout report"):
        study.klayout_distances(tmp_path / "main.lyrdb")


def test_garbled_klayout_report_fails(tmp_path):
    path = tmp_path / "main.lyrdb"
    path.write_text("<report-database><categories><category>")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.klayout_distances(path)


def test_report_without_checks_fails():
    with pytest.raises(study.StudyError, match="no checks"):
        study.kit_findings({}, Path("."), probe(200))


def test_item_that_did_not_run_fails():
    items = [{"name": "probe/drc", "status": "error", "text": "crashed"}]
    report = {"checks": {check: {"items": items} for check in ("drc", "abutment", "lvs", "lef")}}
    with pytest.raises(study.StudyError, match="did not run: error crashed"):
        study.kit_findings(report, Path("."), probe(200))
