import copy
from dataclasses import replace

import pytest

from hewfet import cells, lef
from hewfet.floorplan import (BIT, BIT_NETS, CLOCKS, EDGE_LANE, HEIGHT, LANDING_CLEAR, MET2_OFFSET, MET2_PITCH,
                              PORTS, RESERVED_TRACKS, VIA1_PAD, Port)
from hewfet.geometry import Cell, Rect

SUPPLIES = {"VGND", "VPWR", "VPB", "VNB"}
MCON = 170
SECOND_MCON = MCON + 190            # ct.2 pitch
RAIL_REACH = 240

# Listed misses, slices not yet on floorplan v2 (signoff/pending)
NOT_REDRAWN: set[str] = set()


def drawn_with_plan():
    return [name for name in cells.NAMES if name in PORTS]


def marked(names):
    params = []
    for name in names:
        marks = []
        if name in NOT_REDRAWN:
            marks = [pytest.mark.xfail(strict=True, reason=f"{name} is not redrawn on floorplan v2")]
        params.append(pytest.param(name, marks=marks))
    return params


_built: dict[str, Cell] = {}


def built(name: str) -> Cell:
    if name not in _built:
        _built[name] = cells.build(name)
    return _built[name]


# GEOMETRY
def signal_pins(cell: Cell):
    """Edge pins on li1; a flip-flop's met2 clock pin has its own test in test_floorplan.py."""
    clock = CLOCKS.get(cell.name, ("",))[0]
    return [pin for pin in cell.pins if pin.name not in SUPPLIES and pin.name != clock]


def pin_li1(cell: Cell, pin) -> list[Rect]:
    """li1 shapes that touch the pin, directly or through each other."""
    found = [pin.rect]
    rest = [shape for shape in cell.shapes if shape.layer == "li1" and shape != pin.rect]
    grew = True
    while grew:
        grew = False
        for shape in list(rest):
            if any(lef._touching(shape, member) for member in found):
                found.append(shape)
                rest.remove(shape)
                grew = True
    return found


def covered(shapes: list[Rect], box: Rect) -> bool:
    """True where the union of shapes covers box (checked on a 5 nm grid of cell edges)."""
    xs = sorted({box.x0, box.x1} | {v for s in shapes for v in (s.x0, s.x1) if box.x0 < v < box.x1})
    ys = sorted({box.y0, box.y1} | {v for s in shapes for v in (s.y0, s.y1) if box.y0 < v < box.y1})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(s.x0 <= cx <= s.x1 and s.y0 <= cy <= s.y1 for s in shapes):
                return False
    return True


