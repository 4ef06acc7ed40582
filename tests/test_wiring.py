from pathlib import Path

import pytest

from hewfet import wiring
from hewfet.wiring import WiringError

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "wiring_known.spice"
ORDER = CASES / "wiring_order.spice"
BROKEN = CASES / "wiring_broken.spice"


def approx(number):
    return pytest.approx(number, rel=1e-12)


# KNOWN VALUES
def test_known_cell():
    netlist = wiring.read(KNOWN, "known")
    assert len(netlist.capacitors) == 8
    assert wiring.per_net(netlist) == {"A": approx(1.45), "Y": approx(1.625), "n1": approx(0.2)}
    assert wiring.signal_total(netlist) == approx(2.075)
    assert wiring.supply_only(netlist) == approx(8.0)
    assert wiring.largest(netlist) == ("Y", approx(1.625))


def test_signal_pair_counts_once_in_total():
    netlist = wiring.read(KNOWN, "pair")
    assert wiring.per_net(netlist) == {"A": approx(1.0), "Y": approx(1.0)}
    assert wiring.signal_total(netlist) == approx(1.0)
    assert wiring.supply_only(netlist) == 0.0


def test_supplies_can_be_named():
    netlist = wiring.read(KNOWN, "known")
    assert wiring.signal_total(netlist, ["VGND", "VPWR"]) == approx(5.075)
    assert wiring.supply_only(netlist, ["VGND", "VPWR"]) == approx(5.0)


def test_port_with_no_capacitor_reads_zero():
    assert wiring.per_net(wiring.read(KNOWN, "unused")) == {"A": approx(1.0), "Y": 0.0}


def test_continuation_lines_are_joined():
    netlist = wiring.read(KNOWN, "continued")
    assert netlist.ports == ("A", "VGND", "VPWR")
    assert wiring.per_net(netlist) == {"A": approx(1.0)}


def test_upper_case_directives_and_values():
    assert wiring.signal_total(wiring.read(KNOWN, "upper")) == approx(1.0)


@pytest.mark.parametrize("cell, name", [("larger_first", "P"), ("larger_second", "Q"), ("equal", "P")])
def test_largest_net(cell, name):
    assert wiring.largest(wiring.read(ORDER, cell))[0] == name


# VALUES
@pytest.mark.parametrize("text, farads", [
    ("2.2642e-16", 2.2642e-16), ("0.5f", 0.5e-15), ("125a", 125e-18), ("1p", 1e-12), ("2MEG", 2e6),
    ("3m", 3e-3), ("0", 0.0), (".5e-15", 0.5e-15),
])
def test_value(text, farads):
    assert wiring.value(text) == approx(farads)


@pytest.mark.parametrize("text", ["abc", "", "1e-15x", "1ff", "inf", "nan", "1e999", "-1e-21", "1_0"])
def test_bad_value_fails(text):
    with pytest.raises(WiringError):
        wiring.value(text)


# BROKEN NETLISTS
@pytest.mark.parametrize("cell, message", [
    ("short_line", "found 3 fields"),
    ("long_line", "found 5 fields"),
    ("non_numeric", "'abc' is not a number"),
    ("negative", "is negative"),
    ("infinite", "is not finite"),
    ("same_net", "joins A to itself"),
    ("resistor", "resistor R0"),
    ("nested", ".subckt inside .subckt nested"),
    ("empty", "has no capacitors"),
    ("twice", "a second .subckt twice"),
    ("no_ends", "has no .ends"),
    ("absent", "no .subckt absent"),
])
def test_broken_netlist_fails(cell, message):
    with pytest.raises(WiringError, match=message.replace(".", r"\.")):
        wiring.read(BROKEN, cell)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.read(tmp_path / "missing.spice", "known")


def test_continuation_of_nothing_fails():
    with pytest.raises(WiringError, match="nothing to continue"):
        wiring.read(CASES / "wiring_continued_first.spice", "first")


def test_cell_without_signal_net_fails():
    with pytest.raises(WiringError, match="no signal net"):
        wiring.largest(wiring.read(KNOWN, "tap"))


# COMMAND LINE
def test_command_prints_figures(capsys):
    assert wiring.main([str(KNOWN), "known"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1:] == ["signal_fF = 2.075", "supply_fF = 8.000", "largest_fF = 1.625",
                         "net_A_fF = 1.450", "net_Y_fF = 1.625", "net_n1_fF = 0.200"]


def test_command_reads_signoff_netlist(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(KNOWN))
    assert wiring.main(["--from-env", "pair"]) == 0
    assert "signal_fF = 1.000" in capsys.readouterr().out


def test_net_names_are_sanitised(capsys):
    assert wiring.main([str(KNOWN), "odd_names"]) == 0
    assert "net_x1_n_a_fF = 0.300" in capsys.readouterr().out


@pytest.mark.parametrize("argv, message", [
    (["missing.spice", "known"], "cannot read"),
    ([str(KNOWN), "clash"], "both print as"),
    ([str(KNOWN), "tap"], "no signal net"),
    (["--from-env", "known"], "SIGNOFF_NETLIST is not set"),
])
def test_command_fails_with_nothing_on_stdout(argv, message, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main(argv) == 1
    output = capsys.readouterr()
    assert output.out == "" and message in output.err


@pytest.mark.parametrize("argv", [[str(KNOWN), "known", "--from-env"], ["known"]])
def test_command_needs_exactly_one_netlist(argv):
    with pytest.raises(SystemExit):
        wiring.main(argv)
