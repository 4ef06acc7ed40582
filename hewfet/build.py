"""Build every view of the library under build/."""

import argparse
import sys
from pathlib import Path

from . import cells, gds, lef, mag
from .checks import spacing

GENERATOR = "python3 -m hewfet.build (make)"


def ports(cdl: Path, name: str) -> list[str]:
    """Port order of a cell's .SUBCKT line, continuation lines included."""
    lines = cdl.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            found = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                found += more[1:].split()
            return found
    raise ValueError(f"{cdl}: no .SUBCKT {name}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hewfet.build")
    parser.add_argument("--out", default="build", help="output folder (default build)")
    parser.add_argument("--root", default=".", help="project root holding cells/")
    parser.add_argument("cells", nargs="*", help="slices to build (default: all)")
    args = parser.parse_args(argv)

    root = Path(args.root)
    out = Path(args.out)
    names = args.cells or list(cells.NAMES)
    failed = False
    for name in names:
        cell = cells.build(name)
        violations = spacing.check_in_row(cell)
        if violations:
            failed = True
            print(f"{name}: {len(violations)} relaxed-rule violation(s)", file=sys.stderr)
            for violation in violations:
                print(f"  {violation.message}", file=sys.stderr)
            continue
        # The LEF goes first: its pins are checked against the schematic's ports.
        order = ports(root / "cells" / f"{name}.cdl", name)
        lef.write(cell, out / "lef" / f"{name}.lef", GENERATOR, order, cells.lef_class(name))
        gds.write([cell], out / "gds" / f"{name}.gds")
        mag.write(cell, out / "mag" / f"{name}.mag", order)
        print(f"{name}: {cell.boundary.width / 1000:.2f} x {cell.boundary.height / 1000:.2f} um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
