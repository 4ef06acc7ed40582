import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hewfet import build, cells, gds, mag
from hewfet.geometry import Cell, Polygon
from hewfet.layers import LAYERS

ROOT = Path(__file__).resolve().parent.parent
MAGIC_SECONDS = 120

# Drawn layers, the boundary, and the pin shapes of every port. Magic writes no other layer from
# our .mag files, so none is ignored: a layer outside these in either GDS fails the comparison,
# and the label texts of both files must agree in layer, text and place.
COMPARED = ("nwell", "diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm", "li1", "mcon", "met1", "via",
            "met2", "prBoundary")
PINS = sorted({LAYERS[name].pin for name in LAYERS if LAYERS[name].pin})

# Lines Magic may print for each cell; any other line after the script starts fails the run
EXPECTED = (
    r"Cell (?P<cell>\S+) read from .*",
    r'"(?P<cell>\S+)" has a zero timestamp; it should be written out',
    r"to establish a correct timestamp\.",
    r"Generating output for cell (?P<cell>\S+)",
    r"hewfet: wrote (?P<cell>\S+)",
    # Magic 8.3 says this for one property of four values too, its own saved files included,
    # and still reads every box.
    r"Mask-hint property number of values is not divisible by four\.  Truncated\.",
)
START = 'Loading "compare.tcl" from command line.'


class MagicError(RuntimeError):
    pass


# MAGIC
def magic_gds(mags: dict[str, Path], out: Path, seconds: float = MAGIC_SECONDS) -> dict[str, Path]:
    """GDS that Magic writes from each .mag, by cell name."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise MagicError("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise MagicError(f"no Magic startup file at {rcfile}")
    for name, path in mags.items():
        if not path.is_file():
            raise FileNotFoundError(f"{name}: no .mag at {path}")
        if path.stem != name:
            raise MagicError(f"{path} does not hold a cell named {name}")

    out.mkdir(parents=True, exist_ok=True)
    script = []
    for name, path in mags.items():
        script += [f"load {{{path.with_suffix('')}}}", f"gds write {{{out / name}.gds}}",
                   f'puts "hewfet: wrote {name}"']
    script.append("quit -noprompt")
    (out / "compare.tcl").write_text("\n".join(script) + "\n")
    try:
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "compare.tcl"], cwd=out,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish within {seconds} s") from None
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise MagicError(f"Magic exited with {run.returncode}:\n{log}")
    check_log(log, list(mags))
    found = {name: out / f"{name}.gds" for name in mags}
    for name, path in found.items():
        if not path.is_file():
            raise MagicError(f"Magic wrote no GDS for {name}")
    return found


def check_log(log: str, names: list[str]) -> None:
    lines = log.splitlines()
    if START not in lines:
        raise MagicError(f"Magic never ran the script:\n{log}")
    wrote = []
    for line in lines[lines.index(START) + 1:]:
        line = line.strip()
        if not line:
            continue
        for pattern in EXPECTED:
            match = re.fullmatch(pattern, line)
            if match:
                break
        else:
            raise MagicError(f"Magic said: {line}")
        cell = match.groupdict().get("cell")
        if cell is not None and cell not in names:
            raise MagicError(f"Magic named a cell that was not asked for: {line}")
        if line.startswith("hewfet: wrote"):
            wrote.append(cell)
    if wrote != names:
        raise MagicError(f"Magic wrote {wrote}, not {names}")


# COMPARISON
def top(path: Path, name: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise MagicError(f"{path} holds no cell {name}")
    return layout, cell


def shapes(layout: db.Layout, cell: db.Cell) -> dict[tuple[int, int], db.Region]:
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = cell.begin_shapes_rec(index)
        iterator.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        region = db.Region(iterator)
        if not region.is_empty():
            found[(info.layer, info.datatype)] = region.merged()
    return found


def texts(layout: db.Layout, cell: db.Cell) -> set[tuple]:
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(((info.layer, info.datatype), shape.text.string, shape.text.x, shape.text.y))
    return found


def differences(ours: Path, theirs: Path, name: str, their_name: str | None = None) -> list[str]:
    """Layers and labels where Magic's GDS of the .mag differs from ours."""
    ours_layout, ours_cell = top(ours, name)
    theirs_layout, theirs_cell = top(theirs, their_name or name)
    ours_shapes, theirs_shapes = shapes(ours_layout, ours_cell), shapes(theirs_layout, theirs_cell)
    known = {LAYERS[layer].gds: layer for layer in COMPARED}
    known.update({pin: f"pin {pin[0]}/{pin[1]}" for pin in PINS})
    problems = []
    for number in sorted(set(ours_shapes) | set(theirs_shapes)):
        label = known.get(number, f"{number[0]}/{number[1]}")
        if number not in known:
            problems.append(f"{label}: layer outside the comparison")
            continue
        xor = ours_shapes.get(number, db.Region()) ^ theirs_shapes.get(number, db.Region())
        if not xor.is_empty():
            problems.append(f"{label}: {xor.count()} piece(s) differ, within {xor.bbox()} nm")
    for extra in sorted(texts(ours_layout, ours_cell) ^ texts(theirs_layout, theirs_cell)):
        problems.append(f"label {extra[1]} on {extra[0][0]}/{extra[0][1]} at ({extra[2]}, {extra[3]}) nm "
                        f"is in one file only")
    return problems


