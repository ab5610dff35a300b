# Oscillation bench
import os

import numpy as np

import benchlib
import measure
import mixer

# start-up at full Q, then a count at the logic's count code, both under the strong clamp,
# then the ring-down at the backed-off code
STEP_AT = 0.2e-6
FULL_WINDOW = (0.9e-6, 1.4e-6)
COUNT_Q_AT = FULL_WINDOW[1]
COUNT_FROM = COUNT_Q_AT + 0.8e-6
COUNT_WINDOW = 2e-6
Q_STEP_AT = COUNT_FROM + COUNT_WINDOW
STOP = Q_STEP_AT + 5.2e-6
# the logic releases the strong clamp one reference cycle after the count ends
CLAMP_LAG = 125e-9

# an F code of a recorded sweep in place of the trimmed one, for the count error across the
# Q window
F_CODE = os.environ.get("OSCILLATION_F_CODE")

# counter path after the slice: limiter on, then the logic-side shifter
COUNTER = """
Xlim gp gn lim_on lim_out vdd 0 limiter
Vlim lim_src 0 {vdd}
Rlim lim_src lim_on 1k
Xdown lim_out lim_clk vddd vdd 0 level_down
Vddd vddd 0 {vddd}
Cclk lim_clk 0 5f
"""


def codes_at(run, f_code):
    """Q threshold, backed-off code and .ac peak at a given F code, as the trim finds them."""
    threshold = benchlib.q_threshold(run, f_code, "given_q")
    q_code = threshold - (benchlib.BACKOFF + 1)
    if q_code < 0:
        raise benchlib.BenchError(f"threshold {threshold} lies below the back-off")
    peak = benchlib.peaks(run, "given_f", [(f_code, q_code)])[0]
    if peak is None:
        raise benchlib.BenchError(f"no .ac peak at F code {f_code}, Q code {q_code}")
    f0, q, gain = peak
    benchlib.progress(f"given F code {f_code}: q threshold {threshold}, q_code {q_code}, "
                      f"f0 {f0 / 1e6:.3f} MHz, Q {q:.1f}")
    return dict(f_code=f_code, q_code=q_code, threshold=threshold, f0=f0, q=q, gain=gain)


