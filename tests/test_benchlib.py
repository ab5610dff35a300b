# Bench runner checks
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import benchlib  # noqa: E402


def test_short_cosim_reversal_is_reported_not_failed():
    log = "Cosim 1\nError: time reversal (0.000553750793->0.0005537507719) in Icarus Shim VPI!\ndone\n"
    assert benchlib.FAILURE.search(benchlib.cosim_checked(log, "deck")) is None


def test_long_cosim_reversal_fails():
    log = "Error: time reversal (0.0005537->0.0005536) in Icarus Shim VPI!\n"
    assert benchlib.FAILURE.search(benchlib.cosim_checked(log, "deck")) is not None


def test_other_errors_still_fail():
    log = ("Error: time reversal (0.000553750793->0.0005537507719) in Icarus Shim VPI!\n"
           "Error: unknown subckt\n")
    assert benchlib.FAILURE.search(benchlib.cosim_checked(log, "deck")) is not None


def test_printed_values_are_read():
    log = "Note: stop\nend_time = 5.7200133620e-04\nend_f_code = 6.0000000000e+01\n"
    assert benchlib.printed_values(log, ["end_time", "end_f_code"]) == {
        "end_time": 5.720013362e-04, "end_f_code": 60.0}


def test_a_missing_printed_value_fails():
    with pytest.raises(benchlib.BenchError):
        benchlib.printed_values("end_time = 5.72e-04\n", ["end_time", "end_done"])


@pytest.mark.parametrize("log", ["end_done = nan-ish\n", "end_done = 1\nend_done = 0\n"])
def test_a_garbled_or_repeated_value_fails(log):
    with pytest.raises(benchlib.BenchError):
        benchlib.printed_values(log, ["end_done"])
