# Start-up reading tests
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import measure  # noqa: E402
import threshold_start  # noqa: E402

F0 = 20e6
STEP_AT = 2e-6
SPAN = 16e-6


def tone(envelope, stop=30e-6, step=0.5e-9):
    t = np.arange(0, stop, step)
    return t, envelope(t) * np.sin(2 * np.pi * F0 * t)


def growth(start, rate, at=STEP_AT):
    """Amplitude of start before the step, growing at rate (per second) after it."""
    return lambda t: start * np.exp(rate * np.clip(t - at, 0, None))


def test_amplitude_reads_a_steady_tone():
    t, v = tone(lambda t: np.full_like(t, 20e-3))
    ends, amplitude = threshold_start.sliding_amplitude(t, v)
    assert ends[0] == pytest.approx(threshold_start.WINDOW)
    # the 1 ns grid misses a peak by at most 0.5 ns, 0.2% at f0
    assert amplitude == pytest.approx(20e-3, rel=3e-3)


def test_growing_code_reaches_and_stays():
    # 2 mV growing at 0.5 per us reaches 11 mV after ln(5.5) / 0.5 = 3.41 us
    t, v = tone(growth(2e-3, 0.5e6))
    ends, amplitude = threshold_start.sliding_amplitude(t, v)
    delay, stays, held = threshold_start.start_after_step(ends, amplitude, STEP_AT, SPAN)
    assert delay == pytest.approx(np.log(5.5) / 0.5e6, abs=0.06e-6)
    assert stays and held


def test_quiet_code_misses():
    t, v = tone(lambda t: np.full_like(t, 5e-3))
    ends, amplitude = threshold_start.sliding_amplitude(t, v)
    delay, stays, held = threshold_start.start_after_step(ends, amplitude, STEP_AT, SPAN)
    assert delay is None and not stays and not held


def test_burst_falls_back():
    # a 2 us burst of 15 mV in 5 mV, as a noise peak gives
    t, v = tone(lambda t: np.where((t > 6e-6) & (t < 8e-6), 15e-3, 5e-3))
    ends, amplitude = threshold_start.sliding_amplitude(t, v)
    delay, stays, held = threshold_start.start_after_step(ends, amplitude, STEP_AT, SPAN)
    assert delay == pytest.approx(4e-6, abs=0.06e-6)
    assert not stays and not held


def test_level_before_the_step_reads_one_window_late():
    t, v = tone(lambda t: np.full_like(t, 20e-3))
    ends, amplitude = threshold_start.sliding_amplitude(t, v)
    delay, stays, held = threshold_start.start_after_step(ends, amplitude, STEP_AT, SPAN)
    assert delay == pytest.approx(threshold_start.WINDOW, abs=2e-9)
    assert stays and held


def test_late_start_in_a_short_record_fails():
    t, v = tone(growth(0.1e-3, 0.35e6), stop=STEP_AT + SPAN + 1e-6)
    ends, amplitude = threshold_start.sliding_amplitude(t, v)
    with pytest.raises(measure.MeasureError):
        threshold_start.start_after_step(ends, amplitude, STEP_AT, SPAN)


def test_step_outside_the_record_fails():
    t, v = tone(lambda t: np.full_like(t, 20e-3), stop=10e-6)
    ends, amplitude = threshold_start.sliding_amplitude(t, v)
    with pytest.raises(measure.MeasureError):
        threshold_start.start_after_step(ends, amplitude, STEP_AT, SPAN)


def test_garbled_records_fail():
    t, v = tone(lambda t: np.full_like(t, 20e-3), stop=5e-6)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        threshold_start.sliding_amplitude(t, broken)
    with pytest.raises(measure.MeasureError):
        threshold_start.sliding_amplitude(t[::-1], v)
    with pytest.raises(measure.MeasureError):
        threshold_start.sliding_amplitude(t[:100], v[:100])