def write_views(folder: Path, cell: Cell) -> tuple[Path, Path]:
    order = build.ports(ROOT / "cells" / f"{cell.name}.cdl", cell.name)
    mag_path, gds_path = folder / "mag" / f"{cell.name}.mag", folder / "gds" / f"{cell.name}.gds"
    mag.write(cell, mag_path, order)
    gds.write([cell], gds_path)
    return mag_path, gds_path


def polygon_cell() -> Cell:
    cell = Cell("hewfet_polygon_case")
    cell.boundary = cell.rect("prBoundary", 0, 0, 920, 1000)
    cell.add(Polygon("met1", ((0, 0), (920, 0), (920, 300), (400, 300), (400, 1000), (0, 1000))))
    cell.rect("li1", 100, 100, 300, 800)
    return cell


def drop_rect(text: str, layer: str) -> str:
    lines = text.splitlines(keepends=True)
    index = lines.index(f"<< {layer} >>\n")
    assert lines[index + 1].startswith("rect ")
    return "".join(lines[:index + 1] + lines[index + 2:])


def add_rect(text: str, layer: str, rect: str) -> str:
    if f"<< {layer} >>\n" in text:
        return text.replace(f"<< {layer} >>\n", f"<< {layer} >>\n{rect}\n", 1)
    return text.replace("<< labels >>\n", f"<< {layer} >>\n{rect}\n<< labels >>\n", 1)


def drop_hint(text: str, hint: str) -> str:
    lines = text.splitlines(keepends=True)
    return "".join(line for line in lines if not line.startswith(f"string MASKHINTS_{hint} "))


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    written = {name: write_views(folder, cells.build(name)) for name in cells.NAMES}
    polygon = polygon_cell()
    written[polygon.name] = (folder / "mag" / f"{polygon.name}.mag", folder / "gds" / f"{polygon.name}.gds")
    mag.write(polygon, written[polygon.name][0], [])
    gds.write([polygon], written[polygon.name][1])
    return written


def variants(views: dict) -> dict[str, str]:
    """Damaged copies of the .mag views, by cell name."""
    aoi21 = views["hewfet_aoi21_1"][0].read_text()
    found = {
        "dropped": drop_rect(aoi21, "metal1"),
        "added": add_rect(aoi21, "locali", "rect 100 620 101 640"),    # one .mag unit wide
        "metal3": add_rect(aoi21, "metal3", "rect 100 620 140 660"),
    }
    for name in cells.NAMES:
        text = views[name][0].read_text()
        for hint in mag.HINTS.values():
            if f"string MASKHINTS_{hint} " in text:
                found[f"{name}_no_{hint}"] = drop_hint(text, hint)
    return found


# ONE MAGIC RUN FOR EVERY VIEW
@pytest.fixture(scope="module")
def magic_views(views, tmp_path_factory):
    folder = tmp_path_factory.mktemp("variants")
    mags = {name: paths[0] for name, paths in views.items()}
    for name, text in variants(views).items():
        mags[name] = folder / f"{name}.mag"
        mags[name].write_text(text)
    return magic_gds(mags, tmp_path_factory.mktemp("magic"))


# EVERY SLICE
@pytest.mark.parametrize("name", cells.NAMES)
def test_magic_writes_our_gds(name, views, magic_views):
    assert differences(views[name][1], magic_views[name], name) == []


@pytest.mark.parametrize("name", cells.NAMES)
def test_every_hint_is_needed(name, views, magic_views):
    layers = {"NSDM": "nsdm", "PSDM": "psdm", "NPC": "npc"}
    dropped = [hint for hint in layers if f"{name}_no_{hint}" in magic_views]
    assert {"NSDM", "PSDM"} <= set(dropped)
    for hint in dropped:
        problems = differences(views[name][1], magic_views[f"{name}_no_{hint}"], name, f"{name}_no_{hint}")
        assert [problem.split(":")[0] for problem in problems] == [layers[hint]]


def test_manhattan_polygon(views, magic_views):
    assert differences(views["hewfet_polygon_case"][1], magic_views["hewfet_polygon_case"],
                       "hewfet_polygon_case") == []


# ONE SHAPE OFF
def test_dropped_rectangle_differs(views, magic_views):
    problems = differences(views["hewfet_aoi21_1"][1], magic_views["dropped"], "hewfet_aoi21_1", "dropped")
    assert [problem.split(":")[0] for problem in problems] == ["met1"]


def test_added_rectangle_differs(views, magic_views):
    problems = differences(views["hewfet_aoi21_1"][1], magic_views["added"], "hewfet_aoi21_1", "added")
    assert [problem.split(":")[0] for problem in problems] == ["li1"]


