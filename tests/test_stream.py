import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

from hewfet import build

SOURCE = Path(__file__).resolve().parent.parent
CASE = SOURCE / "tests" / "cases" / "stream_two_slices.def"

specification = importlib.util.spec_from_file_location("stream", SOURCE / "flow" / "csa4_gp" / "stream.py")
stream = importlib.util.module_from_spec(specification)
specification.loader.exec_module(stream)



@pytest.fixture(scope="module")
def slices(tmp_path_factory):
    out = tmp_path_factory.mktemp("slices")
    assert build.main(["--out", str(out), "--root", str(SOURCE), "hewfet_tap_1", "hewfet_aoi21_1"]) == 0
    return out


def kit() -> tuple[Path, Path]:
    root = Path(os.environ["PDK_ROOT"])
    return root / stream.TECH_LEF, root / stream.KIT / "sky130A.map"


def run(slices: Path, out: Path, gds_names=("hewfet_tap_1", "hewfet_aoi21_1"), def_path=CASE):
    tech, layer_map = kit()
    lefs = [tech] + sorted((slices / "lef").glob("*.lef"))
    gds_files = [slices / "gds" / f"{name}.gds" for name in gds_names]
    return stream.stream(def_path, lefs, gds_files, layer_map, out)


def test_slices_keep_their_drawn_layers(slices, tmp_path):
    run(slices, tmp_path / "two.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "two.gds"))
    top = layout.top_cell()
    assert top.name == "two_slices"
    poly = layout.layer(66, 20)
    # Poly is drawn only in the AOI21's own GDS, so it arrives only through the slice
    assert not layout.cell(layout.cell_by_name("hewfet_aoi21_1")).shapes(poly).is_empty()
    assert layout.cell(layout.cell_by_name("hewfet_tap_1")).bbox().width() == 1300


def test_missing_slice_gds_fails(slices, tmp_path):
    with pytest.raises(stream.StreamError, match="no GDS for hewfet_aoi21_1"):
        run(slices, tmp_path / "two.gds", gds_names=("hewfet_tap_1",))
    assert not (tmp_path / "two.gds").exists()


def test_missing_def_fails(slices, tmp_path):
    with pytest.raises(stream.StreamError, match="missing"):
        run(slices, tmp_path / "two.gds", def_path=tmp_path / "none.def")


def test_garbled_def_fails(slices, tmp_path):
    garbled = tmp_path / "garbled.def"
    garbled.write_text(CASE.read_text().replace("COMPONENTS 2 ;", "COMPONENTS 2"))
    with pytest.raises(RuntimeError, match="Expected token: ;"):
        run(slices, tmp_path / "two.gds", def_path=garbled)


def test_main_needs_the_kit(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert stream.main([]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
