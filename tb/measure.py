# Bench measurements
import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(*columns):
    out = []
    for column in columns:
        array = np.asarray(column, dtype=float)
        if array.ndim != 1 or array.size < 3:
            raise MeasureError("expected a 1-D record of at least 3 points")
        if not np.all(np.isfinite(array)):
            raise MeasureError("record holds nan or inf")
        out.append(array)
    if len({a.size for a in out}) != 1:
        raise MeasureError("records differ in length")
    return out


def _crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def ac_peak(freq, mag):
    """Peak frequency and Q (peak over -3 dB bandwidth) of a bandpass magnitude."""
    freq, mag = _arrays(freq, mag)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    k = int(np.argmax(mag))
    if k == 0 or k == mag.size - 1:
        raise MeasureError("peak lies on the edge of the sweep")

    # refine the peak on a parabola through three points in log magnitude
    y0, y1, y2 = np.log(mag[k - 1:k + 2])
    x0, x1, x2 = freq[k - 1:k + 2]
    denominator = (y0 - 2 * y1 + y2)
    shift = 0.5 * (y0 - y2) / denominator if denominator != 0 else 0.0
    step = 0.5 * (x2 - x0)
    f_peak = x1 + shift * step
    peak = np.exp(y1 - 0.25 * (y0 - y2) * shift)

    # find the -3 dB points on both sides
    level = peak / np.sqrt(2)
    low = np.nonzero(mag[:k] < level)[0]
    high = np.nonzero(mag[k:] < level)[0]
    if low.size == 0 or high.size == 0:
        raise MeasureError("no -3 dB point on one side of the peak")
    i = low[-1]
    f_low = _crossing(freq[i], freq[i + 1], mag[i], mag[i + 1], level)
    j = k + high[0]
    f_high = _crossing(freq[j - 1], freq[j], mag[j - 1], mag[j], level)
    return f_peak, f_peak / (f_high - f_low), peak


def pole_unstable(freq, real, imaginary):
    """True where the resonance's phase rises through the peak (poles in the right half-plane)."""
    freq, real, imaginary = _arrays(freq, real, imaginary)
    magnitude = np.hypot(real, imaginary)
    k = int(np.argmax(magnitude))
    if k == 0 or k == magnitude.size - 1:
        raise MeasureError("peak lies on the edge of the sweep")
    phase = np.unwrap(np.arctan2(imaginary, real))
    slope = phase[k + 1] - phase[k - 1]
    if slope == 0:
        raise MeasureError("phase is flat at the peak")
    return bool(slope > 0)


def nearest_code(codes, frequencies, target):
    """Code whose frequency lies nearest the target; codes with no frequency (None) are skipped."""
    if len(codes) != len(frequencies):
        raise MeasureError("codes and frequencies differ in length")
    scored = [(abs(f - target), code) for code, f in zip(codes, frequencies) if f is not None]
    if not scored:
        raise MeasureError("no code has a frequency")
    if any(not np.isfinite(score) for score, _ in scored):
        raise MeasureError("a frequency is nan or inf")
    return min(scored)[1]


def first_unstable(codes, unstable):
    """Lowest code flagged unstable, where the flags rise once with the code; None if none is."""
    if len(codes) != len(unstable) or not codes:
        raise MeasureError("codes and flags differ in length or are empty")
    if list(codes) != sorted(codes):
        raise MeasureError("codes must rise")
    flags = [bool(flag) for flag in unstable]
    first = next((i for i, flag in enumerate(flags) if flag), None)
    if first is not None and not all(flags[first:]):
        raise MeasureError("stability flags do not change once with the code")
    return None if first is None else codes[first]


def edge_times(t, v, level, kind="both"):
    """Times at which v crosses level (linear interpolation)."""
    t, v = _arrays(t, v)
    above = v > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if kind == "rise":
        change = change[above[change + 1]]
    elif kind == "fall":
        change = change[~above[change + 1]]
    elif kind != "both":
        raise MeasureError(f"unknown edge kind {kind}")
    return np.array([_crossing(t[i], t[i + 1], v[i], v[i + 1], level) for i in change])


def count_edges(t, v, level, start, stop):
    """Rising plus falling edges of v across level inside [start, stop)."""
    if stop <= start:
        raise MeasureError("window must have positive length")
    t_arr = np.asarray(t, float)
    if t_arr.size and (start < t_arr[0] or stop > t_arr[-1]):
        raise MeasureError("window lies outside the record")
    edges = edge_times(t, v, level)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def counted_frequency(t, v, level, start, stop):
    """Frequency from both edges counted in a window, as the logic counts it."""
    return count_edges(t, v, level, start, stop) / (2.0 * (stop - start))