def test_layer_outside_the_comparison_fails(views, magic_views):
    problems = differences(views["hewfet_aoi21_1"][1], magic_views["metal3"], "hewfet_aoi21_1", "metal3")
    assert problems == ["70/20: layer outside the comparison"]


def test_label_in_one_file_only(views, magic_views):
    problems = differences(views["hewfet_tap_1"][1], magic_views["hewfet_aoi21_1"], "hewfet_tap_1", "hewfet_aoi21_1")
    assert any(problem.startswith("label A1 on 67/5") for problem in problems), problems


def test_missing_cell_in_gds(views, magic_views):
    with pytest.raises(MagicError, match="holds no cell"):
        differences(views["hewfet_tap_1"][1], magic_views["hewfet_tap_1"], "hewfet_tap_1", "hewfet_aoi21_1")


# RUNS THAT MUST NOT PASS
def test_missing_mag(tmp_path):
    with pytest.raises(FileNotFoundError):
        magic_gds({"hewfet_tap_1": tmp_path / "hewfet_tap_1.mag"}, tmp_path / "magic")


@pytest.mark.parametrize("change", [
    lambda text: "garbage\n" + text.split("\n", 1)[1],
    lambda text: text.replace("<< locali >>", "<< localli >>"),
    lambda text: text[:len(text) // 2],
], ids=["first_line", "unknown_type", "cut_short"])
def test_garbled_mag(change, views, tmp_path):
    path = tmp_path / "hewfet_aoi21_1.mag"
    path.write_text(change(views["hewfet_aoi21_1"][0].read_text()))
    with pytest.raises(MagicError, match="Magic said"):
        magic_gds({"hewfet_aoi21_1": path}, tmp_path / "magic")


def test_rect_of_three_numbers_differs(views, tmp_path):
    # Magic reads this line without a word, so only the comparison catches it
    path = tmp_path / "hewfet_aoi21_1.mag"
    text = views["hewfet_aoi21_1"][0].read_text()
    path.write_text(text.replace("\nrect 0 -48 460 -17\n", "\nrect 0 -48 460\n"))
    found = magic_gds({"hewfet_aoi21_1": path}, tmp_path / "magic")
    problems = differences(views["hewfet_aoi21_1"][1], found["hewfet_aoi21_1"], "hewfet_aoi21_1")
    assert [problem.split(":")[0] for problem in problems] == ["met1"]


def test_magic_not_on_path(views, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="not on PATH"):
        magic_gds({"hewfet_tap_1": views["hewfet_tap_1"][0]}, tmp_path / "magic")


def test_magic_time_out(views, tmp_path):
    with pytest.raises(MagicError, match="did not finish"):
        magic_gds({"hewfet_tap_1": views["hewfet_tap_1"][0]}, tmp_path / "magic", seconds=0.01)


def test_log_without_the_script_fails():
    with pytest.raises(MagicError, match="never ran"):
        check_log("Using NULL graphics device.\n", ["hewfet_tap_1"])


def test_log_missing_a_cell_fails():
    with pytest.raises(MagicError, match="wrote"):
        check_log(f"{START}\nhewfet: wrote hewfet_tap_1\n", ["hewfet_tap_1", "hewfet_aoi21_1"])


# WRITER
def test_slanted_polygon_is_refused():
    cell = polygon_cell()
    cell.add(Polygon("met2", ((0, 0), (200, 0), (0, 200))))
    with pytest.raises(mag.MagError, match="Manhattan"):
        mag.text(cell, [])


def test_diffusion_without_implant_is_refused():
    cell = polygon_cell()
    cell.rect("diff", 100, 100, 500, 520)
    with pytest.raises(mag.MagError, match="no implant"):
        mag.text(cell, [])


def test_contact_off_its_base_is_refused():
    cell = polygon_cell()
    cell.rect("nsdm", 0, 0, 920, 1000)
    cell.rect("diff", 100, 100, 500, 520)
    cell.rect("licon1", 400, 200, 570, 370)
    with pytest.raises(mag.MagError, match="licon1"):
        mag.text(cell, [])


def test_pins_must_match_ports():
    cell = cells.build("hewfet_tap_1")
    with pytest.raises(mag.MagError, match="schematic's ports"):
        mag.text(cell, ["VGND", "VPWR", "VPB"])
    with pytest.raises(mag.MagError, match="schematic's ports"):
        mag.text(cell, ["VGND"])


def test_port_order_follows_the_schematic():
    cell = cells.build("hewfet_aoi21_1")
    order = build.ports(ROOT / "cells" / "hewfet_aoi21_1.cdl", "hewfet_aoi21_1")
    lines = mag.text(cell, order).splitlines()
    labels = [label.split()[-1] for label, line in zip(lines, lines[1:]) if line.startswith("port ")]
    numbers = [int(line.split()[1]) for line in lines if line.startswith("port ")]
    assert labels == order
    assert numbers == list(range(1, len(order) + 1))
