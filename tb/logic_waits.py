# Logic waits on the transistor slice

import numpy as np

import benchlib
import channel
import measure
import mixer

WAITS = ("STOP_CYCLES", "STOP_LOOK", "DONE_WAIT")
CYCLE = 125e-9
# two flops of osc_det's synchroniser
SYNC_CYCLES = 2
WEAK_MARGIN_DB = 15
SETTLE_BAND = 0.1

# sequence of the calibration's end, then a load from reset
# The oscillation at the count code has settled by START_AT, and at the receive clamp about
# 0.7 us after the release. The back-off comes 3 us after q_code 0, which leaves room for a
# stop of 2 us and 1 us more for the detector to reach its rest; a longer tail counts into the
# back-off's settling. The weak burst's envelope settles within 1% about 1.8 us after its start.
STEP_AT = 0.2e-6
START_AT = 0.7e-6
STOP_AT = 1.9e-6
BACKOFF_AT = 4.9e-6
RESET_AT = 6.4e-6
LOAD_AT = 7.4e-6
BURST_AT = 8.9e-6
END = 10.9e-6
# the logic releases the strong clamp one reference cycle after the count code
CLAMP_LAG = CYCLE
# rest before the burst and the settled burst, each over a whole number of 40 MHz ripples
READ_WINDOW = 0.25e-6
EDGE = 2e-9
# Gear's own damping lowers a Q of 20 to about 9 at 5 ns steps and loses 2% of the weak
# burst's amplitude at 1 ns, so the step is held to 1 ns in the quiet phases too.
MAX_STEP = "1n"

SLICE = """
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
""" + benchlib.FILTER_BLOCKS + """Xgain outp outn gp gn ib_gain vdd 0 gain_stage
Xdet gp gn env env_ref ib_det vdd 0 envelope_detector
Xslice env env_ref vth lim_on lim_off slice_out ib_slc vdd 0 slicer
Xdownslice slice_out osc_det vddd vdd 0 level_down
Xlim gp gn lim_on lim_out vdd 0 limiter
Xdownlim lim_out lim_clk vddd vdd 0 level_down

* wire loads as in the channel, and the logic's input pins
Cwenv env 0 10f
Cwref env_ref 0 10f
Cwslice slice_out 0 10f
Cwlim lim_out 0 10f
Cosc osc_det 0 5f
Clim lim_clk 0 5f

* threshold pin, mixer impedance, and the level shifters' drive
Vvth vth_src 0 {vth}
Rvth vth_src vth 10k
Rsp srcp inp 1k
Rsn srcn inn 1k
Rclampon clampon_src clamp_on 1k
Rlimon limon_src lim_on 1k
Rlimoff limoff_src lim_off 1k
{nodesets}
"""


def logic_waits(text):
    """Time the logic allows osc_det to fall after q_code 0, and its settling wait before done."""
    values = benchlib.logic_localparams(text, WAITS)
    # osc_det must be low, after the synchroniser, over the stop's last STOP_LOOK cycles
    stop_cycles = values["STOP_CYCLES"] - values["STOP_LOOK"] - SYNC_CYCLES
    if stop_cycles <= 0 or values["DONE_WAIT"] <= 0:
        raise benchlib.BenchError(f"the logic's waits leave no time for the analog: {values}")
    return stop_cycles * CYCLE, values["DONE_WAIT"] * CYCLE, values


def level_sources(at, vdd, edge=EDGE):
    """lim_en high until the back-off, and its complement."""
    return "\n".join([
        f"Vlimon limon_src 0 pwl(0 {vdd:g} {at:g} {vdd:g} {at + edge:g} 0)",
        f"Vlimoff limoff_src 0 pwl(0 0 {at:g} 0 {at + edge:g} {vdd:g})"])