def resample(t, v, step):
    t, v = _arrays(t, v)
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, v)


def thd(t, v, f0, cycles, harmonics=5, points_per_cycle=64):
    """Total harmonic distortion of the last whole cycles of a record, as a ratio."""
    t, v = _arrays(t, v)
    if f0 <= 0 or cycles < 2:
        raise MeasureError("need a positive frequency and at least two cycles")
    span = cycles / f0
    if t[-1] - t[0] < span:
        raise MeasureError("record shorter than the analysis window")
    n = int(cycles * points_per_cycle)
    grid = t[-1] - span + np.arange(n) * (span / n)
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise MeasureError("no fundamental in the record")
    bins = [cycles * h for h in range(2, harmonics + 1) if cycles * h < spectrum.size]
    return float(np.sqrt(np.sum(spectrum[bins] ** 2)) / fundamental)


def amplitude(t, v, start, stop):
    """Half the peak-to-peak value of v inside a window."""
    t, v = _arrays(t, v)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("window holds too few points")
    return 0.5 * float(np.ptp(v[window]))


def integrated_noise(freq, density, f_low, f_high):
    """rms value of a noise density (V/rtHz) integrated from f_low to f_high."""
    freq, density = _arrays(freq, density)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if f_low < freq[0] or f_high > freq[-1] or f_high <= f_low:
        raise MeasureError("band lies outside the sweep")
    grid = np.linspace(f_low, f_high, 2001)
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def envelope(t, v, period):
    """Per-period amplitude (half peak-to-peak) and the period centres."""
    t, v = _arrays(t, v)
    starts = np.arange(t[0], t[-1] - period, period)
    centres, values = [], []
    for start in starts:
        window = (t >= start) & (t < start + period)
        if np.count_nonzero(window) >= 2:
            centres.append(start + period / 2)
            values.append(0.5 * np.ptp(v[window]))
    if len(values) < 3:
        raise MeasureError("record holds too few periods")
    return np.array(centres), np.array(values)


def startup_time(t, v, step_time, period, settled_fraction=0.9):
    """Time from step_time until the envelope first reaches a fraction of its settled value."""
    centres, values = envelope(t, v, period)
    settled = float(np.median(values[-5:]))
    if settled <= 0:
        raise MeasureError("no settled amplitude")
    reached = np.nonzero((centres > step_time) & (values >= settled_fraction * settled))[0]
    if reached.size == 0:
        raise MeasureError("envelope never reaches its settled fraction")
    return float(centres[reached[0]] - step_time), settled


def sample_bits(t, v, level, start, bit_time, count, offset):
    """Logic levels of v sampled offset into each bit."""
    t, v = _arrays(t, v)
    times = start + offset + bit_time * np.arange(count)
    if times[-1] > t[-1] or times[0] < t[0]:
        raise MeasureError("sample times lie outside the record")
    return [int(x > level) for x in np.interp(times, t, v)]


def high_time(t, v, level, start, stop):
    """Time that v spends above level inside [start, stop], with crossings interpolated."""
    t, v = _arrays(t, v)
    if stop <= start:
        raise MeasureError("window must have positive length")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("window lies outside the record")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(grid, t, v) - level
    total = 0.0
    for t0, t1, v0, v1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if v0 > 0 and v1 > 0:
            total += t1 - t0
        elif v0 > 0 or v1 > 0:
            crossing = _crossing(t0, t1, v0, v1, 0.0)
            total += (crossing - t0) if v0 > 0 else (t1 - crossing)
    return float(total)


def bit_errors(sent, received):
    if len(sent) != len(received) or len(sent) == 0:
        raise MeasureError("patterns differ in length or are empty")
    return sum(int(a != b) for a, b in zip(sent, received))


def tone_amplitude(t, v, frequency, cycles, stop=None, points_per_cycle=64):
    """Peak amplitude of the component at frequency over whole cycles ending at stop."""
    t, v = _arrays(t, v)
    if frequency <= 0 or cycles < 2:
        raise MeasureError("need a positive frequency and at least two cycles")
    stop = t[-1] if stop is None else stop
    span = cycles / frequency
    if stop > t[-1] or stop - span < t[0]:
        raise MeasureError("analysis window lies outside the record")
    n = int(cycles * points_per_cycle)
    grid = stop - span + np.arange(n) * (span / n)
    spectrum = np.fft.rfft(np.interp(grid, t, v))
    return float(2 * np.abs(spectrum[cycles]) / n)


