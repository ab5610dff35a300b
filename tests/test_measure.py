# Bench measurement tests
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import measure  # noqa: E402


def bandpass(freq, f0, q):
    s = 1j * freq / f0
    return np.abs(s / q / (s * s + s / q + 1))


def test_ac_peak_finds_centre_and_q():
    freq = np.linspace(10e6, 30e6, 4001)
    f_peak, q, peak = measure.ac_peak(freq, bandpass(freq, 20e6, 20))
    assert f_peak == pytest.approx(20e6, rel=1e-4)
    assert q == pytest.approx(20, rel=0.01)
    assert peak == pytest.approx(1.0, rel=1e-3)


def test_ac_peak_tells_q_apart():
    freq = np.linspace(10e6, 30e6, 4001)
    _, q_low, _ = measure.ac_peak(freq, bandpass(freq, 18e6, 5))
    _, q_high, _ = measure.ac_peak(freq, bandpass(freq, 18e6, 10))
    assert q_high / q_low == pytest.approx(2, rel=0.02)


def test_ac_peak_rejects_edge_and_garbage():
    freq = np.linspace(10e6, 30e6, 401)
    with pytest.raises(measure.MeasureError):
        measure.ac_peak(freq, bandpass(freq, 40e6, 20))
    with pytest.raises(measure.MeasureError):
        measure.ac_peak(freq, np.full(freq.size, np.nan))
    with pytest.raises(measure.MeasureError):
        measure.ac_peak(freq[:2], [1.0, 2.0])


def square(f, duration, step=0.1e-9, phase=0.0):
    t = np.arange(0, duration, step)
    return t, np.where(np.sin(2 * np.pi * f * t + phase) > 0, 1.2, 0.0)


def test_counted_frequency_counts_both_edges():
    t, v = square(20e6, 2.2e-6)
    f = measure.counted_frequency(t, v, 0.6, 0.1e-6, 2.1e-6)
    assert f == pytest.approx(20e6, rel=0.03)
    assert measure.count_edges(t, v, 0.6, 0.1e-6, 2.1e-6) == pytest.approx(80, abs=1)


