"""Streams the routed DEF with the slices' own GDS in place of their LEF abstracts."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path("sky130A/libs.tech/klayout/tech")
TECH_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")


class StreamError(RuntimeError):
    pass


def stream(def_path: Path, lefs: list[Path], gds_files: list[Path], layer_map: Path, out: Path) -> db.Layout:
    for path in [def_path, layer_map, *lefs, *gds_files]:
        if not path.is_file():
            raise StreamError(f"{path} is missing")
    if not gds_files:
        raise StreamError("no cell GDS given")

    slices = db.Layout()
    for path in gds_files:
        slices.read(str(path))

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map.resolve())
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_layouts = [slices]
    # Mode 2 takes every macro from the GDS by its FOREIGN name and draws no LEF geometry,
    # so a slice missing from the GDS shows up as an empty cell and fails below.
    config.macro_resolution_mode = 2

    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: expected one top cell, found {[cell.name for cell in tops]}")
    top = tops[0]

    # SLICES
    placed = {layout.cell(index).name for index in top.called_cells()}
    known = {cell.name for cell in slices.each_cell()}
    missing = sorted(name for name in placed if name.startswith("hewfet_") and name not in known)
    if missing:
        raise StreamError(f"no GDS for {', '.join(missing)}")
    empty = sorted(name for name in placed if layout.cell(layout.cell_by_name(name)).is_empty())
    if empty:
        raise StreamError(f"cells with no geometry after streaming: {', '.join(empty)}")

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return layout


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 flow/csa4_gp/stream.py")
    parser.add_argument("--def", dest="def_path", default="build/csa4_gp/final.def")
    parser.add_argument("--out", default="build/csa4_gp/final.gds")
    parser.add_argument("--cells", default="build", help="folder holding lef/ and gds/ of the slices")
    args = parser.parse_args(argv)

    if "PDK_ROOT" not in os.environ:
        print("stream: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(os.environ["PDK_ROOT"])
    cells = Path(args.cells)
    lefs = [kit / TECH_LEF] + sorted((cells / "lef").glob("hewfet_*.lef"))
    gds_files = sorted((cells / "gds").glob("hewfet_*.gds"))
    try:
        layout = stream(Path(args.def_path), lefs, gds_files, kit / KIT / "sky130A.map", Path(args.out))
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: {args.out}, top cell {layout.top_cell().name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
