import pytest

from bairn import modelbench
from bairn.rfrun import BenchError

OUTPUT = """Circuit: model charging 100nF at -10 dBm
reached             =  6.897747e-03 targ=  6.897747e-03 trig=  0.000000e+00
reached = 6.897747e-03
flagged = -1.000000e+00
"""


def test_printed_value_is_read():
    assert modelbench.printed(OUTPUT, "reached", "charge") == pytest.approx(6.897747e-3)
    assert modelbench.printed(OUTPUT, "flagged", "charge") == -1.0


def test_missing_value_fails():
    with pytest.raises(BenchError, match="no number for threshold"):
        modelbench.printed(OUTPUT, "threshold", "charge")


@pytest.mark.parametrize("line", ["threshold = nan", "threshold = 1.3V3", "threshold = ",
                                  "threshold = inf"])
def test_garbled_value_fails(line):
    with pytest.raises(BenchError):
        modelbench.printed(line + "\n", "threshold", "threshold")


def test_points_are_named_by_power_and_rail():
    assert modelbench.point_name(-16, 0.5) == "error_m16dbm_500mv_pct"
    assert modelbench.point_name(-10, 0.8512) == "error_m10dbm_851mv_pct"
    assert modelbench.point_name(0, 1.1) == "error_p0dbm_1100mv_pct"