def test_edges_by_kind():
    t, v = square(10e6, 0.99e-6)
    rises = measure.edge_times(t, v, 0.6, "rise")
    falls = measure.edge_times(t, v, 0.6, "fall")
    assert rises.size == 10 and falls.size == 10
    assert falls[0] == pytest.approx(50e-9, abs=0.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(t, v, 0.6, "sideways")


def test_count_window_outside_record_fails():
    t, v = square(20e6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.count_edges(t, v, 0.6, 0.5e-6, 2e-6)


def test_thd_of_known_distortion():
    t = np.arange(0, 2e-6, 0.2e-9)
    w = 2 * np.pi * 20e6 * t
    v = np.sin(w) + 0.03 * np.sin(3 * w) + 0.04 * np.sin(2 * w)
    assert measure.thd(t, v, 20e6, cycles=20) == pytest.approx(0.05, rel=0.02)
    clean = measure.thd(t, np.sin(w), 20e6, cycles=20)
    assert clean < 1e-4


def test_thd_rejects_short_record():
    t = np.arange(0, 0.2e-6, 0.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.thd(t, np.sin(2 * np.pi * 20e6 * t), 20e6, cycles=20)


def test_integrated_noise_of_flat_density():
    freq = np.linspace(1e6, 40e6, 400)
    density = np.full(freq.size, 10e-9)
    rms = measure.integrated_noise(freq, density, 19e6, 21e6)
    assert rms == pytest.approx(10e-9 * np.sqrt(2e6), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, -density, 19e6, 21e6)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, density, 19e6, 50e6)


def test_startup_time_of_growing_sine():
    t = np.arange(0, 4e-6, 0.5e-9)
    grow = np.clip((t - 1e-6) / 1e-6, 0, 1)
    v = grow * np.sin(2 * np.pi * 20e6 * t)
    delay, settled = measure.startup_time(t, v, 1e-6, 50e-9)
    assert delay == pytest.approx(0.9e-6, abs=0.06e-6)
    assert settled == pytest.approx(1.0, rel=0.02)


def test_bits_and_errors():
    bit_time = 4e-6
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]
    t = np.arange(0, 8 * bit_time, 10e-9)
    v = np.array([pattern[min(int(x / bit_time), 7)] * 3.3 for x in t])
    got = measure.sample_bits(t, v, 1.65, 0.0, bit_time, 8, 2.5e-6)
    assert got == pattern
    assert measure.bit_errors(pattern, got) == 0
    assert measure.bit_errors(pattern, [1 - b for b in pattern]) == 8
    with pytest.raises(measure.MeasureError):
        measure.bit_errors(pattern, got[:-1])
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(t, v, 1.65, 2e-6, bit_time, 8, 2.5e-6)


def resonance(freq, f0, q):
    w, w0 = 2 * np.pi * freq, 2 * np.pi * f0
    return 1j * w / (w0 ** 2 - w ** 2 + 1j * w * w0 / q)


def test_pole_side_from_phase_slope():
    freq = np.linspace(10e6, 30e6, 2001)
    stable = resonance(freq, 20e6, 15)
    growing = resonance(freq, 20e6, -15)
    assert measure.pole_unstable(freq, stable.real, stable.imag) is False
    assert measure.pole_unstable(freq, growing.real, growing.imag) is True
    # a constant gain or sign in front does not change the answer
    inverted = -3 * stable
    assert measure.pole_unstable(freq, inverted.real, inverted.imag) is False


def test_pole_side_rejects_edge_peak():
    freq = np.linspace(10e6, 30e6, 201)
    response = resonance(freq, 45e6, 15)
    with pytest.raises(measure.MeasureError):
        measure.pole_unstable(freq, response.real, response.imag)


def test_nearest_code_in_both_orders():
    codes = [60, 61, 62]
    assert measure.nearest_code(codes, [19.7e6, 20.1e6, 20.4e6], 20e6) == 61
    assert measure.nearest_code(codes[::-1], [20.4e6, 20.1e6, 19.7e6], 20e6) == 61
    # below and above the target by unequal amounts, in both orders
    assert measure.nearest_code([1, 2], [19.9e6, 20.2e6], 20e6) == 1
    assert measure.nearest_code([2, 1], [20.2e6, 19.9e6], 20e6) == 1
    assert measure.nearest_code([5, 6], [None, 18e6], 20e6) == 6
    with pytest.raises(measure.MeasureError):
        measure.nearest_code([5, 6], [None, None], 20e6)
    with pytest.raises(measure.MeasureError):
        measure.nearest_code([5], [1e6, 2e6], 20e6)


def test_first_unstable_code():
    assert measure.first_unstable([0, 8, 16, 24], [False, False, True, True]) == 16
    assert measure.first_unstable([0, 8], [False, False]) is None
    assert measure.first_unstable([0, 8], [True, True]) == 0
    with pytest.raises(measure.MeasureError):
        measure.first_unstable([0, 8, 16], [False, True, False])
    with pytest.raises(measure.MeasureError):
        measure.first_unstable([16, 8, 0], [False, True, True])


def test_tone_amplitude_picks_the_fundamental():
    t = np.arange(0, 2e-6, 0.2e-9)
    w = 2 * np.pi * 20e6 * t
    v = 0.3 + 0.5 * np.sin(w + 0.4) + 0.2 * np.sin(3 * w) + 0.1 * np.sin(2 * np.pi * 13e6 * t)
    assert measure.tone_amplitude(t, v, 20e6, cycles=20) == pytest.approx(0.5, rel=0.01)
    assert measure.tone_amplitude(t, v, 60e6, cycles=60) == pytest.approx(0.2, rel=0.01)
    # a window that ends early sees a step in amplitude at its own time
    stepped = np.where(t < 1e-6, 0.1, 0.4) * np.sin(w)
    assert measure.tone_amplitude(t, stepped, 20e6, 10, stop=0.9e-6) == pytest.approx(0.1, rel=0.01)
    assert measure.tone_amplitude(t, stepped, 20e6, 10, stop=1.95e-6) == pytest.approx(0.4, rel=0.01)


def test_tone_amplitude_rejects_bad_input():
    t = np.arange(0, 1e-6, 0.2e-9)
    v = np.sin(2 * np.pi * 20e6 * t)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, v, 20e6, cycles=40)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, v, 20e6, cycles=10, stop=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, np.full(t.size, np.nan), 20e6, cycles=10)


def test_level_at_limit_interpolates_in_log():
    levels = [0.1, 0.2, 0.4, 0.8]
    # third-order distortion grows as the square of the level
    assert measure.level_at_limit(levels, [0.001, 0.004, 0.016, 0.064], 0.01) == pytest.approx(
        0.1 * np.sqrt(10), rel=1e-6)
    assert measure.level_at_limit(levels, [0.005, 0.01, 0.02, 0.04], 0.01) == pytest.approx(
        0.2, rel=1e-6)
    # the first crossing counts, even where the values fall again
    assert measure.level_at_limit(levels, [0.001, 0.02, 0.005, 0.03], 0.01) == pytest.approx(
        0.1 * 2 ** (np.log(10) / np.log(20)), rel=1e-6)


def test_level_at_limit_needs_a_bracket():
    with pytest.raises(measure.MeasureError):
        measure.level_at_limit([0.1, 0.2, 0.4], [0.001, 0.002, 0.004], 0.01)
    with pytest.raises(measure.MeasureError):
        measure.level_at_limit([0.1, 0.2, 0.4], [0.02, 0.04, 0.08], 0.01)
    with pytest.raises(measure.MeasureError):
        measure.level_at_limit([0.4, 0.2, 0.1], [0.001, 0.004, 0.016], 0.01)
    with pytest.raises(measure.MeasureError):
        measure.level_at_limit([0.1, 0.2, 0.4], [0.001, -0.004, 0.016], 0.01)
    with pytest.raises(measure.MeasureError):
        measure.level_at_limit([0.1, 0.2, 0.4], [0.001, np.nan, 0.016], 0.01)


