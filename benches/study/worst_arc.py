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
    "hewfet_mux2i_1": ["sky130_fd_sc_hd__mux2i_1"],
    "hewfet_inv_1": ["sky130_fd_sc_hd__inv_1"],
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


def name_of(value):
    return str(value).strip('"')


def energy(library, cell_name, related, output, slew, load):
    """Rise plus fall internal energy of the output for one related pin, the largest over its when states."""
    cell = library.get_group("cell", cell_name)
    pin = next((pin for pin in cell.get_groups("pin") if name_of(pin.args[0]) == output), None)
    if pin is None:
        raise SystemExit(f"{cell_name} has no pin {output}")
    found = []
    for group in pin.get_groups("internal_power"):
        if name_of(group["related_pin"]) != related:
            continue
        tables = [group.get_groups(name) for name in ("rise_power", "fall_power")]
        if not all(tables):
            raise SystemExit(f"{cell_name}: internal power of {output} from {related} lacks a rise or fall table")
        found.append(sum(at(table[0], slew, load) for table in tables))
    if not found:
        raise SystemExit(f"{cell_name} has no internal power of {output} from {related}")
    return max(found)


def largest_input(library, cell_name):
    """Greatest input pin capacitance and its pin."""
    cell = library.get_group("cell", cell_name)
    inputs = [(float(pin["capacitance"]), name_of(pin.args[0])) for pin in cell.get_groups("pin")
              if name_of(pin["direction"]) == "input"]
    if not inputs:
        raise SystemExit(f"{cell_name} has no input pin")
    return max(inputs)


def figures(library, cell_name, slew, load):
    delay, arc = worst(library, cell_name, slew, load)
    related, output = arc.split(" ")[0], arc.split(" ")[2]
    return delay, arc, energy(library, cell_name, related, output, slew, load), largest_input(library, cell_name)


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
    print("| Cell | Worst arc | Delay (ps) | Energy (fJ) | Largest input (fF) | Kit cell | Worst arc | Delay (ps) | "
          "Energy (fJ) | Largest input (fF) | Delay ratio |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for cell, kit_cells in PAIRS.items():
        if not any(group.args and name_of(group.args[0]) == cell for group in ours.get_groups("cell")):
            raise SystemExit(f"{options.lib} has no cell {cell}")
        value, arc, joules, (farads, pin) = figures(ours, cell, options.slew, options.load)
        kit_value, kit_arc, kit_joules, (kit_farads, kit_pin), kit_name = max(
            figures(kit, name, options.slew, options.load) + (name,) for name in kit_cells)
        print(f"| {cell} | {arc} | {value * 1000:.1f} | {joules * 1000:.2f} | {pin} {farads * 1000:.2f} | "
              f"{kit_name.split('__')[1]} | {kit_arc} | {kit_value * 1000:.1f} | {kit_joules * 1000:.2f} | "
              f"{kit_pin} {kit_farads * 1000:.2f} | {value / kit_value:.2f} |")


if __name__ == "__main__":
    sys.exit(main())