def mcon_site(x: int, y: int) -> Rect:
    return Rect("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)


def pin_edge(cell: Cell, pin) -> str:
    left, right = cell.boundary.x0, cell.boundary.x1
    return "left" if pin.rect.x0 - left < right - pin.rect.x1 else "right"


def landing(cell: Cell, pin) -> tuple[int, int] | None:
    """Centre of the router's mcon on the first met2 track in from the pin's edge, if the pin covers it."""
    row = (pin.rect.y0 + pin.rect.y1) // 2
    if pin_edge(cell, pin) == "left":
        x = cell.boundary.x0 + MET2_OFFSET
    else:
        x = cell.boundary.x1 - MET2_OFFSET
    if covered(pin_li1(cell, pin), mcon_site(x, row)):
        return x, row
    return None


def via_pad(x: int, y: int) -> Rect:
    return Rect("met1", x - VIA1_PAD[0] // 2, y - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2, y + VIA1_PAD[1] // 2)


def gap(a: Rect, b: Rect) -> float:
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def met1(cell: Cell) -> list[Rect]:
    shapes = [s for s in cell.shapes if s.layer == "met1"]
    return shapes + [p.rect for p in cell.pins if p.rect.layer == "met1" and p.name not in ("VGND", "VPWR")]


def placed(cell: Cell, dx: int, flip_x: bool, flip_y: bool) -> Cell:
    """A copy of a slice moved by dx, mirrored about its own centre line in x and/or y."""
    width = cell.boundary.x1

    def move(rect: Rect) -> Rect:
        x0, x1 = (width - rect.x1, width - rect.x0) if flip_x else (rect.x0, rect.x1)
        y0, y1 = (HEIGHT - rect.y1, HEIGHT - rect.y0) if flip_y else (rect.y0, rect.y1)
        return Rect(rect.layer, x0 + dx, y0, x1 + dx, y1)

    out = Cell(cell.name)
    out.boundary = move(cell.boundary)
    out.shapes = [move(s) for s in cell.shapes if isinstance(s, Rect)]
    out.pins = [replace(p, rect=move(p.rect)) for p in cell.pins]
    return out


# CHECKS
def plan_problems(cell: Cell) -> list[str]:
    plan = PORTS[cell.name]
    found = []
    names = {pin.name for pin in signal_pins(cell)}
    if names != set(plan):
        found.append(f"{cell.name}: pins {sorted(names)} differ from the plan's {sorted(plan)}")
    for pin in signal_pins(cell):
        if pin.name not in plan:
            continue
        row = (pin.rect.y0 + pin.rect.y1) // 2
        if Port(pin_edge(cell, pin), row) != plan[pin.name]:
            found.append(f"{cell.name}: pin {pin.name} is at the {pin_edge(cell, pin)} edge on row {row} nm, "
                         f"the port plan has {plan[pin.name]}")
    return found


def landing_problems(cell: Cell) -> list[str]:
    found = []
    for pin in signal_pins(cell):
        point = landing(cell, pin)
        if point is None:
            found.append(f"{cell.name}: pin {pin.name} covers no mcon {MET2_OFFSET} nm in from its edge")
            continue
        pad = via_pad(*point)
        own = lef.net(cell, pin.rect)
        for shape in met1(cell):
            if any(shape is mine for mine in own):
                continue
            if gap(pad, shape) < LANDING_CLEAR:
                found.append(f"{cell.name}: {shape.describe()} is {gap(pad, shape):.0f} nm from the landing of "
                             f"{pin.name}, under {LANDING_CLEAR} nm")
    return found


def facing_problems(left: Cell, right: Cell) -> list[str]:
    """Landings and met1 of two abutting placed slices keep LANDING_CLEAR across the joint."""
    found = []
    for near, far in ((left, right), (right, left)):
        for pin in signal_pins(near):
            point = landing(near, pin)
            if point is None:
                continue
            pad = via_pad(*point)
            others = met1(far) + [via_pad(*p) for p in (landing(far, q) for q in signal_pins(far)) if p]
            for shape in others:
                if gap(pad, shape) < LANDING_CLEAR:
                    found.append(f"{near.name} {pin.name} and {far.name}: {gap(pad, shape):.0f} nm across the joint")
    return found


def supply_lane_problems(cell: Cell) -> list[str]:
    """li1 joined to a rail keeps clear of the rows of the pins at its edge, inside the edge lane."""
    width = cell.boundary.x1
    clear = 190 + 85                     # li.3 and half a pin
    rows = {"left": [], "right": []}
    for name, port in PORTS[cell.name].items():
        rows[port.edge].append(port.row)
    found = []
    for shape in cell.shapes:
        if shape.layer != "li1" or shape.x1 - shape.x0 >= width:
            continue
        if not (shape.y0 <= RAIL_REACH // 2 or shape.y1 >= HEIGHT - RAIL_REACH // 2):
            continue
        edges = [edge for edge, inside in (("left", shape.x0 < EDGE_LANE), ("right", shape.x1 > width - EDGE_LANE))
                 if inside]
        for edge in edges:
            for row in rows[edge]:
                if shape.y0 - clear < row < shape.y1 + clear:
                    found.append(f"{cell.name}: supply {shape.describe()} blocks the {edge} pin row at {row} nm")
    return found


def drop_problems(cell: Cell) -> list[str]:
    """A pin where a crossing net drops holds a second mcon beside its landing."""
    found = []
    drops = {pin for net in BIT_NETS if net.kind == "crossing"
             for slice_name, pin in net.pins
             if dict(BIT)[slice_name] == cell.name and PORTS[cell.name][pin].edge == "left"}
    for pin in signal_pins(cell):
        if pin.name not in drops:
            continue
        point = landing(cell, pin)
        if point is None:
            found.append(f"{cell.name}: drop pin {pin.name} has no landing")
            continue
        x, y = point
        shapes = pin_li1(cell, pin)
        sites = [mcon_site(x + SECOND_MCON, y), mcon_site(x, y + SECOND_MCON), mcon_site(x, y - SECOND_MCON)]
        if not any(covered(shapes, site) for site in sites):
            found.append(f"{cell.name}: drop pin {pin.name} holds one mcon")
    return found


# DRAWN SLICES
@pytest.mark.parametrize("name", marked(drawn_with_plan()))
def test_slice_follows_the_port_plan(name):
    assert plan_problems(built(name)) == []


@pytest.mark.parametrize("name", marked(drawn_with_plan()))
def test_every_pin_has_a_clear_landing(name):
    assert landing_problems(built(name)) == []


@pytest.mark.parametrize("name", marked(drawn_with_plan()))
def test_drop_pins_hold_two_mcons(name):
    assert drop_problems(built(name)) == []


@pytest.mark.parametrize("name", drawn_with_plan())
def test_supply_straps_keep_clear_of_edge_pin_rows(name):
    assert supply_lane_problems(built(name)) == []


def pairs():
    names = list(cells.NAMES)
    params = []
    for left in names:
        for right in names:
            for flip_x in (False, True):
                for flip_y in (False, True):
                    params.append(pytest.param(left, right, flip_x, flip_y,
                                               id=f"{left}-{right}-{'MY' if flip_x else 'R0'}-{'MX' if flip_y else 'up'}"))
    return params


@pytest.mark.parametrize("left, right, flip_x, flip_y", pairs())
def test_facing_landings_clear(left, right, flip_x, flip_y):
    a = placed(built(left), 0, False, flip_y)
    b = placed(built(right), built(left).boundary.x1, flip_x, flip_y)
    assert facing_problems(a, b) == []


# THE PLAN ITSELF
def test_bridges_join_a_right_pin_to_the_next_left_pin_on_one_row():
    order = [slot for slot, _ in BIT]
    kinds = dict(BIT)
    for net in BIT_NETS:
        if net.kind != "bridge":
            continue
        (a, pin_a), (b, pin_b) = net.pins
        assert order.index(b) == order.index(a) + 1, net
        port_a, port_b = PORTS[kinds[a]][pin_a], PORTS[kinds[b]][pin_b]
        assert (port_a.edge, port_b.edge) == ("right", "left"), net
        assert port_a.row == port_b.row, net


def crossing_spans():
    order = [slot for slot, _ in BIT]
    kinds = dict(BIT)
    spans = []
    for net in BIT_NETS:
        if net.kind != "crossing":
            continue
        first, last = net.pins[0], net.pins[-1]
        start_port = PORTS[kinds[first[0]]][first[1]]
        # A net that drops at a left pin first enters from the column's left edge
        start = 0 if start_port.edge == "left" else order.index(first[0]) + 1
        end = order.index(last[0]) - 1
        spans.append((net, set(range(start, end + 1))))
    return spans


def test_crossings_use_reserved_tracks_and_never_share_one_over_a_slice():
    spans = crossing_spans()
    for net, slots in spans:
        assert net.track in RESERVED_TRACKS, net
        assert slots, net
    for index, (net, slots) in enumerate(spans):
        for other, other_slots in spans[index + 1:]:
            if net.track == other.track:
                assert not slots & other_slots, (net.name, other.name)


def test_crossings_drop_at_left_pins_and_rise_at_right_pins():
    kinds = dict(BIT)
    for net in BIT_NETS:
        if net.kind != "crossing":
            continue
        for slot, pin in net.pins[1:]:
            assert PORTS[kinds[slot]][pin].edge == "left", net
        first = PORTS[kinds[net.pins[0][0]]][net.pins[0][1]]
        assert first.edge in ("left", "right"), net


def test_landings_sit_on_met2_tracks():
    assert MET2_OFFSET == MET2_PITCH // 2
    assert EDGE_LANE == 530


# BROKEN COPIES
BASE = "hewfet_aoi21_1"


def broken() -> Cell:
    return copy.deepcopy(built(BASE))


def test_plan_catches_a_pin_one_track_off():
    cell = broken()
    pin = next(p for p in cell.pins if p.name == "A1")
    cell.pins = [replace(p, rect=p.rect.moved(0, 340)) if p is pin else p for p in cell.pins]
    assert any("pin A1" in problem for problem in plan_problems(cell))


def test_landing_catches_a_pin_one_grid_step_short():
    cell = broken()
    pin = next(p for p in cell.pins if p.name == "A2")
    # The lane beyond the pin box would still reach the landing, so drop it with the box
    lane = [s for s in pin_li1(cell, pin) if s is not pin.rect]
    cell.shapes = [s for s in cell.shapes if not any(s is shape for shape in lane)]
    limit = MET2_OFFSET + MCON // 2
    cell.pins = [replace(p, rect=replace(p.rect, x1=limit - 5)) if p is pin else p for p in cell.pins]
    assert any("A2 covers no mcon" in problem for problem in landing_problems(cell))
    cell.pins = [replace(p, rect=replace(p.rect, x1=limit)) if p.name == "A2" else p for p in cell.pins]
    assert not any("A2 covers no mcon" in problem for problem in landing_problems(cell))


def test_landing_catches_met1_one_grid_step_inside_the_clearance():
    cell = broken()
    pin = next(p for p in cell.pins if p.name == "A1")
    x, y = landing(cell, pin)
    pad = via_pad(x, y)
    cell.add(Rect("met1", pad.x1 + LANDING_CLEAR - 5, y - 100, pad.x1 + LANDING_CLEAR + 300, y + 100))
    assert any("from the landing of A1" in problem for problem in landing_problems(cell))


def test_landing_passes_met1_at_the_clearance():
    cell = broken()
    pin = next(p for p in cell.pins if p.name == "A1")
    x, y = landing(cell, pin)
    pad = via_pad(x, y)
    cell.add(Rect("met1", pad.x1 + LANDING_CLEAR, y - 100, pad.x1 + LANDING_CLEAR + 300, y + 100))
    assert not any("from the landing of A1" in problem for problem in landing_problems(cell))


def test_facing_catches_a_neighbour_one_grid_step_close():
    cell = built(BASE)
    width = cell.boundary.x1
    a = placed(cell, 0, False, False)
    b = placed(cell, width - 5, True, False)
    b.pins = [replace(p, rect=replace(p.rect, x0=max(p.rect.x0, width - 5))) for p in b.pins]
    assert facing_problems(a, b)
    assert facing_problems(a, placed(cell, width, True, False)) == []


def test_facing_is_checked_in_both_orders():
    cell = built(BASE)
    width = cell.boundary.x1
    pin = next(p for p in cell.pins if p.name == "B1")
    x, y = landing(cell, pin)
    reach = via_pad(x, y).x1 + LANDING_CLEAR - 5 - width
    intruder = Cell("intruder", boundary=Rect("prBoundary", 0, 0, 920, HEIGHT))
    intruder.add(Rect("met1", reach, y - 100, reach + 300, y + 100))
    assert facing_problems(placed(cell, 0, False, False), placed(intruder, width, False, False))
    assert facing_problems(placed(intruder, 0, True, False), placed(cell, 920, True, False))
    intruder.shapes = [Rect("met1", reach + 5, y - 100, reach + 305, y + 100)]
    assert facing_problems(placed(cell, 0, False, False), placed(intruder, width, False, False)) == []


def test_supply_lane_catches_a_strap_one_grid_step_near_a_pin_row():
    row = min(port.row for port in PORTS[BASE].values() if port.edge == "left")
    cell = broken()
    cell.add(Rect("li1", EDGE_LANE - 175, 0, EDGE_LANE - 5, row - 275 + 5))
    assert supply_lane_problems(cell)
    cell = broken()
    cell.add(Rect("li1", EDGE_LANE - 175, 0, EDGE_LANE - 5, row - 275))
    assert supply_lane_problems(cell) == []
    cell = broken()
    cell.add(Rect("li1", EDGE_LANE, 0, EDGE_LANE + 170, row + 500))
    assert supply_lane_problems(cell) == []


def test_landing_passes_met1_of_its_own_net():
    cell = broken()
    pin = next(p for p in cell.pins if p.name == "A1")
    x, y = landing(cell, pin)
    cell.add(Rect("mcon", x - 85, y - 85, x + 85, y + 85))
    cell.add(Rect("met1", x - 115, y - 145, x + 400, y + 145))
    assert not any("landing of A1" in problem for problem in landing_problems(cell))


def test_drop_catches_a_single_mcon_pin():
    cell = Cell("hewfet_xor_xnor_1", boundary=Rect("prBoundary", 0, 0, 4600, HEIGHT))
    row = PORTS["hewfet_xor_xnor_1"]["A"].row
    cell.pin("A", Rect("li1", 95, row - 85, 315, row + 85))
    assert drop_problems(cell) == ["hewfet_xor_xnor_1: drop pin A holds one mcon"]
    cell.add(Rect("li1", 95, row - 85, 675, row + 85))
    assert drop_problems(cell) == []
