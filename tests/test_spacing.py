from pathlib import Path

import pytest

from hewfet import rules
from hewfet.checks.spacing import DERIVED, MEASURES, SpacingError, check, check_or_raise
from hewfet.geometry import Cell, Polygon, Rect
from hewfet.rules import Rule, RuleTableError

CASES = Path(__file__).parent / "cases"
TABLE = rules.load()

# Drawn layers that make up each derived layer where one rectangle is drawn on all of them
DRAW = {
    "gate": ("poly", "diff"),
    "pdiff": ("diff", "psdm"),
    "ndiff": ("diff", "nsdm"),
    "ntap": ("tap", "nsdm"),
    "ptap": ("tap", "psdm"),
    "difftap": ("diff",),
    "diffcon": ("licon1", "diff"),
    "tapcon": ("licon1", "tap"),
    "polycon": ("licon1", "poly"),
    "npsdm": ("nsdm",),
}


def named(kind, two_layer=None):
    found = []
    for key, rule in TABLE.items():
        if rule.kind != kind:
            continue
        if two_layer is not None and two_layer != bool(rule.other and rule.other != rule.layer):
            continue
        found.append(key)
    return found


def relaxed(key):
    return TABLE[key].relaxed_nm


def draw(cell, layer, x0, y0, x1, y1):
    for drawn in DRAW.get(layer, (layer,)):
        cell.rect(drawn, x0, y0, x1, y1)


def measured(key, cell):
    return check(cell, {key: TABLE[key]})


def passes(key, cell):
    assert measured(key, cell) == []


def fails(key, cell):
    found = measured(key, cell)
    assert found, f"{key} was not reported"
    for violation in found:
        assert violation.rule == TABLE[key].name
        assert violation.message.startswith(TABLE[key].name)
        assert violation.relaxed_um == TABLE[key].relaxed_um
    return found


# ALL RULES
def test_every_kind_is_measured():
    assert set(MEASURES) == rules.KINDS


def test_table_runs_on_empty_cell():
    assert check(Cell("empty")) == []


def test_derived_layers_are_all_drawable():
    assert set(DRAW) == set(DERIVED)


def test_derived_layers_match_the_loader():
    assert set(DERIVED) == set(rules.DERIVED)


# WIDTH
@pytest.mark.parametrize("vertical", [True, False], ids=["vertical", "horizontal"])
@pytest.mark.parametrize("key", named("width"))
def test_width(key, vertical):
    value = relaxed(key)
    for width, check_passes in ((value, True), (value - 5, False)):
        cell = Cell("width")
        length = 4 * value
        if vertical:
            draw(cell, TABLE[key].layer, 0, 0, width, length)
        else:
            draw(cell, TABLE[key].layer, 0, 0, length, width)
        if check_passes:
            passes(key, cell)
        else:
            [violation] = fails(key, cell)
            assert violation.measured_um == pytest.approx((value - 5) / 1000)


# SPACING ON ONE LAYER
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("key", named("spacing", two_layer=False))
def test_spacing_same_layer(key, axis):
    value = relaxed(key)
    size = max(value, 500)
    for gap, check_passes in ((value, True), (value - 5, False)):
        cell = Cell("space")
        layer = TABLE[key].layer
        draw(cell, layer, 0, 0, size, size)
        if axis == "x":
            draw(cell, layer, size + gap, 0, 2 * size + gap, size)
        else:
            draw(cell, layer, 0, size + gap, size, 2 * size + gap)
        if check_passes:
            passes(key, cell)
        else:
            [violation] = fails(key, cell)
            assert violation.measured_um == pytest.approx((value - 5) / 1000)


