import copy
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from hewfet import cells, floorplan
from hewfet.build import ports
from hewfet.floorplan import (HEIGHT, INSET_FREE, INSET_RULES, MET3_INSET, NWELL_OVERHANG, RESERVED_TRACKS, SITE_WIDTH,
                              TRACKS, UPPER_INSET)
from hewfet.geometry import Cell, GeometryError, Polygon, Rect
from hewfet.layers import LAYERS
from hewfet.rules import relaxed

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

RAIL_HEIGHT = 480
SUPPLIES = {"VGND", "VPWR", "VPB", "VNB"}
EDGE_REGION = 500
UPPER_LAYERS = ("met2",)
WIRE_HALF = 70


# Base of the broken copies; any slice with signal pins on both sides would do
BASE = "hewfet_aoi21_1"


# SHAPES
def box(shape) -> tuple[int, int, int, int]:
    if isinstance(shape, Rect):
        return shape.coordinates()
    xs, ys = shape.coordinates()[0::2], shape.coordinates()[1::2]
    return min(xs), min(ys), max(xs), max(ys)


def drawn(cell: Cell) -> list:
    """Cell shapes plus pin rectangles on routing layers, as the GDS writer draws them."""
    return list(cell.shapes) + [pin.rect for pin in cell.pins if LAYERS[pin.rect.layer].routing]


def width_of(cell: Cell) -> int:
    return cell.boundary.x1


def rail_pins(cell: Cell) -> list[Rect]:
    return [pin.rect for pin in cell.pins if pin.name in ("VGND", "VPWR")]


def rail_strips(cell: Cell) -> list:
    """Full-width li1 rail strips and rail mcons, centred on the bottom or top edge."""
    found = []
    for shape in cell.shapes:
        x0, y0, x1, y1 = box(shape)
        if y0 + y1 not in (0, 2 * HEIGHT):
            continue
        if shape.layer == "mcon" or (shape.layer == "li1" and (x0, x1) == (0, width_of(cell))):
            found.append(shape)
    return found


def is_rail(cell: Cell, shape) -> bool:
    return any(shape is rail for rail in rail_pins(cell) + rail_strips(cell))


def signal_pins(cell: Cell) -> list:
    return [pin for pin in cell.pins if pin.name not in SUPPLIES]


def joined_edges(cell: Cell, shape) -> set[str]:
    """Edges ("bottom", "top") at which a shape overlaps or abuts its own layer's rail.

    A strap into a rail is rail metal where it meets it, so the inset is not
    measured on that side.
    """
    rails = [rail for rail in rail_pins(cell) + rail_strips(cell) if rail.layer == shape.layer]
    x0, y0, x1, y1 = box(shape)
    found = set()
    for rail in rails:
        rx0, ry0, rx1, ry1 = box(rail)
        if x0 <= rx1 and rx0 <= x1 and y0 <= ry1 and ry0 <= y1:
            found.add("bottom" if ry0 + ry1 < HEIGHT else "top")
    return found


# PROPERTY CHECKS
def frame_problems(cell: Cell) -> list[str]:
    if cell.boundary is None:
        return [f"{cell.name}: no boundary"]
    width = cell.boundary.width
    found = []
    if (cell.boundary.x0, cell.boundary.y0) != (0, 0):
        found.append(f"{cell.name}: boundary starts at ({cell.boundary.x0}, {cell.boundary.y0}) nm")
    if cell.boundary.height != HEIGHT:
        found.append(f"{cell.name}: height {cell.boundary.height} nm, not {HEIGHT}")
    if width <= 0 or width % SITE_WIDTH:
        found.append(f"{cell.name}: width {width} nm is not a positive multiple of {SITE_WIDTH}")
    marks = [shape for shape in cell.shapes if shape.layer == "prBoundary"]
    if marks != [cell.boundary]:
        found.append(f"{cell.name}: prBoundary shapes {marks} differ from the boundary")
    return found