def body(run):
    if F_CODE is None:
        found = benchlib.trim(run)
    else:
        found = codes_at(run, int(F_CODE))
    f_code, q_code = found["f_code"], found["q_code"]

    # size the mixer noise from .noise at the backed-off code; a given F code may put f0 and
    # its band outside the sweep of the trimmed codes, which is then widened to hold them
    sweep = mixer.SWEEP
    if F_CODE is not None:
        points, f_low, f_high = sweep
        sweep = (points, min(f_low, 0.8 * found["f0"]), max(f_high, 1.2 * found["f0"]))
    noise = mixer.input_noise(run, f_code, q_code, found["f0"], found["q"], sweep=sweep)

    # step the Q code from full scale to the count code, then to the backed-off code
    # The core rests at its operating point with no noise until the 1 mV step, so the start-up
    # is timed from the step and not from a growth that the noise began earlier.
    q_sources = benchlib.code_sequence_sources("q", [127, benchlib.COUNT_Q, q_code],
                                               [COUNT_Q_AT, Q_STEP_AT], run.vdd)
    stimulus = "\n".join([
        mixer.step_sources(STEP_AT, 1e-3, noise, noise_until=Q_STEP_AT, noise_since=STEP_AT),
        COUNTER.format(vdd=run.vdd, vddd=run.vddd)])
    control = "\n".join([
        "save outp outn lim_clk xcore.n1p xcore.n1n vddf",
        f"tran 0.5n {STOP:g} 0 0.5n",
        "let out = v(outp) - v(outn)",
        "wrdata osc_tran.txt out v(lim_clk) v(xcore.n1p) v(xcore.n1n) v(vddf)"])
    clamp = benchlib.clamp_step_source(run.vdd, Q_STEP_AT + CLAMP_LAG)
    run.ngspice("osc_tran", benchlib.slice_deck(run, f_code, 127, stimulus, control, q_sources,
                                                clamp))

    data = np.loadtxt(run.folder / "osc_tran.txt")
    t, out, clock = data[:, 0], data[:, 1], data[:, 3]
    node1 = data[:, 5], data[:, 7]
    rail = data[:, 9]
    period = 1 / found["f0"]

    # start-up from the 1 mV step, on the settled full-Q amplitude
    before_step = (t > STEP_AT - 50e-9) & (t < COUNT_Q_AT)
    startup, settled = measure.startup_time(t[before_step], out[before_step], STEP_AT, period)

    # count both limiter edges as the logic does
    window = (COUNT_FROM, COUNT_FROM + COUNT_WINDOW)
    edges = measure.edge_times(t, clock, run.vddd / 2)
    edges = edges[(edges >= window[0]) & (edges < window[1])]
    if edges.size < 10:
        raise benchlib.BenchError(f"only {edges.size} limiter edges in the count window")
    counted = (edges.size - 1) / (2 * (edges[-1] - edges[0]))
    signed_pct = 100 * (counted - found["f0"]) / found["f0"]
    count_amplitude = measure.amplitude(t, out, *window)

    # ring-down after the step to the backed-off code, with the mixer noise stopped at the
    # step because its floor (a few mV) would hide a decay of more than 20 dB
    early = measure.amplitude(t, out, Q_STEP_AT + 2e-6 - period, Q_STEP_AT + 2e-6 + period)
    late = measure.amplitude(t, out, Q_STEP_AT + 5e-6 - period, Q_STEP_AT + 5e-6 + period)
    decay_db = 20 * np.log10(early / late)

    # node 1's swing a side at full Q
    counting = (t >= FULL_WINDOW[0]) & (t < FULL_WINDOW[1])
    node1_peak = max(np.max(np.abs(side[counting] - np.mean(side[counting]))) for side in node1)

    # rail drop under the strong clamp, against the rail at the end of the ring-down
    end = t > STOP - 0.2e-6
    rail_drop = np.mean(rail[counting]) - np.mean(rail[end])

    # the strong clamp's rest damping, as a threshold that the logic never searches, here and
    # at both ends of the F range, which the coarse search visits
    strong = {code: benchlib.q_threshold(run, code, "strong_q", above=128,
                                         clamp=benchlib.clamp_source(run.vdd))
              for code in sorted({f_code, 0, 127})}
    benchlib.progress(f"Q threshold {found['threshold']}; with the strong clamp "
                      + ", ".join(f"{value} at F {code}" for code, value in strong.items()))

    benchlib.progress(f"full-Q amplitude {settled * 1e3:.0f} mV; at q_code {benchlib.COUNT_Q} "
                      f"{count_amplitude * 1e3:.0f} mV, counted {counted / 1e6:.3f} MHz against "
                      f"{found['f0'] / 1e6:.3f} MHz from .ac")
    benchlib.figure("f_code", f_code)
    benchlib.figure("q_code", q_code)
    benchlib.figure("q_threshold", found["threshold"])
    benchlib.figure("startup_us", startup * 1e6)
    benchlib.figure("amplitude_mv", settled * 1e3)
    benchlib.figure("node1_peak_mv", node1_peak * 1e3)
    benchlib.figure("rail_drop_mv", rail_drop * 1e3)
    benchlib.figure("strong_clamp_threshold", max(strong.values()))
    benchlib.figure("count_margin", benchlib.COUNT_Q - max(strong.values()))
    benchlib.figure("count_q", benchlib.COUNT_Q)
    benchlib.figure("count_mv", count_amplitude * 1e3)
    benchlib.figure("counted_mhz", counted / 1e6)
    benchlib.figure("ac_peak_mhz", found["f0"] / 1e6)
    benchlib.figure("count_error_signed_pct", signed_pct)
    benchlib.figure("count_error_pct", abs(signed_pct))
    benchlib.figure("decay_db", decay_db)


benchlib.main(body)
