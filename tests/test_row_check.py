import pytest

from hewfet.checks.spacing import check_in_row
from hewfet.geometry import Cell, GeometryError, Rect
from hewfet.rules import load, relaxed

WIDTH, HEIGHT = 920, 5440


def slice_with(*shapes) -> Cell:
    cell = Cell("demo")
    cell.boundary = Rect("prBoundary", 0, 0, WIDTH, HEIGHT)
    for shape in shapes:
        cell.add(shape)
    return cell


def rules(*names):
    table = load()
    return {name: table[name] for name in names}


def test_strip_whole_only_with_mirrored_bit():
    # an nsdm strip 0.19 um tall on the bottom edge is 0.38 um once the bit below is mirrored
    half = relaxed("nsdm.1") // 2
    cell = slice_with(Rect("nsdm", 0, -half, WIDTH, half))
    assert check_in_row(cell, rules("nsdm.1")) == []


def test_strip_short_of_edge_fails():
    # one grid step short of the edge, the strip and its mirror image stay apart
    half = relaxed("nsdm.1") // 2
    cell = slice_with(Rect("nsdm", 0, 5, WIDTH, half))
    found = check_in_row(cell, rules("nsdm.1"))
    assert found and all(v.rule == "nsdm.1" for v in found)


@pytest.mark.parametrize("side", ["left", "right"])
def test_shape_near_side_meets_neighbour(side):
    # li1 at 0.09 um from a side is 0.18 um from the neighbour's copy, under the relaxed 0.19 um
    inset = relaxed("li.3") // 2 - 5
    x0 = inset if side == "left" else WIDTH - inset - 170
    cell = slice_with(Rect("li1", x0, 2000, x0 + 170, 2500))
    found = check_in_row(cell, rules("li.3"))
    assert any(v.rule == "li.3" for v in found)


@pytest.mark.parametrize("side", ["left", "right"])
def test_shape_at_half_spacing_passes(side):
    inset = relaxed("li.3") // 2
    x0 = inset if side == "left" else WIDTH - inset - 170
    cell = slice_with(Rect("li1", x0, 2000, x0 + 170, 2500))
    assert check_in_row(cell, rules("li.3")) == []


def test_flipped_neighbour_is_checked():
    # near the left side only at the bottom: a plain copy puts its twin 0.18 um away,
    # the flipped copy puts the shape against its mirror image as well
    inset = relaxed("li.3") // 2 - 5
    cell = slice_with(Rect("li1", inset, 300, inset + 170, 700),
                      Rect("li1", WIDTH - 400, 3000, WIDTH - 230, 3400))
    found = check_in_row(cell, rules("li.3"))
    assert any(v.rule == "li.3" and v.location[0] * 1000 <= inset for v in found)


def test_no_boundary_fails():
    cell = Cell("demo")
    cell.add(Rect("li1", 0, 0, 170, 330))
    with pytest.raises(GeometryError, match="no boundary"):
        check_in_row(cell, rules("li.3"))


def test_drawn_slices_pass():
    from hewfet import cells
    for name in cells.NAMES:
        assert check_in_row(cells.build(name)) == [], name
