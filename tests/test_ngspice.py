import pytest

from hewfet import ngspice
from hewfet.ngspice import NgspiceError

NAMES = ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


@pytest.fixture
def environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cell.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


# SIGNOFF ENVIRONMENT
def test_values_come_in_the_order_named(environment):
    assert ngspice.signoff_environment(NAMES) == ("cell.spice", "run", "1.8")
    assert ngspice.signoff_environment(NAMES[::-1]) == ("1.8", "run", "cell.spice")


def test_a_folder_stands_in_for_signoff_dir_alone(environment):
    assert ngspice.signoff_environment(NAMES, "elsewhere") == ("cell.spice", "elsewhere", "1.8")


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("empty", [True, False])
def test_an_unset_or_empty_variable_fails(environment, monkeypatch, name, empty):
    if empty:
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.delenv(name)
    with pytest.raises(NgspiceError, match=f"{name} is not set"):
        ngspice.signoff_environment(NAMES, "elsewhere" if name != "SIGNOFF_DIR" else None)


# SUPPLY
@pytest.mark.parametrize("text, value", [("1.8", 1.8), ("1e-3", 1e-3)])
def test_positive_supply_is_read(text, value):
    assert ngspice.supply("SIGNOFF_VDD", text) == value


@pytest.mark.parametrize("text", ["0", "-0.001", "-1.8"])
def test_supply_that_is_not_positive_fails(text):
    with pytest.raises(NgspiceError, match=f"SIGNOFF_VDD is {text}, not a positive supply"):
        ngspice.supply("SIGNOFF_VDD", text)


@pytest.mark.parametrize("text", ["1v8", "nan", "inf", ""])
def test_garbled_supply_fails(text):
    with pytest.raises(NgspiceError, match="SIGNOFF_VDD is not a number"):
        ngspice.supply("SIGNOFF_VDD", text)
