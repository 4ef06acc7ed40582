from pathlib import Path

import pytest

from hewfet import build, cells, lef
from hewfet.geometry import Cell, GeometryError, Polygon, Rect

ORDER = ["A", "Y", "VGND", "VPWR"]
SOURCE = Path(__file__).resolve().parent.parent


def base() -> Cell:
    cell = Cell("tiny")
    cell.boundary = cell.add(Rect("prBoundary", 0, 0, 1380, 5440))
    cell.pin("VGND", Rect("met1", 0, -240, 1380, 240), "INOUT", "GROUND")
    cell.pin("VPWR", Rect("met1", 0, 5200, 1380, 5680), "INOUT", "POWER")
    cell.pin("A", Rect("li1", 95, 2805, 315, 2975))
    cell.pin("Y", Rect("li1", 1065, 2125, 1285, 2295), "OUTPUT")
    return cell


def sections(text: str) -> dict[str, str]:
    """Text of each PIN and of OBS, by name."""
    found: dict[str, list[str]] = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("  PIN "):
            name = words[1]
        elif line == "  OBS":
            name = "OBS"
        elif name and (line.startswith(f"  END {name}") or (name == "OBS" and line == "  END")):
            name = None
        elif name:
            found.setdefault(name, []).append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def layer_rects(section: str) -> dict[str, set[str]]:
    found: dict[str, set[str]] = {}
    layer = None
    for line in section.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(layer, set()).add(" ".join(words[1:5]))
    return found


def write(cell: Cell, order: list[str] = ORDER) -> dict[str, dict[str, set[str]]]:
    text = lef.macro(cell, "test", order)
    return {name: layer_rects(body) for name, body in sections(text).items()}


def met1_on_a() -> Cell:
    """The base cell with A's li1 reaching an mcon and a met1 riser above it."""
    cell = base()
    cell.rect("li1", 95, 2805, 600, 2975)
    cell.rect("mcon", 430, 2805, 600, 2975)
    cell.rect("met1", 400, 2775, 630, 3600)
    return cell


def add_via_stack(cell: Cell, x: int, y: int) -> None:
    """li1 strap, mcon and met1 from (x, y) up to a second li1 piece 1 um higher."""
    cell.rect("li1", x, y, x + 170, y + 1170)
    cell.rect("mcon", x, y + 1000, x + 170, y + 1170)
    cell.rect("met1", x - 30, y + 970, x + 200, y + 1200)


# PIN METAL
def test_met1_through_mcon_is_in_the_pin():
    found = write(met1_on_a())
    assert "0.400 2.775 0.630 3.600" in found["A"]["met1"]
    assert "OBS" not in found


def test_met2_through_via_is_in_the_pin():
    cell = met1_on_a()
    cell.rect("via", 450, 3300, 600, 3450)
    cell.rect("met2", 400, 3250, 1000, 3500)
    assert "0.400 3.250 1.000 3.500" in write(cell)["A"]["met2"]


def test_li1_joined_through_a_gate_is_in_the_pin():
    cell = base()
    cell.rect("li1", 95, 2805, 600, 2975)
    cell.rect("licon1", 430, 2805, 600, 2975)
    cell.rect("poly", 400, 1000, 630, 3000)
    cell.rect("licon1", 430, 1100, 600, 1270)
    cell.rect("li1", 430, 1000, 600, 1400)
    found = write(cell)
    assert "0.430 1.000 0.600 1.400" in found["A"]["li1"]
    assert "poly" not in found["A"]


def test_internal_net_is_in_obs():
    cell = base()
    add_via_stack(cell, 700, 1000)
    found = write(cell)
    assert found["OBS"]["li1"] == {"0.700 1.000 0.870 2.170"}
    assert found["OBS"]["met1"] == {"0.670 1.970 0.900 2.200"}
    assert "met1" not in found["A"] and "met1" not in found["Y"]


def test_supply_straps_join_their_rail():
    cell = base()
    cell.rect("li1", 0, -85, 1380, 85)
    cell.rect("mcon", 230 - 85, -85, 230 + 85, 85)
    cell.rect("li1", 600, 0, 770, 1500)
    found = write(cell)
    assert found["VGND"]["li1"] == {"0.000 -0.085 1.380 0.085", "0.600 0.000 0.770 1.500"}
    assert "OBS" not in found


def test_cut_that_only_touches_does_not_join():
    cell = base()
    cell.rect("li1", 95, 2805, 600, 2975)
    cell.rect("mcon", 600, 2805, 770, 2975)     # edge against edge, no overlap
    cell.rect("met1", 600, 2775, 900, 3600)
    found = write(cell)
    assert "met1" not in found["A"]
    assert found["OBS"]["met1"] == {"0.600 2.775 0.900 3.600"}


def test_supply_pin_keeps_the_rail_layer_first():
    cell = base()
    cell.rect("li1", 0, -85, 1380, 85)
    cell.rect("mcon", 145, -85, 315, 85)
    text = sections(lef.macro(cell, "test", ORDER))["VGND"]
    layers = [line.split()[1] for line in text.splitlines() if line.split()[:1] == ["LAYER"]]
    assert layers == ["met1", "li1"]


# BROKEN INPUTS
def test_pins_joined_in_the_layout_fail():
    cell = base()
    cell.rect("li1", 95, 2125, 1285, 2975)
    with pytest.raises(ValueError, match="pins A and Y are joined"):
        lef.macro(cell, "test", ORDER)


def test_missing_boundary_fails():
    cell = base()
    cell.boundary = None
    with pytest.raises(ValueError, match="no boundary"):
        lef.macro(cell, "test", ORDER)


def test_polygon_metal_fails():
    cell = base()
    cell.add(Polygon("met1", ((0, 1000), (500, 1000), (0, 1500))))
    with pytest.raises(ValueError, match="rectangles only"):
        lef.macro(cell, "test", ORDER)


def test_polygon_poly_fails_the_net_trace():
    cell = base()
    cell.add(Polygon("poly", ((0, 1000), (500, 1000), (0, 1500))))
    with pytest.raises(GeometryError, match="net trace takes rectangles only"):
        lef.macro(cell, "test", ORDER)


def test_cell_without_pins_fails():
    cell = base()
    cell.pins = []
    with pytest.raises(ValueError, match="differ from the schematic's ports"):
        lef.macro(cell, "test", ORDER)


# LIBRARY
@pytest.mark.parametrize("name", cells.NAMES)
def test_no_obstruction_belongs_to_a_pin(name):
    cell = cells.build(name)
    order = build.ports(SOURCE / "cells" / f"{name}.cdl", name)
    found = write(cell, order)
    pins = {pin.rect for pin in cell.pins}
    for layer, rects in found.get("OBS", {}).items():
        for text in rects:
            x0, y0, x1, y1 = (round(float(value) * 1000) for value in text.split())
            joined = lef.net(cell, Rect(layer, x0, y0, x1, y1))
            assert not pins & set(joined), f"{name}: {layer} {text} in OBS is joined to a pin"


def test_aoi21_output_carries_its_met1():
    cell = cells.build("hewfet_aoi21_1")
    found = write(cell, build.ports(SOURCE / "cells" / "hewfet_aoi21_1.cdl", "hewfet_aoi21_1"))
    assert found["Y"]["met1"]
    assert not found["Y"]["met1"] & found["OBS"]["met1"]
