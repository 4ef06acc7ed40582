import importlib.util
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

SCRIPT = Path(__file__).parent.parent / "benches" / "study" / "worst_arc.py"
spec = importlib.util.spec_from_file_location("worst_arc", SCRIPT)
worst_arc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(worst_arc)


def table(kind, value):
    return f"""{kind} ("t") {{
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
        values ("{value}, {value}", "{value}, {value}");
    }}"""


def timing(related, rise, fall):
    return f"""timing () {{
        related_pin : "{related}";
        {table("cell_rise", rise)}
        {table("cell_fall", fall)}
    }}"""


def power(related, rise, fall, when=""):
    condition = f'when : "{when}";' if when else ""
    return f"""internal_power () {{
        related_pin : "{related}";
        {condition}
        {table("rise_power", rise)}
        {table("fall_power", fall)}
    }}"""


def library(first, second, powers):
    return parse_liberty(f"""library (test) {{
    cell ("cell") {{
        pin ("A") {{ direction : "input"; capacitance : 0.002; }}
        pin ("B") {{ direction : "input"; capacitance : 0.003; }}
        pin ("Y") {{
            direction : "output";
            {first}
            {second}
            {powers}
        }}
    }}
}}""")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_is_the_slowest_in_either_order(order):
    arcs = [timing("A", 0.1, 0.2), timing("B", 0.3, 0.05)]
    if order:
        arcs.reverse()
    parsed = library(*arcs, power("B", 0.004, 0.001))
    delay, arc, joules, largest = worst_arc.figures(parsed, "cell", 0.05, 0.005)
    assert delay == pytest.approx(0.3)
    assert arc == "B -> Y cell_rise"
    assert joules == pytest.approx(0.005)
    assert largest == (0.003, "B")


def test_energy_takes_the_largest_when_state():
    powers = power("A", 0.001, 0.001, "B") + power("A", 0.002, 0.003, "!B")
    parsed = library(timing("A", 0.1, 0.2), "", powers)
    assert worst_arc.energy(parsed, "cell", "A", "Y", 0.05, 0.005) == pytest.approx(0.005)


def test_energy_without_a_table_for_the_worst_arc_fails():
    parsed = library(timing("A", 0.1, 0.2), "", power("B", 0.001, 0.001))
    with pytest.raises(SystemExit, match="no internal power of Y from A"):
        worst_arc.figures(parsed, "cell", 0.05, 0.005)


def test_interpolation_between_points():
    parsed = parse_liberty("""library (test) { cell ("cell") { pin ("Y") { timing () { related_pin : "A";
        cell_rise ("t") { index_1 ("0.0, 1.0"); index_2 ("0.0, 1.0"); values ("0.0, 1.0", "2.0, 3.0"); } } } } }""")
    group = parsed.get_group("cell", "cell").get_groups("pin")[0].get_groups("timing")[0].get_groups("cell_rise")[0]
    assert worst_arc.at(group, 0.5, 0.5) == pytest.approx(1.5)