def rail_problems(cell: Cell) -> list[str]:
    width = width_of(cell)
    found = []
    for name, y in (("VGND", 0), ("VPWR", HEIGHT)):
        pins = [pin for pin in cell.pins if pin.name == name]
        if len(pins) != 1:
            found.append(f"{cell.name}: {len(pins)} {name} pins, not 1")
            continue
        expected = Rect("met1", 0, y - RAIL_HEIGHT // 2, width, y + RAIL_HEIGHT // 2)
        if pins[0].rect != expected:
            found.append(f"{cell.name}: {name} is {pins[0].rect.describe()}, not {expected.describe()}")
    return found


def nwell_problems(cell: Cell) -> list[str]:
    width = width_of(cell)
    wells = [shape for shape in cell.shapes if shape.layer == "nwell"]
    if not wells:
        return [f"{cell.name}: no nwell"]
    region = db.Region()
    for shape in wells:
        if isinstance(shape, Polygon):
            region.insert(db.Polygon([db.Point(x, y) for x, y in shape.points]))
        else:
            region.insert(db.Box(*shape.coordinates()))
    region.merge()
    extent = region.bbox()
    found = []
    if extent.left != -NWELL_OVERHANG or extent.right != width + NWELL_OVERHANG:
        found.append(f"{cell.name}: nwell spans x {extent.left} to {extent.right} nm, "
                     f"not {-NWELL_OVERHANG} to {width + NWELL_OVERHANG}")
    span = db.Region(db.Box(-NWELL_OVERHANG, extent.bottom, width + NWELL_OVERHANG, extent.top))
    gaps = span - region
    if not gaps.is_empty():
        found.append(f"{cell.name}: nwell leaves {gaps.bbox()} uncovered")
    return found


def upper_problems(cell: Cell) -> list[str]:
    found = []
    for shape in drawn(cell):
        if shape.layer not in UPPER_LAYERS:
            continue
        _, y0, _, y1 = box(shape)
        if y0 < UPPER_INSET or y1 > HEIGHT - UPPER_INSET:
            found.append(f"{cell.name}: {shape.describe()} is within {UPPER_INSET} nm of an edge")
    return found


def clock_pin_problems(cell: Cell, pin) -> list[str]:
    name, k = floorplan.CLOCKS[cell.name]
    rect = pin.rect
    found = []
    if pin.name != name:
        found.append(f"{cell.name}: pin {pin.name} is not the clock pin {name} of the port plan")
    if rect.layer != "met2":
        found.append(f"{cell.name}: clock pin {pin.name} is on {rect.layer}, not met2")
    if rect.x0 + rect.x1 != 2 * floorplan.met2_track(k):
        found.append(f"{cell.name}: clock pin {pin.name} centre x {(rect.x0 + rect.x1) / 2} nm is off met2 track {k}")
    if (rect.y0, rect.y1) != (UPPER_INSET, HEIGHT - UPPER_INSET):
        found.append(f"{cell.name}: clock pin {pin.name} spans y {rect.y0} to {rect.y1} nm, "
                     f"not {UPPER_INSET} to {HEIGHT - UPPER_INSET}")
    return found


def signal_pin_problems(cell: Cell) -> list[str]:
    width = width_of(cell)
    found = []
    clock = floorplan.CLOCKS.get(cell.name, ("", 0))[0]
    for pin in signal_pins(cell):
        if pin.name == clock or pin.rect.layer == "met2":
            found += clock_pin_problems(cell, pin) if cell.name in floorplan.CLOCKS else [
                f"{cell.name}: pin {pin.name} is on met2, and the port plan gives the slice no clock"]
            continue
        rect = pin.rect
        if rect.layer != "li1":
            found.append(f"{cell.name}: pin {pin.name} is on {rect.layer}, not li1")
        if rect.y0 + rect.y1 not in [2 * track for track in TRACKS]:
            found.append(f"{cell.name}: pin {pin.name} centre y {(rect.y0 + rect.y1) / 2} nm is off the tracks")
        if rect.x0 <= 0 or rect.x1 >= width:
            found.append(f"{cell.name}: pin {pin.name} touches an edge: {rect.describe()}")
        if not (rect.x1 <= EDGE_REGION or rect.x0 >= width - EDGE_REGION):
            found.append(f"{cell.name}: pin {pin.name} is not within {EDGE_REGION} nm of an edge: {rect.describe()}")
    return found


def inset_problems(cell: Cell) -> list[str]:
    width = width_of(cell)
    found = []
    for shape in drawn(cell):
        if shape.layer in INSET_FREE or is_rail(cell, shape):
            continue
        if shape.layer not in INSET_RULES:
            found.append(f"{cell.name}: {shape.describe()} is on a layer with no inset rule")
            continue
        half = relaxed(INSET_RULES[shape.layer]) / 2
        x0, y0, x1, y1 = box(shape)
        joined = joined_edges(cell, shape)
        gaps = {"left": x0, "right": width - x1, "bottom": y0, "top": HEIGHT - y1}
        for side, gap in gaps.items():
            if side in joined:
                continue
            if gap < half:
                found.append(f"{cell.name}: {shape.describe()} is {gap} nm from the {side} edge, "
                             f"under half of {INSET_RULES[shape.layer]} ({half} nm)")
    return found


def band(track: int) -> tuple[int, int]:
    reach = WIRE_HALF + relaxed("m1.2")
    return track - reach, track + reach


def reserved_track_problems(cell: Cell) -> list[str]:
    found = []
    for shape in drawn(cell):
        if shape.layer != "met1" or is_rail(cell, shape):
            continue
        _, y0, _, y1 = box(shape)
        for track in RESERVED_TRACKS:
            low, high = band(track)
            if y0 < high and y1 > low:
                found.append(f"{cell.name}: {shape.describe()} enters the band of reserved track {track} nm")
    return found


def port_problems(cell: Cell, cdl: Path) -> list[str]:
    pins = {pin.name for pin in cell.pins}
    schematic = set(ports(cdl, cell.name))
    if pins != schematic:
        return [f"{cell.name}: pins {sorted(pins)} differ from the CDL ports {sorted(schematic)}"]
    return []


# DRAWN SLICES
CHECKS = {
    "frame": frame_problems,
    "rails": rail_problems,
    "nwell": nwell_problems,
    "upper": upper_problems,
    "pins": signal_pin_problems,
    "inset": inset_problems,
    "reserved": reserved_track_problems,
    "ports": lambda cell: port_problems(cell, ROOT / "cells" / f"{cell.name}.cdl"),
}

_built: dict[str, Cell] = {}


def built(name: str) -> Cell:
    if name not in _built:
        _built[name] = cells.build(name)
    return _built[name]


# Listed misses: (slice, check) pairs known to fail, each with a row in signoff/pending
MISSES: set[tuple[str, str]] = set()


def slice_checks():
    return [pytest.param(name, check, id=f"{name}-{check}",
                         marks=[pytest.mark.xfail(strict=True, reason="not redrawn on floorplan v2")]
                         if (name, check) in MISSES else [])
            for name in cells.NAMES for check in CHECKS]


@pytest.mark.parametrize("name, check", slice_checks())
def test_drawn_slice(name, check):
    assert CHECKS[check](built(name)) == []


def test_upper_layers_cover_routing_above_met1():
    routing = {name for name, layer in LAYERS.items() if layer.routing}
    assert routing - {"li1", "met1"} == set(UPPER_LAYERS)


@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_slices_cannot_draw_met3_or_met4_yet(layer):
    # The met3 inset test (MET3_INSET) comes with the first slice that draws met3
    cell = Cell("probe")
    with pytest.raises(GeometryError, match=f"unknown layer '{layer}'"):
        cell.rect(layer, 0, MET3_INSET, 500, 1000)


def test_inset_rules_cover_every_layer():
    assert set(INSET_RULES) | INSET_FREE | {"pwell"} == set(LAYERS)
    assert not set(INSET_RULES) & INSET_FREE


def test_reserved_tracks_are_tracks():
    assert RESERVED_TRACKS and set(RESERVED_TRACKS) <= set(TRACKS)
    assert band(floorplan.track(2)) == (620, 1080)


def test_slice_met1_band_lies_between_the_reserved_bands():
    low = max(band(track)[1] for track in RESERVED_TRACKS if track < floorplan.WELL_SPLIT)
    high = min(band(track)[0] for track in RESERVED_TRACKS if track > floorplan.WELL_SPLIT)
    assert (floorplan.MET1_LOW, floorplan.MET1_HIGH) == (low, high)


# BROKEN COPIES
@pytest.fixture
def base():
    assert BASE in cells.NAMES
    cell = cells.build(BASE)
    assert signal_pins(cell)
    return cell


def broken(cell: Cell) -> Cell:
    return copy.deepcopy(cell)


def swap_pin(cell: Cell, name: str, rect: Rect) -> Cell:
    cell.pins = [replace(pin, rect=rect) if pin.name == name else pin for pin in cell.pins]
    return cell


def left_pin(cell: Cell):
    return min(signal_pins(cell), key=lambda pin: pin.rect.x0)


def right_pin(cell: Cell):
    return max(signal_pins(cell), key=lambda pin: pin.rect.x1)


def assert_caught(problems: list[str], text: str) -> None:
    assert problems, "the broken copy was not caught"
    assert any(text in problem for problem in problems), problems


def test_frame_catches_width_off_site(base):
    assert frame_problems(base) == []
    cell = broken(base)
    cell.boundary = Rect("prBoundary", 0, 0, cell.boundary.x1 + 5, HEIGHT)
    cell.shapes = [cell.boundary if shape.layer == "prBoundary" else shape for shape in cell.shapes]
    assert_caught(frame_problems(cell), "not a positive multiple")


def test_frame_catches_short_height(base):
    cell = broken(base)
    cell.boundary = Rect("prBoundary", 0, 0, cell.boundary.x1, HEIGHT - 5)
    assert_caught(frame_problems(cell), "height 5435")


def test_frame_catches_moved_boundary(base):
    cell = broken(base)
    cell.boundary = cell.boundary.moved(5, 0)
    assert_caught(frame_problems(cell), "boundary starts at (5, 0)")


def test_frame_catches_missing_boundary(base):
    cell = broken(base)
    cell.boundary = None
    assert_caught(frame_problems(cell), "no boundary")


def test_rails_catch_short_rail(base):
    assert rail_problems(base) == []
    cell = broken(base)
    rail = next(pin.rect for pin in cell.pins if pin.name == "VGND")
    swap_pin(cell, "VGND", replace(rail, x1=rail.x1 - 5))
    assert_caught(rail_problems(cell), "VGND is met1")


def test_rails_catch_thin_rail(base):
    cell = broken(base)
    rail = next(pin.rect for pin in cell.pins if pin.name == "VPWR")
    swap_pin(cell, "VPWR", replace(rail, y1=rail.y1 - 5))
    assert_caught(rail_problems(cell), "VPWR is met1")


def test_rails_catch_offset_rail(base):
    cell = broken(base)
    rail = next(pin.rect for pin in cell.pins if pin.name == "VGND")
    swap_pin(cell, "VGND", rail.moved(0, 5))
    assert_caught(rail_problems(cell), "VGND is met1")


def test_rails_catch_rail_on_li1(base):
    cell = broken(base)
    rail = next(pin.rect for pin in cell.pins if pin.name == "VPWR")
    swap_pin(cell, "VPWR", rail.on("li1"))
    assert_caught(rail_problems(cell), "VPWR is li1")


def test_rails_catch_second_vgnd(base):
    cell = broken(base)
    cell.pins.append(next(pin for pin in cell.pins if pin.name == "VGND"))
    assert_caught(rail_problems(cell), "2 VGND pins")


def test_rails_catch_missing_vpwr(base):
    cell = broken(base)
    cell.pins = [pin for pin in cell.pins if pin.name != "VPWR"]
    assert_caught(rail_problems(cell), "0 VPWR pins")


def replace_wells(cell: Cell, wells: list[Rect]) -> Cell:
    cell.shapes = [shape for shape in cell.shapes if shape.layer != "nwell"] + wells
    return cell


def frame_well(cell: Cell) -> Rect:
    return next(shape for shape in cell.shapes if shape.layer == "nwell")


def test_nwell_catches_short_left_overhang(base):
    assert nwell_problems(base) == []
    cell = broken(base)
    replace_wells(cell, [replace(frame_well(cell), x0=-185)])
    assert_caught(nwell_problems(cell), "nwell spans x -185")


def test_nwell_catches_short_right_overhang(base):
    cell = broken(base)
    well = frame_well(cell)
    replace_wells(cell, [replace(well, x1=well.x1 - 5)])
    assert_caught(nwell_problems(cell), "nwell spans x")


def test_nwell_catches_shape_past_overhang(base):
    cell = broken(base)
    well = frame_well(cell)
    replace_wells(cell, [well, Rect("nwell", -195, well.y0, 0, well.y0 + 840)])
    assert_caught(nwell_problems(cell), "nwell spans x -195")


def test_nwell_catches_gap(base):
    cell = broken(base)
    well = frame_well(cell)
    middle = (well.x0 + well.x1) // 2
    middle -= middle % 5
    replace_wells(cell, [replace(well, x1=middle), replace(well, x0=middle + 5)])
    assert_caught(nwell_problems(cell), "uncovered")


def test_nwell_catches_missing_well(base):
    cell = replace_wells(broken(base), [])
    assert_caught(nwell_problems(cell), "no nwell")


def test_upper_layers_catch_met2_near_bottom(base):
    assert upper_problems(base) == []
    cell = broken(base)
    cell.add(Rect("met2", 1000, UPPER_INSET - 5, 1300, 1000))
    assert_caught(upper_problems(cell), "met2 rectangle")


def test_upper_layers_catch_met2_near_top(base):
    cell = broken(base)
    cell.add(Rect("met2", 1000, 4000, 1300, HEIGHT - UPPER_INSET + 5))
    assert_caught(upper_problems(cell), "met2 rectangle")


def test_upper_layers_catch_met2_pin(base):
    cell = broken(base)
    pin = left_pin(cell)
    swap_pin(cell, pin.name, Rect("met2", pin.rect.x0, 300, pin.rect.x1, 500))
    assert_caught(upper_problems(cell), "met2 rectangle")


def test_upper_layers_pass_at_inset(base):
    cell = broken(base)
    cell.add(Rect("met2", 1000, UPPER_INSET, 1300, 1000))
    cell.add(Rect("met2", 1000, 4000, 1300, HEIGHT - UPPER_INSET))
    assert upper_problems(cell) == []


def test_signal_pins_catch_off_track(base):
    assert signal_pin_problems(base) == []
    cell = broken(base)
    pin = left_pin(cell)
    swap_pin(cell, pin.name, pin.rect.moved(0, 5))
    assert_caught(signal_pin_problems(cell), f"pin {pin.name} centre y")


@pytest.mark.parametrize("k", [0, 15])
def test_signal_pins_catch_track_outside_range(base, k):
    cell = broken(base)
    pin = left_pin(cell)
    y = floorplan.TRACK_OFFSET + floorplan.TRACK_PITCH * k
    swap_pin(cell, pin.name, Rect("li1", pin.rect.x0, y - 85, pin.rect.x1, y + 85))
    assert_caught(signal_pin_problems(cell), f"pin {pin.name} centre y")


def test_signal_pins_catch_left_edge(base):
    cell = broken(base)
    pin = left_pin(cell)
    swap_pin(cell, pin.name, pin.rect.moved(-pin.rect.x0, 0))
    assert_caught(signal_pin_problems(cell), f"pin {pin.name} touches an edge")


def test_signal_pins_catch_right_edge(base):
    cell = broken(base)
    pin = right_pin(cell)
    swap_pin(cell, pin.name, pin.rect.moved(width_of(cell) - pin.rect.x1, 0))
    assert_caught(signal_pin_problems(cell), f"pin {pin.name} touches an edge")


def test_signal_pins_catch_pin_past_edge_region(base):
    cell = broken(base)
    pin = left_pin(cell)
    swap_pin(cell, pin.name, pin.rect.moved(EDGE_REGION + 5 - pin.rect.x1, 0))
    assert_caught(signal_pin_problems(cell), "is not within 500 nm")


def test_signal_pins_pass_at_edge_region(base):
    cell = broken(base)
    left, right = left_pin(cell), right_pin(cell)
    swap_pin(cell, left.name, left.rect.moved(EDGE_REGION - left.rect.x1, 0))
    swap_pin(cell, right.name, right.rect.moved(width_of(cell) - EDGE_REGION - right.rect.x0, 0))
    assert signal_pin_problems(cell) == []


def test_signal_pins_catch_met1_pin(base):
    cell = broken(base)
    pin = left_pin(cell)
    swap_pin(cell, pin.name, pin.rect.on("met1"))
    assert_caught(signal_pin_problems(cell), "is on met1")


# CLOCK PINS
@pytest.fixture(scope="module")
def flop():
    name = next(iter(floorplan.CLOCKS))
    return cells.build(name)


def clock_pin(cell: Cell):
    name = floorplan.CLOCKS[cell.name][0]
    return next(pin for pin in cell.pins if pin.name == name)


def test_clock_pin_passes_on_its_track(flop):
    assert signal_pin_problems(flop) == []


@pytest.mark.parametrize("step", [-5, 5])
def test_clock_pin_caught_off_track(flop, step):
    cell = broken(flop)
    pin = clock_pin(cell)
    swap_pin(cell, pin.name, pin.rect.moved(step, 0))
    assert_caught(signal_pin_problems(cell), "off met2 track")


def test_clock_pin_caught_on_met1(flop):
    cell = broken(flop)
    pin = clock_pin(cell)
    swap_pin(cell, pin.name, pin.rect.on("met1"))
    assert_caught(signal_pin_problems(cell), "is on met1, not met2")


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_clock_pin_caught_past_upper_inset(flop, side):
    cell = broken(flop)
    rect = clock_pin(cell).rect
    longer = replace(rect, y0=rect.y0 - 5) if side == "bottom" else replace(rect, y1=rect.y1 + 5)
    swap_pin(cell, clock_pin(cell).name, longer)
    assert_caught(signal_pin_problems(cell), "spans y")


def test_clock_pin_caught_short_of_the_edges(flop):
    cell = broken(flop)
    rect = clock_pin(cell).rect
    swap_pin(cell, clock_pin(cell).name, replace(rect, y0=rect.y0 + 5))
    assert_caught(signal_pin_problems(cell), "spans y")


def test_met2_pin_caught_on_slice_without_clock(base):
    cell = broken(base)
    pin = left_pin(cell)
    swap_pin(cell, pin.name, pin.rect.on("met2"))
    assert_caught(signal_pin_problems(cell), "gives the slice no clock")


def test_met2_tracks_start_from_the_left_edge():
    assert [floorplan.met2_track(k) for k in range(3)] == [230, 690, 1150]
    with pytest.raises(ValueError):
        floorplan.met2_track(-1)


def test_inset_catches_li1_at_edge(base):
    assert inset_problems(base) == []
    cell = broken(base)
    cell.add(Rect("li1", 0, 1500, 170, 1670))
    assert_caught(inset_problems(cell), "0 nm from the left edge")


def test_inset_catches_li1_one_step_inside_limit(base):
    cell = broken(base)
    half = relaxed("li.3") // 2
    cell.add(Rect("li1", half - 5, 1500, half + 165, 1670))
    assert_caught(inset_problems(cell), f"{half - 5} nm from the left edge")


def test_inset_passes_li1_at_limit(base):
    cell = broken(base)
    half = relaxed("li.3") // 2
    width = width_of(cell)
    cell.add(Rect("li1", half, 1500, half + 170, 1670))
    cell.add(Rect("li1", width - half - 170, 1500, width - half, 1670))
    assert inset_problems(cell) == []


def test_inset_catches_pin_at_edge(base):
    cell = broken(base)
    pin = left_pin(cell)
    swap_pin(cell, pin.name, pin.rect.moved(5 - pin.rect.x0, 0))
    assert_caught(inset_problems(cell), "5 nm from the left edge")


def test_inset_catches_rail_strap_at_side_edge(base):
    cell = broken(base)
    strap = next(shape for shape in cell.shapes if shape.layer == "li1" and not is_rail(cell, shape)
                 and "bottom" in joined_edges(cell, shape))
    cell.add(Rect("li1", 0, 0, strap.width, strap.y1))
    assert_caught(inset_problems(cell), "0 nm from the left edge")


def test_inset_catches_li1_short_of_rail(base):
    cell = broken(base)
    gap_end = floorplan.LI_RAIL_WIDTH // 2 + 5
    cell.add(Rect("li1", 1000, gap_end, 1170, 600))
    assert_caught(inset_problems(cell), f"{gap_end} nm from the bottom edge")


def test_inset_catches_poly_near_top(base):
    cell = broken(base)
    half = relaxed("poly.2") // 2
    cell.add(Rect("poly", 1000, 4000, 1150, HEIGHT - half + 5))
    assert_caught(inset_problems(cell), f"{half - 5} nm from the top edge")


def test_inset_catches_short_li1_on_rail_at_edge(base):
    cell = broken(base)
    half = floorplan.LI_RAIL_WIDTH // 2
    cell.add(Rect("li1", 0, -half, 170, half))
    assert_caught(inset_problems(cell), "0 nm from the left edge")


def test_inset_catches_mcon_off_rail(base):
    cell = broken(base)
    cell.add(Rect("mcon", 1000, 90, 1170, 260))
    assert_caught(inset_problems(cell), "90 nm from the bottom edge")


def test_inset_catches_diff_near_right_edge(base):
    cell = broken(base)
    width = width_of(cell)
    half = relaxed("difftap.3") // 2
    cell.add(Rect("diff", width - 600, 1500, width - half + 5, 2000))
    assert_caught(inset_problems(cell), f"{half - 5} nm from the right edge")


def test_inset_catches_unmapped_layer(base):
    cell = broken(base)
    cell.add(Rect("pwell", 0, 0, width_of(cell), 2720))
    assert_caught(inset_problems(cell), "no inset rule")


def test_reserved_tracks_catch_met1_in_band(base):
    assert reserved_track_problems(base) == []
    cell = broken(base)
    low, _ = band(RESERVED_TRACKS[0])
    cell.add(Rect("met1", 1000, low - 300, 1300, low + 5))
    assert_caught(reserved_track_problems(cell), f"reserved track {RESERVED_TRACKS[0]}")


def test_reserved_tracks_catch_met1_from_above(base):
    cell = broken(base)
    _, high = band(RESERVED_TRACKS[-1])
    cell.add(Rect("met1", 1000, high - 5, 1300, high + 300))
    assert_caught(reserved_track_problems(cell), f"reserved track {RESERVED_TRACKS[-1]}")


def test_reserved_tracks_catch_met1_pin(base):
    cell = broken(base)
    pin = left_pin(cell)
    track = RESERVED_TRACKS[1]
    swap_pin(cell, pin.name, Rect("met1", pin.rect.x0, track - 70, pin.rect.x1, track + 70))
    assert_caught(reserved_track_problems(cell), f"reserved track {track}")


def test_reserved_tracks_pass_at_band_edge(base):
    cell = broken(base)
    low, _ = band(min(RESERVED_TRACKS))
    _, high = band(max(RESERVED_TRACKS))
    cell.add(Rect("met1", 1000, low - 300, 1300, low))
    cell.add(Rect("met1", 1000, high, 1300, high + 300))
    assert reserved_track_problems(cell) == []


def test_ports_catch_missing_pin(base):
    cdl = ROOT / "cells" / f"{BASE}.cdl"
    assert port_problems(base, cdl) == []
    cell = broken(base)
    cell.pins = cell.pins[:-1]
    assert_caught(port_problems(cell, cdl), "differ from the CDL ports")


def test_ports_catch_extra_pin(base):
    cell = broken(base)
    pin = left_pin(cell)
    cell.pins.append(replace(pin, name="EXTRA"))
    assert_caught(port_problems(cell, ROOT / "cells" / f"{BASE}.cdl"), "EXTRA")


def test_ports_read_continuation_lines():
    cell = Cell("floorplan_demo")
    for name in ("A", "B", "Y", "VGND", "VPWR"):
        cell.pin(name, Rect("li1", 95, 1785, 265, 1955))
    assert port_problems(cell, CASES / "floorplan_ports_continued.cdl") == []


def test_ports_fail_without_subckt():
    cell = Cell("floorplan_demo")
    with pytest.raises(ValueError, match="no .SUBCKT floorplan_demo"):
        port_problems(cell, CASES / "floorplan_ports_missing.cdl")


def test_ports_fail_without_cdl(tmp_path):
    with pytest.raises(OSError):
        port_problems(Cell("floorplan_demo"), tmp_path / "floorplan_demo.cdl")