@pytest.mark.parametrize("key", [key for key in named("spacing", two_layer=False) if relaxed(key) % 25 == 0])
def test_spacing_corner_to_corner(key):
    # A 3-4-5 offset puts the corners exactly the relaxed value apart
    value = relaxed(key)
    dx, dy = 3 * value // 5, 4 * value // 5
    layer = TABLE[key].layer
    for shift, check_passes in ((0, True), (5, False)):
        cell = Cell("corner")
        draw(cell, layer, 0, 0, 500, 500)
        draw(cell, layer, 500 + dx - shift, 500 + dy, 1000 + dx, 1000 + dy)
        if check_passes:
            passes(key, cell)
        else:
            fails(key, cell)


@pytest.mark.parametrize("key", named("spacing", two_layer=False))
def test_spacing_notch(key):
    value = relaxed(key)
    arm = max(value, 500)
    drawn = DRAW.get(TABLE[key].layer, (TABLE[key].layer,))
    for gap, check_passes in ((value, True), (value - 5, False)):
        cell = Cell("notch")
        right = 2 * arm + gap
        cell.add(Polygon(drawn[0], ((0, 0), (right, 0), (right, 2 * arm), (arm + gap, 2 * arm),
                                    (arm + gap, arm), (arm, arm), (arm, 2 * arm), (0, 2 * arm))))
        for extra in drawn[1:]:
            cell.rect(extra, 0, 0, right, 2 * arm)
        if check_passes:
            passes(key, cell)
        else:
            [violation] = fails(key, cell)
            assert violation.measured_um == pytest.approx((value - 5) / 1000)


# SPACING BETWEEN TWO LAYERS
PLACES = {
    "layer left of other": lambda size, gap: ((0, 0), (size + gap, 0)),
    "other left of layer": lambda size, gap: ((size + gap, 0), (0, 0)),
    "layer below other": lambda size, gap: ((0, 0), (0, size + gap)),
    "other below layer": lambda size, gap: ((0, size + gap), (0, 0)),
}


def pair_cell(key, gap, place):
    size = 600
    (lx, ly), (ox, oy) = PLACES[place](size, gap)
    cell = Cell("pair")
    draw(cell, TABLE[key].layer, lx, ly, lx + size, ly + size)
    draw(cell, TABLE[key].other, ox, oy, ox + size, oy + size)
    return cell


@pytest.mark.parametrize("place", PLACES)
@pytest.mark.parametrize("key", named("spacing", two_layer=True))
def test_spacing_two_layers(key, place):
    value = relaxed(key)
    passes(key, pair_cell(key, value, place))
    [violation] = fails(key, pair_cell(key, value - 5, place))
    assert violation.measured_um == pytest.approx((value - 5) / 1000)


@pytest.mark.parametrize("place", PLACES)
@pytest.mark.parametrize("key", named("spacing", two_layer=True))
def test_spacing_two_layers_abutting(key, place):
    [violation] = fails(key, pair_cell(key, 0, place))
    assert violation.measured_um == 0


@pytest.mark.parametrize("key", [key for key in named("spacing", two_layer=True)
                                 if {TABLE[key].layer, TABLE[key].other} != {"poly", "diff"}])
def test_spacing_two_layers_overlapping(key):
    # polycon excludes difftap by definition, so an overlap there shows as abutment
    fails(key, pair_cell(key, -100, "layer left of other"))


def transistor(vertical, width=420, length=150, endcap=150, source=400):
    """One transistor; returns the cell and the gate box."""
    cell = Cell("transistor")
    if vertical:
        gate = (source, 0, source + length, width)
        cell.rect("diff", 0, 0, 2 * source + length, width)
        cell.rect("poly", source, -endcap, source + length, width + endcap)
    else:
        gate = (0, source, width, source + length)
        cell.rect("diff", 0, 0, width, 2 * source + length)
        cell.rect("poly", -endcap, source, width + endcap, source + length)
    cell.rect("nsdm", -200, -200, 2000, 2000)
    return cell, gate


