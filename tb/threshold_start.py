# Start-up of the codes around the Q threshold, on the transistor slice
import numpy as np

import benchlib
import measure
import mixer

# q_code rests at 0 from the operating point, then steps up one code every 128 reference cycles
REST = 1e-6
STEP = 16e-6
OFFSETS = (-2, -1, 0, 1)
# The last code runs 8 us past its step, so a start late in that step can still be read for 8 us.
TAIL = 8e-6
STOP = REST + len(OFFSETS) * STEP + TAIL

LEVEL = 11e-3
HOLD = 64 * 125e-9
# A 0.5 us window spans ten cycles at f0, so half its peak-to-peak reads the amplitude of the
# narrowband output. It is close to the 0.35 us that the detector's low-pass and the slicer add,
# so a dip that osc_det would not follow does not count as a fall, and it is short against HOLD.
WINDOW = 0.5e-6
GRID = 1e-9


def sliding_amplitude(t, v, window=WINDOW, grid=GRID):
    """Half the peak-to-peak value of v over a trailing window, at each window end of a grid."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 3 or t.size != np.size(v):
        raise measure.MeasureError("expected two 1-D records of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("record holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("times must rise")
    points = int(round(window / grid))
    if points < 2 or t[-1] - t[0] < window:
        raise measure.MeasureError("record shorter than the window, or window shorter than the grid")

    # resample on the grid, then take max and min over every run of points samples
    uniform = t[0] + grid * np.arange(int(np.floor((t[-1] - t[0]) / grid)) + 1)
    samples = np.interp(uniform, t, v)
    runs = np.lib.stride_tricks.sliding_window_view(samples, points + 1)
    return uniform[points:], 0.5 * (runs.max(axis=1) - runs.min(axis=1))


def start_after_step(ends, amplitude, at, span, level=LEVEL, hold=HOLD, window=WINDOW):
    """Delay from a step until the amplitude first reaches level, whether it stays there, and
    whether it is at the level over the last hold of the step (the logic's reading).

    Only windows that lie wholly after the step are read, so the delay is never under one
    window. The delay is None where the level is not reached within span.
    """
    ends = np.asarray(ends, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    # allow one grid step at the record's ends, which the resampling can drop
    spacing = ends[1] - ends[0]
    tolerance, edge = 1e-3 * spacing, 1.001 * spacing
    if at + window < ends[0] - edge or at + span > ends[-1] + edge:
        raise measure.MeasureError("the step lies outside the amplitude record")

    # first reach inside the step
    inside = (ends >= at + window - tolerance) & (ends <= at + span + tolerance)
    reached = np.nonzero(inside & (amplitude >= level))[0]
    delay, stays = None, False
    if reached.size:
        first = ends[reached[0]]
        if first + hold > ends[-1] + edge:
            raise measure.MeasureError("the record ends before the hold after the first reach")
        delay = float(first - at)
        after = (ends >= first - tolerance) & (ends <= first + hold + tolerance)
        stays = bool(np.all(amplitude[after] >= level))

    # the logic's reading over the step's last hold
    last = (ends >= at + span - hold - tolerance) & (ends <= at + span + tolerance)
    if not last.any():
        raise measure.MeasureError("no window ends in the last hold of the step")
    held_at_end = bool(np.all(amplitude[last] >= level))
    return delay, stays, held_at_end


def offset_name(k):
    return f"m{-k}" if k < 0 else (f"p{k}" if k > 0 else "0")


def body(run):
    found = benchlib.trim(run)
    f_code = found["f_code"]

    # threshold again at the trimmed F code, which the refine can move
    threshold = benchlib.q_threshold(run, f_code, "start_q")
    benchlib.progress(f"Q threshold {threshold} at F code {f_code} (trim found {found['threshold']} "
                      f"before its F refine)")
    codes = [threshold + k for k in OFFSETS]
    if codes[0] < 1 or codes[-1] > 127:
        raise benchlib.BenchError(f"codes {codes} around the threshold lie outside 1 to 127")
    small = benchlib.ac_q(run, "start_ac", f_code, codes)
    noise = mixer.input_noise(run, f_code, found["q_code"], found["f0"], found["q"])

    # q_code 0 from rest, then each code for 16 us, with the mixer's noise and no carrier
    steps = [REST + index * STEP for index in range(len(codes))]
    stimulus = "\n".join([mixer.noise_sources(noise), "Vsp noisep 0 0", "Vsn noisen 0 0"])
    control = "\n".join([
        "save outp outn",
        f"tran 1n {STOP:g} 0 1n",
        "let out = v(outp) - v(outn)",
        "wrdata start.txt out"])
    q_sources = benchlib.code_sequence_sources("q", [0] + codes, steps, run.vdd)
    run.ngspice("start", benchlib.slice_deck(run, f_code, 0, stimulus, control, q_sources=q_sources))
    data = np.loadtxt(run.folder / "start.txt")
    if data.ndim != 2 or data.shape[1] < 2:
        raise benchlib.BenchError("start.txt is not a transient record")
    ends, amplitude = sliding_amplitude(data[:, 0], data[:, 1])

    # read each code's start
    first_taken = None
    for k, code, at, ac in zip(OFFSETS, codes, steps, small):
        name = offset_name(k)
        delay, stays, held_at_end = start_after_step(ends, amplitude, at, STEP)
        at_end = float(amplitude[np.argmin(np.abs(ends - (at + STEP)))])
        q_text = f".ac Q {ac[1]:.0f}" if ac else "poles in the right half-plane"
        if delay is None:
            start_text = f"under {LEVEL * 1e3:g} mV for all {STEP * 1e6:g} us"
        else:
            after = (f"stayed above it for {HOLD * 1e6:g} us" if stays
                     else f"fell under it within {HOLD * 1e6:g} us")
            start_text = f"reached {LEVEL * 1e3:g} mV {delay * 1e6:.2f} us after the step and {after}"
        taken = "taken as started" if held_at_end else "not taken"
        place = f"threshold {k:+d}" if k else "threshold"
        benchlib.progress(f"Q code {code} ({place}, {q_text}): {start_text}; "
                          f"{at_end * 1e3:.2f} mV at the step's end, {taken}")
        benchlib.figure(f"reached_{name}", int(delay is not None))
        if delay is not None:
            benchlib.figure(f"start_{name}_us", delay * 1e6)
        benchlib.figure(f"stayed_{name}", int(stays))
        benchlib.figure(f"taken_{name}", int(held_at_end))
        benchlib.figure(f"end_{name}_mv", at_end * 1e3)
        if held_at_end and first_taken is None:
            first_taken = code

    # first code that the search from below takes as started, 0 where it is the .ac threshold
    if first_taken is None:
        benchlib.progress(f"no code up to threshold + {OFFSETS[-1]} is taken as started")
    else:
        benchlib.progress(f"the search takes Q code {first_taken} ({first_taken - threshold:+d} "
                          f"from the .ac threshold) as the first that starts")
        benchlib.figure("first_taken_offset", first_taken - threshold)
    benchlib.figure("threshold", threshold)


if __name__ == "__main__":
    benchlib.main(body)
