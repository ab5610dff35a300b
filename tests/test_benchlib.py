# Bench runner checks
import sys
from pathlib import Path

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
