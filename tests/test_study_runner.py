import importlib.util
import math
import sys
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[1] / "benches" / "study"
RUNNER = STUDY / "run_xor_input_load.py"
sys.path.insert(0, str(STUDY))
spec = importlib.util.spec_from_file_location("run_xor_input_load", RUNNER)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

NAMES = ["q_a_c0", "delay_ax_c0", "vx_s00", "vxn_s00"]
LOG = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

q_a_c0              =  1.49160e-14 from=  8.00000e-10 to=  4.00000e-09
delay_ax_c0         =  1.056615e-10 targ=  1.219098e-09 trig=  1.113436e-09
vx_s00              =  3.873093e-06
vxn_s00             =  1.600000e+00
"""
SUPPLY = runner.SS_SUPPLY
LIMIT = runner.RAIL_MARGIN * SUPPLY


# LOG PARSING

def test_every_value_parses():
    values = runner.parse_log(LOG, NAMES)
    assert values == {"q_a_c0": 1.49160e-14, "delay_ax_c0": 1.056615e-10,
                      "vx_s00": 3.873093e-06, "vxn_s00": 1.6}


def test_missing_measurement_fails():
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith("vx_s00"))
    with pytest.raises(runner.LogError, match="vx_s00"):
        runner.parse_log(log, NAMES)


@pytest.mark.parametrize("garbled", ["nan", "-nan", "inf", "1.2.3", "1.6e+00V"])
def test_garbled_value_fails(garbled):
    log = LOG.replace("1.49160e-14", garbled)
    with pytest.raises(runner.LogError, match="q_a_c0"):
        runner.parse_log(log, NAMES)


@pytest.mark.parametrize("report", [
    "Error: measure  q_a_c0  (INTEG) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1.21e-09, timestep = 1.25e-22",
])
def test_ngspice_error_line_fails(report):
    with pytest.raises(runner.LogError, match="ngspice reported"):
        runner.parse_log(LOG + report + "\n", NAMES)


@pytest.mark.parametrize("field", ["from=  nan", "to= -nan", "from=  8.0e-10.0"])
def test_garbled_window_fails(field):
    log = LOG.replace("1.49160e-14 from=  8.00000e-10", "0.00000e+00 " + field)
    assert log != LOG
    with pytest.raises(runner.LogError, match="q_a_c0"):
        runner.parse_log(log, NAMES)


def test_empty_log_fails():
    with pytest.raises(runner.LogError, match="missing"):
        runner.parse_log("", NAMES)


# RAIL MARGIN

@pytest.mark.parametrize("high, level", [(True, SUPPLY - LIMIT), (False, LIMIT)])
def test_level_at_margin_passes(high, level):
    assert runner.on_rail(level, high)


@pytest.mark.parametrize("high, level", [(True, SUPPLY - LIMIT - 0.001), (False, LIMIT + 0.001)])
def test_level_past_margin_fails(high, level):
    assert not runner.on_rail(level, high)


@pytest.mark.parametrize("high", [True, False])
def test_level_on_wrong_rail_fails(high):
    assert not runner.on_rail(0.0 if high else SUPPLY, high)


@pytest.mark.parametrize("high", [True, False])
def test_level_not_a_number_fails(high):
    assert not runner.on_rail(math.nan, high)
