import pytest

from hewfet.checks import spacing
from hewfet.geometry import GeometryError, Rect
from hewfet.pcells import fet, tap, via_stack
from hewfet.rules import relaxed

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
MODELS = (NMOS, PMOS)
CUT = 170


def layer_shapes(cell, name):
    return [shape for shape in cell.shapes if shape.layer == name]


def cuts_in(cell, strap, cut="licon1"):
    return [shape for shape in layer_shapes(cell, cut) if strap.contains(shape)]


def nodes(cell):
    return [strap for net in ("S", "D") for strap in cell.terminals.get(net, [])]


def messages(cell):
    return [violation.message for violation in spacing.check(cell)]


# FETS
@pytest.mark.parametrize("model", MODELS)
def test_fet_065_has_two_licons_per_strip_at_relaxed_pitch(model):
    cell = fet("m", model, 650)
    pitch = CUT + relaxed("licon.2")
    for strap in nodes(cell):
        cuts = sorted(cuts_in(cell, strap), key=lambda cut: cut.y0)
        assert len(cuts) == 2
        assert cuts[1].y0 - cuts[0].y0 == pitch
        assert cuts[0].x0 == cuts[1].x0


@pytest.mark.parametrize("model", MODELS)
def test_fet_042_has_one_licon_per_strip(model):
    cell = fet("m", model, 420)
    for strap in nodes(cell):
        assert len(cuts_in(cell, strap)) == 1


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_fet_terminals(model, fingers):
    cell = fet("m", model, 650, fingers=fingers)
    assert set(cell.terminals) == {"S", "D", "gate:G"}
    assert len(cell.terminals["gate:G"]) == fingers
    assert len(cell.terminals["S"]) == fingers // 2 + 1
    assert len(cell.terminals["D"]) == (fingers + 1) // 2
    assert len(nodes(cell)) == fingers + 1

    # Source and drain alternate from left to right
    order = sorted(((strap.x0, net) for net in ("S", "D") for strap in cell.terminals[net]))
    assert [net for _, net in order] == ["S", "D", "S", "D"][:fingers + 1]

    diff = layer_shapes(cell, "diff")
    assert len(diff) == 1 and diff[0].height == 650
    for gate in cell.terminals["gate:G"]:
        assert gate.layer == "poly" and gate.width == 150
        assert gate.y0 == -relaxed("poly.8") and gate.y1 == 650 + relaxed("poly.8")


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("width", [650, 1000])
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_fet_every_node_has_two_licons(model, width, fingers):
    cell = fet("m", model, width, fingers=fingers)
    for strap in nodes(cell):
        assert len(cuts_in(cell, strap)) >= 2, strap


def test_fet_implant_and_well():
    n, p = fet("n", NMOS, 650), fet("p", PMOS, 650)
    assert layer_shapes(n, "nsdm") and not layer_shapes(n, "psdm") and not layer_shapes(n, "nwell")
    assert layer_shapes(p, "psdm") and layer_shapes(p, "nwell") and not layer_shapes(p, "nsdm")
    bare = fet("p", PMOS, 650, implants=False)
    assert not any(layer_shapes(bare, name) for name in ("nsdm", "psdm", "nwell"))


def test_fet_long_gate():
    cell = fet("m", NMOS, 650, l=350)
    assert [gate.width for gate in cell.terminals["gate:G"]] == [350]


@pytest.mark.parametrize("model", MODELS)
def test_fet_width_below_minimum_raises(model):
    with pytest.raises(GeometryError, match="W 415 nm is below the minimum 420 nm"):
        fet("m", model, 415)


@pytest.mark.parametrize("model", MODELS)
def test_fet_length_below_minimum_raises(model):
    with pytest.raises(GeometryError, match="L 145 nm is below the minimum 150 nm"):
        fet("m", model, 650, l=145)


def test_fet_at_minimum_w_and_l_builds():
    cell = fet("m", NMOS, 420, l=150)
    assert cell.terminals["gate:G"][0].width == 150


def test_fet_unknown_model_raises():
    with pytest.raises(GeometryError, match="unknown device model"):
        fet("m", "nokit_nfet", 650)


# VIA STACKS
@pytest.mark.parametrize("vertical", [False, True])
def test_via_stack_li1_to_met2_has_two_cuts_per_level(vertical):
    cell = via_stack("v", "li1", "met2", vertical=vertical)
    assert len(layer_shapes(cell, "mcon")) == 2
    assert len(layer_shapes(cell, "via")) == 2
    assert not layer_shapes(cell, "licon1")
    assert set(cell.terminals) == {"li1", "met1", "met2"}
    li1, met1, met2 = (cell.terminals[name][0] for name in ("li1", "met1", "met2"))
    for cut in layer_shapes(cell, "mcon"):
        assert li1.contains(cut) and met1.contains(cut)
    for cut in layer_shapes(cell, "via"):
        assert met1.contains(cut) and met2.contains(cut)


