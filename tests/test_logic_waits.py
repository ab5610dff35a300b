# Logic wait tests
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import benchlib  # noqa: E402
import logic_waits  # noqa: E402
import measure  # noqa: E402

VDDD = 1.2


def pulse_train(rise, last_fall, stop=6e-6, step=1e-9):
    """osc_det high from rise, with a glitch low before its last fall."""
    t = np.arange(0, stop, step)
    high = (t >= rise) & (t < last_fall)
    high &= ~((t >= last_fall - 0.4e-6) & (t < last_fall - 0.3e-6))
    return t, np.where(high, VDDD, 0.0)


def test_last_fall_takes_the_last_edge():
    t, v = pulse_train(0.5e-6, 3.2e-6)
    # the glitch 0.4 us earlier is not the last fall
    assert measure.last_fall(t, v, VDDD / 2, 1e-6, 5e-6) == pytest.approx(2.2e-6, abs=2e-9)
    t, v = pulse_train(0.5e-6, 1.6e-6)
    assert measure.last_fall(t, v, VDDD / 2, 1e-6, 5e-6) == pytest.approx(0.6e-6, abs=2e-9)


def test_last_fall_rejects_a_rising_edge():
    t = np.arange(0, 6e-6, 1e-9)
    rising = np.where(t >= 2e-6, VDDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.last_fall(t, rising, VDDD / 2, 1e-6, 5e-6)
    # still high at the window's end
    t, v = pulse_train(0.5e-6, 5.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.last_fall(t, v, VDDD / 2, 1e-6, 5e-6)


def test_last_fall_rejects_garbled_records():
    t, v = pulse_train(0.5e-6, 3.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.last_fall(t, np.where(t > 4e-6, np.nan, v), VDDD / 2, 1e-6, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.last_fall(t[::-1], v, VDDD / 2, 1e-6, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.last_fall(t[:-5], v, VDDD / 2, 1e-6, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.last_fall(t, v, VDDD / 2, 1e-6, 7e-6)
    with pytest.raises(measure.MeasureError):
        measure.last_fall([], [], VDDD / 2, 1e-6, 5e-6)


def detector(rest, kick, tau, at, stop=8e-6, step=1e-9):
    """Detector output at rest, kicked at a time and decaying back."""
    t = np.arange(0, stop, step)
    return t, rest + np.where(t >= at, kick * np.exp(-(t - at) / tau), 0.0)


def test_settle_time_of_a_decay():
    # a 30 mV kick decaying with 0.2 us leaves a 3 mV band after 0.2 ln 10 us
    t, v = detector(0.85, 30e-3, 0.2e-6, 2e-6)
    expected = 0.2e-6 * np.log(10)
    assert measure.settle_time(t, v, 0.85, 3e-3, 2e-6, 7e-6) == pytest.approx(expected, rel=0.01)
    # a band half as wide takes 0.2 ln 2 us longer
    longer = measure.settle_time(t, v, 0.85, 1.5e-3, 2e-6, 7e-6)
    assert longer - expected == pytest.approx(0.2e-6 * np.log(2), rel=0.02)


def test_settle_time_either_sign():
    t, up = detector(0.85, 30e-3, 0.2e-6, 2e-6)
    _, down = detector(0.85, -30e-3, 0.2e-6, 2e-6)
    assert measure.settle_time(t, down, 0.85, 3e-3, 2e-6, 7e-6) == pytest.approx(
        measure.settle_time(t, up, 0.85, 3e-3, 2e-6, 7e-6), rel=1e-6)
    # a slower decay after a faster one, and the other way round
    _, slow = detector(0.85, -30e-3, 0.4e-6, 2e-6)
    assert measure.settle_time(t, slow, 0.85, 3e-3, 2e-6, 7e-6) == pytest.approx(
        0.4e-6 * np.log(10), rel=0.01)


def test_settle_time_zero_inside_the_band():
    t, v = detector(0.85, 2e-3, 0.2e-6, 2e-6)
    assert measure.settle_time(t, v, 0.85, 3e-3, 2e-6, 7e-6) == 0.0


def test_settle_time_fails_unsettled_or_garbled():
    t, v = detector(0.85, 30e-3, 2e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 0.85, 3e-3, 2e-6, 4e-6)
    t, v = detector(0.85, 30e-3, 0.2e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 0.85, 0.0, 2e-6, 7e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, np.nan, 3e-3, 2e-6, 7e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.where(t > 3e-6, np.inf, v), 0.85, 3e-3, 2e-6, 7e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 0.85, 3e-3, 7e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v[:10], 0.85, 3e-3, 2e-6, 7e-6)


def test_window_mean_of_a_ripple():
    # unequal steps, as a transient writes them
    t = np.sort(np.concatenate([np.arange(0, 2e-6, 1e-9), np.arange(0.5e-9, 1e-6, 1e-9)]))
    v = 0.03 + 0.01 * np.sin(2 * np.pi * 40e6 * t) + np.where(t > 1e-6, 0.02, 0.0)
    assert measure.window_mean(t, v, 0.5e-6, 1e-6) == pytest.approx(0.03, abs=2e-5)
    assert measure.window_mean(t, v, 1.5e-6, 2e-6 - 1e-9) == pytest.approx(0.05, abs=2e-5)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, v, 1.5e-6, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, np.full(t.size, np.nan), 0.5e-6, 1e-6)


def test_wait_margin():
    assert measure.wait_margin(0.75e-6, 1.5e-6, 125e-9) == pytest.approx(0.5)
    assert measure.wait_margin(4e-6, 1e-6, 125e-9) == pytest.approx(4)
    # a settle inside one reference cycle counts as that cycle
    assert measure.wait_margin(4e-6, 0.0, 125e-9) == pytest.approx(32)
    for bad in ((0.0, 1e-6, 125e-9), (4e-6, -1e-6, 125e-9), (4e-6, np.nan, 125e-9),
                (4e-6, 1e-6, 0.0)):
        with pytest.raises(measure.MeasureError):
            measure.wait_margin(*bad)


LOGIC = """
  localparam int DONE_WAIT       = 32;
  localparam int STOP_CYCLES     = 16;
  localparam int STOP_LOOK       = 8;
  localparam int COUNT_BITS      = 10;
"""


def test_logic_waits_from_the_localparams():
    stop, settle, values = logic_waits.logic_waits(LOGIC)
    assert values == dict(STOP_CYCLES=16, STOP_LOOK=8, DONE_WAIT=32)
    assert stop == pytest.approx(0.75e-6)
    assert settle == pytest.approx(4e-6)
    stop, _, _ = logic_waits.logic_waits(LOGIC.replace("= 16;", "= 64;"))
    assert stop == pytest.approx(6.75e-6)


def test_logic_waits_of_the_logic_itself():
    stop, settle, _ = logic_waits.logic_waits((benchlib.ROOT / "rtl" / "eggwake_cal.sv").read_text())
    assert stop > 0 and settle > 0


@pytest.mark.parametrize("text", [
    LOGIC.replace("  localparam int STOP_LOOK       = 8;\n", ""),
    LOGIC.replace("= 32;", "= 3 2;"),
    LOGIC.replace("= 32;", "= DONE;"),
    LOGIC.replace("= 16;", "= 16"),
    LOGIC.replace("int STOP_CYCLES", "logic STOP_CYCLES"),
    LOGIC + "  localparam int STOP_LOOK = 4;\n",
    LOGIC.replace("= 8;", "= 14;"),
    "",
])
def test_logic_waits_fail_on_missing_or_garbled_lines(text):
    with pytest.raises(benchlib.BenchError):
        logic_waits.logic_waits(text)