def level_at_limit(levels, values, limit):
    """Level at which values first reach limit, interpolated in log-log between neighbours."""
    levels, values = _arrays(levels, values)
    if np.any(levels <= 0) or np.any(values <= 0) or limit <= 0:
        raise MeasureError("levels, values and limit must be positive")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must rise")
    above = np.nonzero(values >= limit)[0]
    if above.size == 0:
        raise MeasureError("no level reaches the limit")
    k = int(above[0])
    if k == 0:
        raise MeasureError("the lowest level already reaches the limit")
    lower, upper = np.log(values[k - 1]), np.log(values[k])
    fraction = (np.log(limit) - lower) / (upper - lower)
    return float(np.exp(np.log(levels[k - 1]) + fraction * np.log(levels[k] / levels[k - 1])))


def decay_time(t, v, period, start, stop):
    """Time constant of an exponentially decaying oscillation, from its envelope in a window."""
    if stop - start < 3 * period:
        raise MeasureError("window holds fewer than three periods")
    t, v = _arrays(t, v)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("window holds too few points")
    centres, values = envelope(t[window], v[window], period)
    if np.any(values <= 0):
        raise MeasureError("envelope reaches zero")
    slope = np.polyfit(centres, np.log(values), 1)[0]
    if slope >= 0:
        raise MeasureError("envelope does not decay")
    return float(-1 / slope)


def shift_pct(first, second, reference):
    """Distance between two values in percent of a reference."""
    values = np.array([first, second, reference], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is nan or inf")
    if reference <= 0:
        raise MeasureError("reference must be positive")
    return float(100 * abs(second - first) / reference)


HELD_FRACTION = 0.5
DECAY_ABOVE_NOISE = 10


def hold_after_step(t, v, at, early, late, noise_rms):
    """Amplitudes in two windows after a step, whether an oscillation held, and its decay.

    An early amplitude within ten times the noise is no oscillation at all, and reads as not
    held. Otherwise it held when the late amplitude is at least half the early one. The decay
    rate (per second) is given only where the late amplitude stands ten times above the noise,
    and is None otherwise.
    """
    first = amplitude(t, v, at + early[0], at + early[1])
    second = amplitude(t, v, at + late[0], at + late[1])
    if first <= 0:
        raise MeasureError("the early window holds no signal")
    running = first > DECAY_ABOVE_NOISE * noise_rms
    held = running and second >= HELD_FRACTION * first
    decay = None
    if second > DECAY_ABOVE_NOISE * noise_rms:
        decay = float(np.log(first / second) / (late[0] - early[0]))
    return first, second, held, decay, running


def _window(t, start, stop):
    if not stop > start:
        raise MeasureError("window must have positive length")
    if np.any(np.diff(t) < 0):
        raise MeasureError("times must rise")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("window lies outside the record")


def last_fall(t, v, level, start, stop):
    """Time from start until v falls through level for the last time before stop.

    v must be above level at start and below it at stop, so a rising edge, or a signal that
    stays on one side, fails.
    """
    t, v = _arrays(t, v)
    _window(t, start, stop)
    if np.interp(start, t, v) <= level:
        raise MeasureError("the signal is not above the level at the window's start")
    if np.interp(stop, t, v) > level:
        raise MeasureError("the signal is still above the level at the window's end")
    falls = edge_times(t, v, level, "fall")
    falls = falls[(falls >= start) & (falls <= stop)]
    if falls.size == 0:
        raise MeasureError("no falling edge inside the window")
    return float(falls[-1] - start)


def settle_time(t, v, centre, band, start, stop):
    """Time from start until v leaves centre +/- band for the last time before stop.

    It is 0 where v stays inside the band over the whole window, and v must lie inside the
    band at stop.
    """
    t, v = _arrays(t, v)
    _window(t, start, stop)
    if not (np.isfinite(centre) and np.isfinite(band)) or band <= 0:
        raise MeasureError("the band must be positive and finite")
    if abs(np.interp(stop, t, v) - centre) > band:
        raise MeasureError("the signal has not settled inside the band by the window's end")
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    outside = inside[np.abs(v[inside] - centre) > band]
    if outside.size == 0:
        return 0.0

    # interpolate the last exit onto the band's edge
    k = int(outside[-1])
    edge = centre + band * np.sign(v[k] - centre)
    return float(_crossing(t[k], t[k + 1], v[k], v[k + 1], edge) - start)


def window_mean(t, v, start, stop):
    """Time average of v over a window, by the trapezoid rule on the record's own steps."""
    t, v = _arrays(t, v)
    _window(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times) / (stop - start))


def wait_margin(wait, measured, floor):
    """Ratio of a wait to the time it must cover, that time taken as at least floor."""
    values = np.array([wait, measured, floor], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a time is nan or inf")
    if wait <= 0 or floor <= 0 or measured < 0:
        raise MeasureError("the wait and floor must be positive and the time not negative")
    return float(wait / max(measured, floor))
