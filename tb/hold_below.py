# Running oscillation stepped below the Q threshold, on the transistor slice
#
# The loop's Q rises with amplitude, so a running oscillation can hold below the threshold
# that .ac gives. Each run starts at full Q under the strong clamp, as the calibration does,
# settles three codes above the threshold with the clamp released, then steps to some codes
# below it, and compares the amplitude's decay with the decay that the .ac Q there predicts.
import os

import numpy as np

import benchlib
import measure
import mixer

KICK_AT = 50e-9
ABOVE_AT = 0.6e-6
BELOW_AT = 3.6e-6
STOP = 9.6e-6
ABOVE = 3
# codes below the threshold, or those listed in HOLD_BELOW (for example "6,8,11")
BELOW = tuple(int(k) for k in os.environ.get("HOLD_BELOW", "1,2,3,4").split(","))
# With HOLD_QUENCH set, q_code rests at 0 for QUENCH before the step below, as the logic
# stops the core before its back-off, and the amplitude is read at the end of that stop.
QUENCH = 2e-6 if os.environ.get("HOLD_QUENCH") else 0.0
# amplitude windows after the step below, each a whole number of microseconds long
EARLY = (0.5e-6, 1.5e-6)
LATE = (5.0e-6, 6.0e-6)


def body(run):
    found = benchlib.trim(run)
    f_code, threshold = found["f_code"], found["threshold"]
    noise = mixer.input_noise(run, f_code, found["q_code"], found["f0"], found["q"])
    codes = [threshold - k for k in BELOW]
    small = benchlib.ac_q(run, "hold_ac", f_code, codes)

    held = 0
    for k, code, ac in zip(BELOW, codes, small):
        if ac is None:
            raise benchlib.BenchError(f"the .ac at Q code {code} is unstable, below the threshold {threshold}")
        f0, q, _ = ac
        predicted = np.pi * f0 / q
        tag = f"hold_{k}"
        step_at = BELOW_AT + QUENCH
        control = "\n".join([
            "save outp outn",
            f"tran 1n {STOP + QUENCH:g} 0 1n",
            "let out = v(outp) - v(outn)",
            f"wrdata {tag}.txt out"])
        if QUENCH:
            q_sources = benchlib.code_sequence_sources("q", [127, threshold + ABOVE, 0, code],
                                   [ABOVE_AT, BELOW_AT, step_at], run.vdd)
        else:
            q_sources = benchlib.code_sequence_sources("q", [127, threshold + ABOVE, code],
                                                       [ABOVE_AT, BELOW_AT], run.vdd)
        run.ngspice(tag, benchlib.slice_deck(
            run, f_code, code, mixer.step_sources(KICK_AT, 1e-3, noise), control,
            q_sources=q_sources, clamp=benchlib.clamp_step_source(run.vdd, ABOVE_AT)))
        data = np.loadtxt(run.folder / f"{tag}.txt")
        if data.ndim != 2 or data.shape[1] < 2:
            raise benchlib.BenchError(f"{tag}.txt is not a transient record")
        t, out = data[:, 0], data[:, 1]
        # the output noise grows as the square root of Q
        noise_rms = noise["output_rms"] * np.sqrt(q / found["q"])
        above = measure.amplitude(t, out, BELOW_AT - 1e-6, BELOW_AT)
        if QUENCH:
            stopped = measure.amplitude(t, out, step_at - 0.5e-6, step_at)
            benchlib.progress(f"Q code 0 for {QUENCH * 1e6:g} us after threshold + {ABOVE}: "
                              f"{stopped * 1e3:.2f} mV at its end")
            benchlib.figure(f"quench_end_{k}_mv", stopped * 1e3)
        early, late, holds, measured, running = measure.hold_after_step(t, out, step_at, EARLY, LATE,
                                                                         noise_rms)
        held += int(holds)
        rate = "under the noise" if measured is None else f"{measured * 1e-6:.3f} per us"
        verdict = "held" if holds else ("decayed" if running else "no oscillation above the noise")
        benchlib.progress(f"Q code {code} ({k} below the threshold {threshold}, .ac Q {q:.0f}): "
                          f"{above * 1e3:.1f} mV at threshold + {ABOVE}, then {early * 1e3:.2f} "
                          f"and {late * 1e3:.2f} mV, {verdict}; decay "
                          f"{rate} against {predicted * 1e-6:.3f} from .ac")
        if measured is not None:
            benchlib.figure(f"decay_{k}_per_us", measured * 1e-6)
        benchlib.figure(f"ac_decay_{k}_per_us", predicted * 1e-6)
        benchlib.figure(f"holds_{k}", int(holds))
    benchlib.figure("threshold", threshold)
    benchlib.figure("codes_held", held)


benchlib.main(body)