def centred(middle, size):
    low = (middle - size // 2) // 5 * 5
    return low, low + size


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_licon_to_gate_in_a_transistor(side):
    value = relaxed("licon.11")
    size = relaxed("licon.1")
    for gap, check_passes in ((value, True), (value - 5, False)):
        cell, (x0, y0, x1, y1) = transistor(vertical=side in ("left", "right"))
        across = centred((y0 + y1) // 2, size) if side in ("left", "right") else centred((x0 + x1) // 2, size)
        if side == "left":
            cell.rect("licon1", x0 - gap - size, across[0], x0 - gap, across[1])
        elif side == "right":
            cell.rect("licon1", x1 + gap, across[0], x1 + gap + size, across[1])
        elif side == "below":
            cell.rect("licon1", across[0], y0 - gap - size, across[1], y0 - gap)
        else:
            cell.rect("licon1", across[0], y1 + gap, across[1], y1 + gap + size)
        if check_passes:
            passes("licon.11", cell)
        else:
            [violation] = fails("licon.11", cell)
            assert violation.measured_um == pytest.approx((value - 5) / 1000)


@pytest.mark.parametrize("vertical", [True, False], ids=["vertical", "horizontal"])
def test_gate_is_not_a_poly_to_diff_spacing_error(vertical):
    cell, _ = transistor(vertical)
    passes("poly.4", cell)


@pytest.mark.parametrize("order", ["ndiff first", "nwell first"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_ndiff_to_nwell(order, axis):
    value = relaxed("difftap.9")
    for gap, check_passes in ((value, True), (value - 5, False)):
        cell = Cell("well")
        boxes = [(0, 0, 420, 420), (420 + gap, 0, 1500 + gap, 420)]
        if axis == "y":
            boxes = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
        if order == "nwell first":
            boxes.reverse()
        draw(cell, "ndiff", *boxes[0])
        cell.rect("nwell", *boxes[1])
        if check_passes:
            passes("difftap.9", cell)
        else:
            fails("difftap.9", cell)


def test_ndiff_inside_nwell():
    cell = Cell("well")
    cell.rect("nwell", 0, 0, 2000, 2000)
    draw(cell, "ndiff", 500, 500, 1000, 1000)
    [violation] = fails("difftap.9", cell)
    assert "ndiff overlaps nwell" in violation.message


# ENCLOSURE
def enclosed(key, margins, size=170):
    left, right, bottom, top = margins
    cell = Cell("enclosure")
    draw(cell, TABLE[key].layer, 0, 0, size, size)
    draw(cell, TABLE[key].other, -left, -bottom, size + right, size + top)
    return cell


@pytest.mark.parametrize("key", named("enclosure"))
def test_enclosure(key):
    value = relaxed(key)
    passes(key, enclosed(key, (value,) * 4))
    for side in range(4):
        margins = [value] * 4
        margins[side] = value - 5
        [violation] = fails(key, enclosed(key, margins))
        assert violation.measured_um == pytest.approx((value - 5) / 1000)


@pytest.mark.parametrize("key", named("enclosure") + named("opposite"))
def test_enclosure_needs_the_shape_inside(key):
    # A derived layer cut from its own encloser (diffcon from diff) is never
    # outside it, and a cut hanging off the edge shows as zero enclosure instead.
    value = relaxed(key)
    derived_from_other = TABLE[key].other in DRAW.get(TABLE[key].layer, ())
    found = fails(key, enclosed(key, (-5, value, value, value)))
    assert derived_from_other or any("not inside" in violation.message for violation in found)

    cell = Cell("outside")
    draw(cell, TABLE[key].layer, 0, 0, 170, 170)
    draw(cell, TABLE[key].other, 2000, 0, 3000, 1000)
    found = fails(key, cell)
    assert derived_from_other or any("not inside" in violation.message for violation in found)

    cell = Cell("alone")
    draw(cell, TABLE[key].layer, 0, 0, 170, 170)
    fails(key, cell)


def test_licon_hanging_off_diff():
    cell = Cell("hang")
    cell.rect("diff", 0, 0, 1000, 1000)
    cell.rect("licon1", -50, 400, 120, 570)
    fails("licon.5a", cell)


# OPPOSITE
@pytest.mark.parametrize("key", named("opposite"))
def test_opposite(key):
    value = relaxed(key)
    short = value - 5
    passes(key, enclosed(key, (value, value, 0, 0)))
    passes(key, enclosed(key, (0, 0, value, value)))
    passes(key, enclosed(key, (short, short, value, value)))
    passes(key, enclosed(key, (value, value, short, short)))
    for margins in ((value, short, 0, 0), (short, value, 0, 0), (0, 0, value, short), (0, 0, short, value),
                    (value, short, short, value), (short, value, value, short)):
        [violation] = fails(key, enclosed(key, margins))
        assert violation.measured_um == pytest.approx(short / 1000)


# EXTENSION
@pytest.mark.parametrize("end", ["first", "second"])
@pytest.mark.parametrize("vertical", [True, False], ids=["vertical", "horizontal"])
def test_poly_endcap(vertical, end):
    value = relaxed("poly.8")
    for endcap, check_passes in ((value, True), (value - 5, False)):
        cell = Cell("endcap")
        if vertical:
            cell.rect("diff", 0, 0, 950, 420)
            low, high = (-endcap, 420 + value) if end == "first" else (-value, 420 + endcap)
            cell.rect("poly", 400, low, 550, high)
        else:
            cell.rect("diff", 0, 0, 420, 950)
            low, high = (-endcap, 420 + value) if end == "first" else (-value, 420 + endcap)
            cell.rect("poly", low, 400, high, 550)
        if check_passes:
            passes("poly.8", cell)
        else:
            [violation] = fails("poly.8", cell)
            assert violation.measured_um == pytest.approx((value - 5) / 1000)


@pytest.mark.parametrize("end", ["first", "second"])
@pytest.mark.parametrize("vertical", [True, False], ids=["vertical", "horizontal"])
def test_source_drain_length(vertical, end):
    value = relaxed("poly.7")
    for reach, check_passes in ((value, True), (value - 5, False)):
        cell = Cell("source")
        near, far = (reach, value) if end == "first" else (value, reach)
        if vertical:
            cell.rect("diff", 0, 0, near + 150 + far, 420)
            cell.rect("poly", near, -150, near + 150, 570)
        else:
            cell.rect("diff", 0, 0, 420, near + 150 + far)
            cell.rect("poly", -150, near, 570, near + 150)
        if check_passes:
            passes("poly.7", cell)
        else:
            [violation] = fails("poly.7", cell)
            assert violation.measured_um == pytest.approx((value - 5) / 1000)


def test_poly_inside_diff_has_no_endcap():
    cell = Cell("island")
    cell.rect("diff", 0, 0, 1000, 1000)
    cell.rect("poly", 400, 200, 550, 800)
    fails("poly.8", cell)


def test_poly_covering_diff_has_no_source():
    cell = Cell("cover")
    cell.rect("diff", 0, 0, 400, 400)
    cell.rect("poly", -200, -200, 600, 600)
    fails("poly.7", cell)


# EXACT
@pytest.mark.parametrize("key", named("exact"))
def test_exact(key):
    value = relaxed(key)
    layer = TABLE[key].layer
    cell = Cell("cut")
    draw(cell, layer, 0, 0, value, value)
    passes(key, cell)
    for width, height, wrong in ((value - 5, value, value - 5), (value, value - 5, value - 5),
                                 (value + 5, value, value + 5), (value - 5, value - 5, value - 5)):
        cell = Cell("cut")
        draw(cell, layer, 0, 0, width, height)
        [violation] = fails(key, cell)
        assert violation.measured_um == pytest.approx(wrong / 1000)


@pytest.mark.parametrize("key", named("exact"))
def test_exact_overlapping_cuts(key):
    value = relaxed(key)
    cell = Cell("cuts")
    draw(cell, TABLE[key].layer, 0, 0, value, value)
    shift = value // 2 // 5 * 5
    draw(cell, TABLE[key].layer, shift, shift, value + shift, value + shift)
    fails(key, cell)


# AREA
def sides(area_nm2):
    best = None
    for width in range(5, int(area_nm2 ** 0.5) + 5, 5):
        if area_nm2 % width == 0 and (area_nm2 // width) % 5 == 0:
            best = (width, area_nm2 // width)
    assert best, f"{area_nm2} nm^2 has no rectangle on the 5 nm grid"
    return best


@pytest.mark.parametrize("key", named("area"))
def test_area(key):
    area = round(TABLE[key].relaxed_um * 1_000_000)
    width, height = sides(area)
    layer = TABLE[key].layer
    cell = Cell("area")
    draw(cell, layer, 0, 0, width, height)
    passes(key, cell)
    cell = Cell("area")
    draw(cell, layer, 0, 0, width, height - 5)
    [violation] = fails(key, cell)
    assert violation.measured_um == pytest.approx(width * (height - 5) / 1e6)


@pytest.mark.parametrize("key", named("area"))
def test_area_one_grid_square_short(key):
    area = round(TABLE[key].relaxed_um * 1_000_000)
    width, height = sides(area)
    drawn = DRAW.get(TABLE[key].layer, (TABLE[key].layer,))
    cell = Cell("area")
    cell.add(Polygon(drawn[0], ((0, 0), (width, 0), (width, height - 5), (width - 5, height - 5),
                                (width - 5, height), (0, height))))
    [violation] = fails(key, cell)
    assert violation.measured_um == pytest.approx((area - 25) / 1e6)


def test_area_counts_merged_shapes():
    area = round(TABLE["li.6"].relaxed_um * 1_000_000)
    width, height = sides(area)
    cell = Cell("area")
    cell.rect("li1", 0, 0, width, height // 2 // 5 * 5)
    cell.rect("li1", 0, height // 2 // 5 * 5, width, height)
    passes("li.6", cell)


# DEVICE
@pytest.mark.parametrize("vertical", [True, False], ids=["vertical", "horizontal"])
def test_transistor_width(vertical):
    value = relaxed("difftap.2")
    cell, _ = transistor(vertical, width=value)
    passes("difftap.2", cell)
    cell, _ = transistor(vertical, width=value - 5)
    [violation] = fails("difftap.2", cell)
    assert violation.measured_um == pytest.approx((value - 5) / 1000)


def test_transistor_width_is_not_the_length():
    # A long channel must not be taken for the width
    value = relaxed("difftap.2")
    cell, _ = transistor(True, width=value - 5, length=value + 500)
    fails("difftap.2", cell)
    cell, _ = transistor(True, width=value, length=150)
    passes("difftap.2", cell)


def test_bent_gate_cannot_be_measured():
    cell = Cell("bent")
    cell.rect("diff", 0, 0, 1000, 1000)
    cell.add(Polygon("poly", ((400, -200), (550, -200), (550, 600), (1200, 600), (1200, 750), (400, 750))))
    [violation] = fails("difftap.2", cell)
    assert "not a rectangle" in violation.message


def test_poly_ending_inside_diff():
    cell = Cell("tip")
    cell.rect("diff", 0, 0, 1000, 1000)
    cell.rect("poly", 400, -200, 550, 700)
    fails("difftap.2", cell)


# PINS
def test_pin_shapes_are_measured():
    value = relaxed("m1.2")
    cell = Cell("pins")
    cell.rect("met1", 0, 0, 500, 500)
    cell.pin("A", Rect("met1", 500 + value - 5, 0, 1000, 500))
    fails("m1.2", cell)
    cell = Cell("pins")
    cell.rect("met1", 0, 0, 500, 500)
    cell.pin("A", Rect("met1", 500 + value, 0, 1000, 500))
    passes("m1.2", cell)


# RULE TABLE
# The loader and the checker both refuse these; either may be first.
def test_unknown_layer():
    with pytest.raises(RuleTableError, match=r"li\.1: unknown layer 'locali'"):
        check(Cell("empty"), rules.load(CASES / "spacing_unknown_layer.toml"))


def test_unknown_other_layer():
    with pytest.raises(RuleTableError, match=r"m1\.4: unknown other 'metal1'"):
        check(Cell("empty"), rules.load(CASES / "spacing_unknown_other.toml"))


def test_enclosure_without_other_layer():
    with pytest.raises(RuleTableError, match=r"m1\.4: .*enclosure.* needs"):
        check(Cell("empty"), rules.load(CASES / "spacing_missing_other.toml"))


def test_garbled_table():
    with pytest.raises(RuleTableError, match="cannot read the rule table"):
        check(Cell("empty"), rules.load(CASES / "spacing_garbled.toml"))


def rule(kind="width", layer="li1", other="", relaxed_um=0.17):
    return Rule("x.1", "sky130A.lydrc", "x.1 : made up", kind, layer, other, 0.17, relaxed_um)


@pytest.mark.parametrize("made, message", [
    (rule(layer="locali"), r"rule x\.1: unknown layer 'locali'"),
    (rule(kind="spacing", other="metal1"), r"rule x\.1: unknown other 'metal1'"),
    (rule(kind="enclosure", layer="mcon"), r"rule x\.1: kind enclosure needs an other layer"),
    (rule(other="met1"), r"rule x\.1: kind width takes no other layer"),
    (rule(kind="extension", layer="li1", other="gate"), r"rule x\.1: an extension rule"),
    (rule(kind="device", layer="diff"), r"rule x\.1: a device rule"),
    (rule(relaxed_um=0.1725), r"rule x\.1: relaxed value"),
    (rule(relaxed_um=0.172), r"rule x\.1: relaxed value .* off the 5 nm grid"),
], ids=["layer", "other", "no other", "extra other", "extension", "device", "between nm", "off grid"])
def test_checker_refuses_bad_rule(made, message):
    cell = Cell("one")
    cell.rect("li1", 0, 0, 500, 500)
    with pytest.raises(RuleTableError, match=message):
        check(cell, {"x.1": made})


def test_unknown_kind():
    rule = Rule("li.9", "sky130A.lydrc", "li.9 : density", "density", "li1", "", 0.1, 0.1)
    with pytest.raises(RuleTableError, match=r"rule li\.9: the spacing check cannot measure kind 'density'"):
        check(Cell("empty"), {"li.9": rule})


def test_empty_table():
    with pytest.raises(RuleTableError):
        check(Cell("empty"), {})


# REPORT
def test_check_or_raise_lists_every_violation():
    value = relaxed("li.3")
    cell = Cell("hewfet_inv_1")
    cell.rect("li1", 0, 0, 500, 500)
    cell.rect("li1", 500 + value - 5, 0, 1000, 500)
    cell.rect("met1", 0, 2000, relaxed("m1.1") - 5, 3000)
    check_or_raise(Cell("empty"))
    with pytest.raises(SpacingError) as error:
        check_or_raise(cell)
    text = str(error.value)
    assert text.startswith("cell hewfet_inv_1:")
    assert "li.3 at" in text and "m1.1 at" in text


def test_violation_reports_location_and_values():
    value = relaxed("m1.1")
    cell = Cell("place")
    cell.rect("met1", 1000, 2000, 1000 + value - 5, 3000)
    [violation] = measured("m1.1", cell)
    assert violation.relaxed_um == TABLE["m1.1"].relaxed_um
    assert violation.measured_um == pytest.approx((value - 5) / 1000)
    assert violation.location[0] == pytest.approx((1000 + (value - 5) / 2) / 1000, abs=0.001)
    assert 2.0 <= violation.location[1] <= 3.0
    assert "m1.1" in violation.message and f"{(value - 5) / 1000:.3f}" in violation.message
