import pytest

from hewfet.geometry import Cell, GeometryError, Polygon, Rect, Transform, nm, um
from hewfet.layers import layer


# GRID
def test_off_grid_edge_names_shape_and_cell():
    cell = Cell("demo")
    with pytest.raises(GeometryError) as caught:
        cell.rect("li1", 0, 0, 12, 170)
    message = str(caught.value)
    assert "cell demo" in message
    assert "li1 rectangle (0.000, 0.000) to (0.012, 0.170) um" in message
    assert "off the 5 nm grid at 0.012 um" in message
    assert cell.shapes == []


def test_fractional_edge_names_shape_and_cell():
    cell = Cell("demo")
    with pytest.raises(GeometryError) as caught:
        cell.rect("li1", 0, 0, 0.0123 * 1000, 170)
    assert "li1 rectangle" in str(caught.value)
    assert "cell demo" in str(caught.value)


def test_fractional_edge_names_shape():
    with pytest.raises(GeometryError, match="li1 rectangle .* not whole nm: 12.3"):
        Cell("demo").rect("li1", 0, 0, 0.0123 * 1000, 170)


def test_one_step_on_grid_passes():
    cell = Cell("demo")
    cell.rect("li1", 0, 0, 15, 170)
    assert len(cell.shapes) == 1


def test_off_grid_polygon_names_shape_and_cell():
    with pytest.raises(GeometryError, match=r"cell demo: poly polygon .* off the 5 nm grid at 0\.123 um"):
        Cell("demo").add(Polygon("poly", ((0, 0), (123, 0), (0, 150))))


def test_off_grid_pin_names_pin_shape_and_cell():
    cell = Cell("demo")
    with pytest.raises(GeometryError, match=r"cell demo: met1 rectangle .* off the 5 nm grid at 0\.007 um"):
        cell.pin("A", Rect("met1", 0, 0, 140, 7))
    assert cell.pins == []


@pytest.mark.parametrize("value", [12.5, 10.0, "10", None])
def test_non_integer_coordinate_raises(value):
    with pytest.raises(GeometryError, match="not whole nm"):
        Rect("li1", 0, 0, value, 170)


def test_non_integer_polygon_point_raises():
    with pytest.raises(GeometryError, match="not whole nm"):
        Polygon("li1", ((0, 0), (10.0, 0), (0, 10)))


def test_polygon_needs_three_points():
    with pytest.raises(GeometryError, match="fewer than three points"):
        Polygon("li1", ((0, 0), (10, 0)))


# UNITS
def test_nm_rejects_fraction_of_nm():
    with pytest.raises(GeometryError, match="0.0001234 um is not a whole number of nanometres"):
        nm(0.0001234)


@pytest.mark.parametrize("value", [0.0123, 0.0005, -0.0015])
def test_nm_rejects_values_between_nanometres(value):
    with pytest.raises(GeometryError):
        nm(value)


@pytest.mark.parametrize("value, expected", [(0.17, 170), (5.44, 5440), (0.001, 1), (-0.19, -190), (0.0, 0)])
def test_nm_converts_whole_nanometres(value, expected):
    assert nm(value) == expected
    assert isinstance(nm(value), int)


def test_um_prints_three_decimals():
    assert um(5440) == "5.440"
    assert um(-190) == "-0.190"


# TRANSFORMS
def test_transform_moves():
    assert Transform(100, -50).point(10, 20) == (110, -30)


def test_transform_mirrors_before_moving():
    assert Transform(100, 200, mirror_x=True).point(10, 20) == (110, 180)
    assert Transform(100, 200, mirror_y=True).point(10, 20) == (90, 220)
    assert Transform(100, 200, mirror_x=True, mirror_y=True).point(10, 20) == (90, 180)


def test_mirrored_rect_is_normalised():
    rect = Rect("li1", 10, 20, 40, 70).transformed(Transform(0, 5440, mirror_x=True))
    assert rect == Rect("li1", 10, 5370, 40, 5420)
    assert (rect.x0, rect.y0, rect.x1, rect.y1) == (10, 5370, 40, 5420)


def test_cell_merge_applies_transform_to_shapes_and_terminals():
    part = Cell("part")
    part.terminal("D", part.rect("li1", 0, 0, 170, 340))
    whole = Cell("whole")
    terminals = whole.merge(part, Transform(460, 0, mirror_y=True))
    assert whole.shapes == [Rect("li1", 290, 0, 460, 340)]
    assert terminals == {"D": [Rect("li1", 290, 0, 460, 340)]}


# RECTANGLES
def test_rect_normalises_corners():
    rect = Rect("met1", 300, 400, 100, 200)
    assert rect.coordinates() == (100, 200, 300, 400)
    assert (rect.width, rect.height) == (200, 200)


def test_rect_helpers():
    rect = Rect("li1", 0, 0, 170, 340)
    assert rect.centre == (85, 170)
    assert rect.moved(5, 10) == Rect("li1", 5, 10, 175, 350)
    assert rect.grown(5) == Rect("li1", -5, -5, 175, 345)
    assert rect.on("met1").layer == "met1"
    assert rect.overlaps(Rect("li1", 165, 335, 400, 400))
    assert not rect.overlaps(Rect("li1", 170, 0, 400, 340))
    assert rect.contains(Rect("li1", 0, 0, 170, 340))
    assert not rect.contains(Rect("li1", 0, 0, 175, 340))


def test_empty_cell_has_no_bbox():
    with pytest.raises(GeometryError, match="cell demo is empty"):
        Cell("demo").bbox()


# LAYERS
def test_unknown_layer_raises_in_cell():
    cell = Cell("demo")
    with pytest.raises(GeometryError, match="cell demo: unknown layer 'metal9'"):
        cell.rect("metal9", 0, 0, 100, 100)
    assert cell.shapes == []


def test_unknown_layer_pin_raises():
    with pytest.raises(GeometryError, match="unknown layer 'metal9'"):
        Cell("demo").pin("A", Rect("metal9", 0, 0, 100, 100))


def test_unknown_layer_lookup_raises():
    with pytest.raises(KeyError, match="unknown layer 'metal9'"):
        layer("metal9")


def test_known_layer_lookup():
    assert layer("met1").gds == (68, 20)
