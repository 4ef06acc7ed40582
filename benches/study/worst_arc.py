import argparse
import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

KIT = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
PAIRS = {
    "hewfet_xor_xnor_1": ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1"],
    "hewfet_cgen_1": ["sky130_fd_sc_hd__maj3_1"],
    "hewfet_aoi21_1": ["sky130_fd_sc_hd__a21oi_1"],
    "hewfet_tspc_dff_1": ["sky130_fd_sc_hd__dfxtp_1"],
}


def numbers(text):
    return [float(word) for word in str(text).translate(str.maketrans('[]",\\', '     ')).split()]


def interpolate(axis, value):
    """Index below and weight for linear interpolation, extrapolating past either end."""
    for index in range(len(axis) - 1):
        if value <= axis[index + 1] or index == len(axis) - 2:
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    raise ValueError("an axis needs two points")


def at(table, slew, load):
    first = numbers(table["index_1"])
    second = numbers(table["index_2"])
    rows = table.get_array("values")
    row, across = interpolate(first, slew)
    column, down = interpolate(second, load)
    low = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * down
    high = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * down
    return low + (high - low) * across


def worst(library, cell_name, slew, load):
    """Greatest cell_rise or cell_fall over the cell's delay arcs without a when, with its arc."""
    cell = library.get_group("cell", cell_name)
    found = None
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if "when" in timing or str(timing.get("timing_type", "combinational")).strip('"') not in (
                    "combinational", "rising_edge"):
                continue
            for name in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(name)
                if not tables:
                    continue
                value = at(tables[0], slew, load)
                arc = f"{str(timing['related_pin']).strip(chr(34))} -> {str(pin.args[0]).strip(chr(34))} {name}"
                if found is None or value > found[0]:
                    found = (value, arc)
    if found is None:
        raise SystemExit(f"{cell_name} has no delay arc")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lib", default="lib/hewfet__tt_025C_1v80.lib")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--slew", type=float, default=0.05, help="ns")
    parser.add_argument("--load", type=float, default=0.005, help="pF")
    options = parser.parse_args()

    ours = parse_liberty(Path(options.lib).read_text())
    kit_path = Path(os.environ["PDK_ROOT"], KIT, f"sky130_fd_sc_hd__{options.corner}.lib")
    kit = parse_liberty(kit_path.read_text())
    print(f"| Cell | Worst arc | Delay (ps) | Kit cell | Worst arc | Delay (ps) | Ratio |")
    print("|---|---|---|---|---|---|---|")
    for cell, kit_cells in PAIRS.items():
        value, arc = worst(ours, cell, options.slew, options.load)
        kit_worst = max((worst(kit, name, options.slew, options.load) + (name,) for name in kit_cells))
        print(f"| {cell} | {arc} | {value * 1000:.1f} | {kit_worst[2].split('__')[1]} | {kit_worst[1]} | "
              f"{kit_worst[0] * 1000:.1f} | {value / kit_worst[0]:.2f} |")


if __name__ == "__main__":
    sys.exit(main())