@pytest.mark.parametrize("vertical", [False, True])
def test_via_stack_cut_spacing(vertical):
    cell = via_stack("v", "li1", "met2", vertical=vertical)
    for cut, rule in (("mcon", "ct.2"), ("via", "via.2")):
        first, second = sorted(layer_shapes(cell, cut), key=lambda shape: (shape.x0, shape.y0))
        gap = second.y0 - first.y1 if vertical else second.x0 - first.x1
        assert gap >= relaxed(rule)


def test_via_stack_three_cuts():
    cell = via_stack("v", "li1", "met2", count=3)
    assert len(layer_shapes(cell, "mcon")) == 3
    assert len(layer_shapes(cell, "via")) == 3


def test_via_stack_single_cut_raises():
    with pytest.raises(GeometryError, match="two cuts at least"):
        via_stack("v", "li1", "met2", count=1)


@pytest.mark.parametrize("bottom, top", [("met2", "li1"), ("li1", "li1"), ("nwell", "met1")])
def test_via_stack_bad_layers_raise(bottom, top):
    with pytest.raises(GeometryError):
        via_stack("v", bottom, top)


# TAPS
@pytest.mark.parametrize("kind, implant, well", [("p", "psdm", False), ("n", "nsdm", True)])
@pytest.mark.parametrize("width", [280, 700])
def test_tap(kind, implant, well, width):
    cell = tap("t", kind, width)
    body = layer_shapes(cell, "tap")
    assert len(body) == 1 and body[0].width == width
    strap = cell.terminals["li1"][0]
    cuts = cuts_in(cell, strap)
    assert len(cuts) == 2 and all(body[0].contains(cut) for cut in cuts)
    assert layer_shapes(cell, implant)
    assert not layer_shapes(cell, "psdm" if implant == "nsdm" else "nsdm")
    assert bool(layer_shapes(cell, "nwell")) == well


def test_tap_contacts_run_in_a_row_when_wide():
    row = cuts_in(tap("t", "p", 700), Rect("li1", -1000, -1000, 2000, 2000))
    column = cuts_in(tap("t", "p", 280), Rect("li1", -1000, -1000, 2000, 2000))
    assert row[0].y0 == row[1].y0
    assert column[0].x0 == column[1].x0


def test_tap_unknown_kind_raises():
    with pytest.raises(GeometryError, match="tap type is n or p"):
        tap("t", "x", 280)


def test_tap_single_contact_raises():
    with pytest.raises(GeometryError, match="two contacts at least"):
        tap("t", "p", 280, contacts=1)


def test_tap_too_narrow_raises():
    narrow = CUT + 2 * relaxed("licon.5a") - 5
    with pytest.raises(GeometryError, match="holds no two contacts"):
        tap("t", "p", narrow)


# RELAXED RULES ON STANDALONE PCELLS

FETS = [(model, width, fingers) for model in MODELS for width in (420, 650, 1000) for fingers in (1, 2, 3)]


@pytest.mark.parametrize("model, width, fingers", FETS)
def test_fet_passes_relaxed_rules(model, width, fingers):
    assert messages(fet("m", model, width, fingers=fingers)) == []


@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("bottom, top", [("li1", "met2"), ("li1", "met1"), ("met1", "met2")])
def test_via_stack_passes_relaxed_rules(bottom, top, vertical):
    assert messages(via_stack("v", bottom, top, vertical=vertical)) == []


TAPS = [("p", 280), ("p", 700), ("n", 280), ("n", 700)]


@pytest.mark.parametrize("kind, width", TAPS)
def test_tap_passes_relaxed_rules(kind, width):
    assert messages(tap("t", kind, width)) == []


def test_relaxed_rule_check_catches_broken_fet():
    cell = fet("m", NMOS, 650)
    assert messages(cell) == []
    first = min(layer_shapes(cell, "licon1"), key=lambda cut: (cut.x0, cut.y0))
    top = first.y0 - relaxed("licon.2") + 5
    cell.rect("licon1", first.x0, top - CUT, first.x1, top)
    assert any(message.startswith("licon.2") and "0.185 um" in message for message in messages(cell))



@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("width, count", [(625, 1), (630, 2), (985, 2), (990, 3)])
def test_fet_licons_fill_the_strip_to_licon_5a(model, width, count):
    cell = fet("m", model, width, fingers=2)
    for strap in nodes(cell):
        assert len(cuts_in(cell, strap)) == count
    assert messages(cell) == []