def test_decay_time_of_ring_down():
    f0, q = 20e6, 20
    tau = q / (np.pi * f0)
    t = np.arange(0, 2e-6, 0.2e-9)
    v = np.exp(-t / tau) * np.sin(2 * np.pi * f0 * t)
    assert measure.decay_time(t, v, 1 / f0, 0.1e-6, 1e-6) == pytest.approx(tau, rel=0.03)
    fast = np.exp(-2 * t / tau) * np.sin(2 * np.pi * f0 * t)
    assert measure.decay_time(t, fast, 1 / f0, 0.1e-6, 1e-6) == pytest.approx(tau / 2, rel=0.03)


def test_decay_time_rejects_growth_and_short_window():
    f0 = 20e6
    t = np.arange(0, 2e-6, 0.2e-9)
    growing = np.exp(t / 0.3e-6) * np.sin(2 * np.pi * f0 * t)
    with pytest.raises(measure.MeasureError):
        measure.decay_time(t, growing, 1 / f0, 0.1e-6, 1e-6)
    steady = np.sin(2 * np.pi * f0 * t)
    with pytest.raises(measure.MeasureError):
        measure.decay_time(t, steady, 1 / f0, 0.1e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.decay_time(t, steady, 1 / f0, 0.1e-6, 0.2e-6)


def test_shift_pct_either_order():
    assert measure.shift_pct(18e6, 22e6, 20e6) == pytest.approx(20)
    assert measure.shift_pct(22e6, 18e6, 20e6) == pytest.approx(20)
    assert measure.shift_pct(20e6, 21e6, 10e6) == pytest.approx(10)
    with pytest.raises(measure.MeasureError):
        measure.shift_pct(18e6, 22e6, 0)
    with pytest.raises(measure.MeasureError):
        measure.shift_pct(np.nan, 22e6, 20e6)


def ringing(rate, stop=10e-6, f0=20e6):
    t = np.linspace(0, stop, 200001)
    return t, 0.5 * np.exp(-rate * t) * np.sin(2 * np.pi * f0 * t)


def test_hold_reads_a_slow_loss_as_held():
    t, v = ringing(2e4)
    first, second, held, decay, running = measure.hold_after_step(t, v, 0, (0.5e-6, 1.5e-6), (5e-6, 6e-6), 1e-3)
    assert held
    assert decay == pytest.approx(2e4, rel=0.05)


def test_hold_reads_a_decay_and_its_rate():
    t, v = ringing(1e6)
    first, second, held, decay, running = measure.hold_after_step(t, v, 0, (0.5e-6, 1.5e-6), (5e-6, 6e-6), 1e-4)
    assert not held
    assert decay == pytest.approx(1e6, rel=0.05)


def test_hold_gives_no_rate_under_the_noise():
    t, v = ringing(1e6)
    assert measure.hold_after_step(t, v, 0, (0.5e-6, 1.5e-6), (5e-6, 6e-6), 1e-3)[3] is None


def test_hold_reads_noise_alone_as_no_oscillation():
    t = np.linspace(0, 10e-6, 200001)
    v = 2e-3 * np.sin(2 * np.pi * 20e6 * t)
    first, second, held, decay, running = measure.hold_after_step(t, v, 0, (0.5e-6, 1.5e-6), (5e-6, 6e-6), 1e-3)
    assert not running and not held and decay is None


def test_high_time_counts_pulses_inside_the_window():
    t = np.linspace(0, 10e-6, 10001)
    v = np.where((t >= 2e-6) & (t < 3e-6) | (t >= 6e-6) & (t < 6.5e-6), 1.2, 0.0)
    assert measure.high_time(t, v, 0.6, 0, 10e-6) == pytest.approx(1.5e-6, abs=2e-9)
    # a window that cuts a pulse counts only its part
    assert measure.high_time(t, v, 0.6, 2.5e-6, 10e-6) == pytest.approx(1.0e-6, abs=2e-9)
    # low all through, and inverted
    assert measure.high_time(t, v, 0.6, 3.5e-6, 5.5e-6) == 0.0
    assert measure.high_time(t, 1.2 - v, 0.6, 0, 10e-6) == pytest.approx(8.5e-6, abs=2e-9)


def test_high_time_interpolates_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.high_time(t, v, 0.25, 0.0, 3.0) == pytest.approx(1.75)


def test_high_time_refuses_bad_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.high_time(t, t, 0.5, 0.5, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.high_time(t, t, 0.5, 0.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.high_time(t, np.full(11, np.nan), 0.5, 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.high_time(t[:2], t[:2], 0.5, 0.0, 1.0)