def mixer_sources(amplitude, frequency):
    """The 1 mV start step, then a weak burst, each split over the two sides."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        step = sign * 0.5e-3
        lines += [f"Vstep{side} step{side} 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-9:g} {step:g})",
                  f"Vs{side} src{side} step{side} sin(0 {sign * amplitude / 2:g} {frequency:g} {BURST_AT:g})"]
    return "\n".join(lines)


def deck(run, found, amplitude):
    f_code, q_code, threshold = found["f_code"], found["q_code"], found["threshold"]
    body = SLICE.format(vdd=run.vdd, vddd=run.vddd, vth=channel.VTH, fpins=benchlib.dac_pins("f"),
                        qpins=benchlib.dac_pins("q"), nodesets=benchlib.nodesets())
    f_sources = benchlib.code_sequence_sources("f", [f_code, 64, f_code], [RESET_AT, LOAD_AT],
                                               run.vdd)
    q_sources = benchlib.code_sequence_sources(
        "q", [benchlib.COUNT_Q, threshold + 1, 0, q_code, 0, q_code],
        [START_AT, STOP_AT, BACKOFF_AT, RESET_AT, LOAD_AT], run.vdd)
    control = "\n".join([
        "save env env_ref osc_det outp outn",
        f"tran {MAX_STEP} {END:g} 0 {MAX_STEP}",
        "let difference = v(env) - v(env_ref)",
        "let out = v(outp) - v(outn)",
        "wrdata waits.txt difference v(osc_det) out"])
    return "\n".join([
        "* logic waits on the filter slice", run.preamble(), body, f_sources, q_sources,
        benchlib.clamp_step_source(run.vdd, START_AT + CLAMP_LAG),
        level_sources(BACKOFF_AT, run.vdd), mixer_sources(amplitude, benchlib.TARGET_HZ),
        ".control", "set num_threads=1", control, ".endc", ".end", ""])


def body(run):
    stop_wait, settle_wait, values = logic_waits(benchlib.RTL.read_text())
    benchlib.progress(f"logic: STOP_CYCLES {values['STOP_CYCLES']}, STOP_LOOK {values['STOP_LOOK']}, "
                      f"DONE_WAIT {values['DONE_WAIT']}")
    found = benchlib.trim(run)
    threshold = found["threshold"]

    # size the weak burst from .noise at the trimmed codes
    noise = mixer.input_noise(run, found["f_code"], found["q_code"], found["f0"], found["q"])
    amplitude = np.sqrt(2) * noise["output_rms"] * 10 ** (WEAK_MARGIN_DB / 20) / noise["gain"]
    benchlib.progress(f"weak burst: {amplitude * 1e6:.1f} uV peak differential at the mixer")

    before = benchlib.cpu_seconds()
    run.ngspice("waits", deck(run, found, amplitude))
    benchlib.progress(f"transient: {benchlib.cpu_seconds() - before:.0f} CPU s")
    data = np.loadtxt(run.folder / "waits.txt")
    if data.ndim != 2 or data.shape[1] < 6:
        raise benchlib.BenchError("waits.txt is not a transient record")
    t, detector, osc_det, out = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    # read the oscillation before the stop and osc_det's last fall after it
    running = measure.amplitude(t, out, STOP_AT - 0.5e-6, STOP_AT)
    try:
        stop = measure.last_fall(t, osc_det, run.vddd / 2, STOP_AT, BACKOFF_AT)
    except measure.MeasureError as error:
        raise benchlib.BenchError(f"osc_det from q_code 0 at {STOP_AT * 1e6:g} us to the back-off "
                                  f"at {BACKOFF_AT * 1e6:g} us: {error}") from None
    benchlib.progress(f"stop: {running * 1e3:.0f} mV at Q code {threshold + 1}, osc_det low "
                      f"{stop * 1e6:.3f} us after q_code 0")

    # read the rest before the burst and the settled burst
    rest = measure.window_mean(t, detector, BURST_AT - READ_WINDOW, BURST_AT)
    settled = measure.window_mean(t, detector, END - READ_WINDOW, END)
    earlier = measure.window_mean(t, detector, END - 2 * READ_WINDOW, END - READ_WINDOW)
    swing = settled - rest
    if swing <= 0:
        raise benchlib.BenchError(f"the weak burst moves the detector by {swing * 1e3:.2f} mV")
    if abs(settled - earlier) > 0.05 * swing:
        raise benchlib.BenchError(f"the weak burst's envelope has not settled: {earlier * 1e3:.2f} "
                                  f"then {settled * 1e3:.2f} mV")

    # time the settling after the back-off and after the load
    band = SETTLE_BAND * swing
    backoff = measure.settle_time(t, detector, rest, band, BACKOFF_AT, RESET_AT)
    load = measure.settle_time(t, detector, rest, band, LOAD_AT, BURST_AT)
    benchlib.progress(f"detector rest {rest * 1e3:.2f} mV, weak burst {swing * 1e3:.2f} mV above it, "
                      f"band {band * 1e3:.2f} mV")
    for name, start, finish, time in (("back-off", BACKOFF_AT, RESET_AT, backoff),
                                      ("load", LOAD_AT, BURST_AT, load)):
        inside = (t >= start) & (t <= finish)
        deviation = detector[inside] - rest
        peak = deviation[np.argmax(np.abs(deviation))]
        benchlib.progress(f"{name}: detector at most {peak * 1e3:+.2f} mV from its rest, within the "
                          f"band {time * 1e6:.3f} us after the edge")

    # A detector that never leaves the band settles in no time. The margin then divides by one
    # reference cycle, the least that the logic can wait, so it stays finite.
    settle = max(backoff, load)
    benchlib.figure("f_code", found["f_code"])
    benchlib.figure("q_threshold", threshold)
    benchlib.figure("q_code", found["q_code"])
    benchlib.figure("stop_us", stop * 1e6)
    benchlib.figure("settle_backoff_us", backoff * 1e6)
    benchlib.figure("settle_load_us", load * 1e6)
    benchlib.figure("settle_us", settle * 1e6)
    benchlib.figure("weak_swing_mv", swing * 1e3)
    benchlib.figure("stop_wait_us", stop_wait * 1e6)
    benchlib.figure("settle_wait_us", settle_wait * 1e6)
    benchlib.figure("stop_margin", measure.wait_margin(stop_wait, stop, CYCLE))
    benchlib.figure("settle_margin", measure.wait_margin(settle_wait, settle, CYCLE))


if __name__ == "__main__":
    benchlib.main(body)
