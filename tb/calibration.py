# Calibration bench
import os
import shutil
import sys

import numpy as np

import benchlib
import channel
import measure
import mixer

sys.path.insert(0, str(benchlib.ROOT / "model"))
import fit  # noqa: E402

MODEL = benchlib.ROOT / "build" / "model" / "eggwake_channel.osdi"

# block grid of .ac runs
# The Q codes are dense where the threshold lies at the corners and on mismatch seeds.
GRID_F = [0, 24, 48, 64, 96, 127]
# The count code is on the grid, for the damping at which the model's count is fitted.
GRID_Q = sorted({0, 16, 24, 32, 40, 48, 56, 64, 80, benchlib.COUNT_Q, 127})
GRID_SWEEP = dict(f_low=5e6, f_high=60e6, points=121, scale="dec")

# transient at the count code and the start's F code: strong clamp, then the receive clamp
OSC_F_CODE = 64
KICK_AT = 50e-9
RELEASE_AT = 1.2e-6
OSC_STOP = 2.2e-6
STRONG_WINDOW = (0.8e-6, 1.2e-6)
STRONG_MIDDLE = 1.0e-6
# amplitude change allowed between the strong-clamp window's halves
SETTLED = 0.03
RECEIVE_WINDOW = (1.8e-6, 2.2e-6)

# the model's calibration, reset released as in the startup bench
# It ends at done or fail, about 600 us in; the stop leaves room for a Q descent that an
# in-band carrier holds up.
RESET_AT = 0.2e-6
CAL_STOP = 2.5e-3
# The trapezoidal rule slows an oscillation by about (w h)^2 / 12: at 2 ns steps the model's
# count read 19.926 MHz where 0.5 ns steps read 20.023 MHz (0.5%, one F code), at 1 ns 20.003 MHz
# (model at F 60, Q 42, tt, 2026-12-25).
CAL_STEP = "1n"

# rejection points
REJECT_LOW = 15e6
REJECT_HIGH = 25e6

# .noise sweep wide enough for the whole F range
NOISE_SWEEP = (901, 5e6, 50e6)

# in-band carrier on the mixer during calibration, in dB over the output noise (recorded run)
CARRIER_DB = os.environ.get("CALIBRATION_CARRIER_DB")

# the SoC's receive threshold, in mV where a recorded run sets it
VTH = float(os.environ.get("CALIBRATION_VTH_MV", channel.VTH * 1e3)) * 1e-3


# The grid session's first operating point, which every .ac then starts from, skips
# ngspice's direct Newton attempt: from the deck's few guesses it never converges on the
# slice and costs about 100 iterations before the gmin stepping that does. Its points agreed
# with those of the direct attempt within 1e-12 relative at tt.
GRID_OPTIONS = "noopiter"


def grid_points(run):
    session = benchlib.ac_session(run, options=GRID_OPTIONS)
    rows = []
    for f_code, q_code in ((f, q) for f in GRID_F for q in GRID_Q):
        freq, real, imaginary = session.response(f_code, q_code, "grid", **GRID_SWEEP)
        try:
            f0, damping, gain = fit.resonator(freq, real + 1j * imaginary)
        except fit.FitError as error:
            raise benchlib.BenchError(f"grid point F {f_code} Q {q_code}: {error}") from None
        rows.append((f_code, q_code, f0, damping, gain))
    fit.write_grid(run.folder / "grid.csv", rows)
    return fit.read_grid(run.folder / "grid.csv")


# the slicer's trip swept with lim_en high, against a reference like the detector's
CAL_SWEEP = (0.0, 0.2, 0.2e-3)
ENV_REF = 0.85


BIAS_OUTPUTS = ("ib_dacf", "ib_dacq", "ib_gain", "ib_det", "ib_slc", "ib_ref", "ib_amp", "ib_clamp")


def bias_block(used):
    """The channel's bias generator, each output that the deck does not use on a diode."""
    return "\n".join([
        f"Xbias {' '.join(BIAS_OUTPUTS)} vdd 0 bias_gen",
        *(f"XM{name} {name} {name} 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u"
          for name in BIAS_OUTPUTS if name not in used)])


def calibration_level(run):
    """The slicer's rising trip with lim_en high, on the transistors at this corner and sample."""
    start, stop, step = CAL_SWEEP
    deck = "\n".join([
        "* slicer calibration level", run.preamble(),
        f"Vdd vdd 0 {run.vdd:g}",
        bias_block(["ib_slc"]),
        f"Venvref env_ref 0 {ENV_REF:g}",
        "Venv env env_ref dc 0",
        f"Vvth vth_src 0 {VTH:g}",
        "Rvth vth_src vth 10k",
        "Xslice env env_ref vth vdd 0 out ib_slc vdd 0 slicer",
        "Cout out 0 10f",
        ".control", "set num_threads=1", f"dc Venv {start:g} {stop:g} {step:g}",
        "let difference = v(env) - v(env_ref)",
        "wrdata cal_level.txt difference v(out)", ".endc", ".end", ""])
    run.ngspice("cal_level", deck)
    data = np.loadtxt(run.folder / "cal_level.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise benchlib.BenchError("cal_level.txt is not a dc record")
    difference, out = data[:, 1], data[:, 3]
    high = np.nonzero(out > run.vdd / 2)[0]
    if high.size == 0 or high[0] == 0:
        raise benchlib.BenchError(f"the slicer with lim_en high did not trip between "
                                  f"{start * 1e3:.0f} and {stop * 1e3:.0f} mV")
    k = high[0]
    return float(np.interp(run.vdd / 2, out[k - 1:k + 1], difference[k - 1:k + 1]))


# the gain stage with its detector and limiter loads, driven through the core's output
# impedance by a weak burst near the calibration level and then a strong one that saturates it
DETECT_F = benchlib.TARGET_HZ
DETECT_WEAK = 10e-3
DETECT_STRONG = 0.3
DETECT_SWITCH = 4e-6
DETECT_STOP = 7.5e-6
DETECT_WINDOW = 1e-6
DETECT_COMMON = 1.15
DETECT_SOURCE = "3.5k"


def detector_chain(run):
    """(amplitude, envelope) at the gain stage's input and the detector's output, weak and strong."""
    deck = "\n".join([
        "* gain stage and envelope detector", run.preamble(),
        f"Vdd vdd 0 {run.vdd:g}",
        bias_block(["ib_gain", "ib_det"]),
        f"Vweak weakgate 0 pwl(0 1 {DETECT_SWITCH:g} 1 {DETECT_SWITCH + 1e-9:g} 0)",
        f"Bburst burst 0 v = ({DETECT_WEAK / 2:g} * v(weakgate) + {DETECT_STRONG / 2:g} * (1 - v(weakgate)))"
        f" * sin(6.283185307 * {DETECT_F:g} * time)",
        f"Vcommon common 0 {DETECT_COMMON:g}",
        "Bsourcep sourcep 0 v = v(common) + v(burst)",
        "Bsourcen sourcen 0 v = v(common) - v(burst)",
        f"Rsourcep sourcep inp {DETECT_SOURCE}",
        f"Rsourcen sourcen inn {DETECT_SOURCE}",
        "Xgain inp inn gp gn ib_gain vdd 0 gain_stage",
        "Xlim gp gn vdd lim_out vdd 0 limiter",
        "Clim lim_out 0 10f",
        "Xdet gp gn env env_ref ib_det vdd 0 envelope_detector",
        ".control", "set num_threads=1", f"tran 0.5n {DETECT_STOP:g} 0 0.5n",
        "let input = v(inp) - v(inn)", "let difference = v(env) - v(env_ref)",
        "wrdata detector.txt input difference", ".endc", ".end", ""])
    run.ngspice("detector", deck)
    data = np.loadtxt(run.folder / "detector.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise benchlib.BenchError("detector.txt is not a transient record")
    t, vin, envelope = data[:, 0], data[:, 1], data[:, 3]
    pairs = []
    for stop in (DETECT_SWITCH, DETECT_STOP):
        window = (t >= stop - DETECT_WINDOW) & (t <= stop)
        mean = np.trapezoid(envelope[window], t[window]) / (t[window][-1] - t[window][0])
        pairs.append((measure.amplitude(t, vin, stop - DETECT_WINDOW, stop), float(mean)))
    return pairs


def model_codes(parameters):
    """F code nearest 20 MHz and the Q threshold, as the model has them."""
    threshold = next((q for q in range(128) if fit.evaluate(parameters, 64, q)[1] < 0), None)
    if threshold is None:
        raise benchlib.BenchError("the fitted model does not oscillate at q_code 127")
    q_code = max(0, threshold - benchlib.BACKOFF - 1)
    f_code = min(range(128), key=lambda f: abs(fit.evaluate(parameters, f, q_code)[0] - benchlib.TARGET_HZ))
    return f_code, q_code, threshold


def count_transient(run, noise):
    """Amplitude and counted frequency of the oscillation at the count code, each clamp."""
    stimulus = mixer.step_sources(KICK_AT, 1e-3, noise)
    control = "\n".join([
        "save outp outn",
        f"tran 1n {OSC_STOP:g} 0 1n",
        "let out = v(outp) - v(outn)",
        "wrdata osc_tran.txt out"])
    run.ngspice("osc_tran", benchlib.slice_deck(
        run, OSC_F_CODE, benchlib.COUNT_Q, stimulus, control,
        clamp=benchlib.clamp_step_source(run.vdd, RELEASE_AT)))
    # the strong-clamp window must hold a settled oscillation
    path = run.folder / "osc_tran.txt"
    data = np.loadtxt(path)
    early, late = (measure.amplitude(data[:, 0], data[:, 1], start, stop) for start, stop in
                   ((STRONG_WINDOW[0], STRONG_MIDDLE), (STRONG_MIDDLE, STRONG_WINDOW[1])))
    if abs(late / early - 1) > SETTLED:
        raise benchlib.BenchError(f"the oscillation at q_code {benchlib.COUNT_Q} moved from "
                                  f"{early * 1e3:.0f} to {late * 1e3:.0f} mV in the strong-clamp window")
    return oscillation_windows(path, STRONG_WINDOW, RECEIVE_WINDOW)


def oscillation_windows(path, *windows):
    """(amplitude, frequency from the zero crossings) of a transient record in each window."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise benchlib.BenchError(f"{path.name} is not a transient record")
    t, out = data[:, 0], data[:, 1]
    found = []
    for start, stop in windows:
        edges = measure.edge_times(t, out, 0.0)
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size < 8:
            raise benchlib.BenchError(f"only {edges.size} zero crossings from {start * 1e6:.2f} "
                                      f"to {stop * 1e6:.2f} us in {path.name}")
        frequency = (edges.size - 1) / (2 * (edges[-1] - edges[0]))
        found.append((measure.amplitude(t, out, start, stop), frequency))
    return found


def model_deck(run, card, body, control):
    # the model and the logic are copied beside the deck, because ngspice folds paths to lower case
    # The model's decks keep ngspice's trtol of 1 beside d_cosim, unlike the whole channel's
    # (tb/channel.py): the model's counts decide codes at their margin, and with xtrtol 7 its
    # calibration at tt took another coarse path and ended 20 us earlier, though on the same
    # final codes (hand run of 2026-12-26), so they were left at trtol 1.
    if not MODEL.exists():
        raise benchlib.BenchError(f"{MODEL} is missing; run make model first")
    shutil.copy(MODEL, run.folder / "eggwake_channel.osdi")
    return "\n".join([
        "* eggwake channel model", card,
        f".option seed={run.seed}",
        f"Vddd vddd 0 {run.vddd:g}",
        f"Vvth vth_src 0 {VTH:g}",
        "Rvth vth_src vth_pin 10k",
        "Rsp srcp inp 1k",
        "Rsn srcn inn 1k",
        "Nch inp inn vth_pin " + " ".join(channel.bus("f")) + " " + " ".join(channel.bus("q"))
        + " lim_en clamp_en lim_clk osc_det outp outn vddd 0 channel",
        body,
        ".control", "pre_osdi eggwake_channel.osdi", "set num_threads=1", control, ".endc", ".end", ""])


def code_lines(run, f_code, q_code):
    """The logic's code lines at fixed codes, driven through 2 kohm as its cells drive them."""
    lines = []
    for name, code in (("f", f_code), ("q", q_code)):
        for k, bit in enumerate(benchlib.bits(code)):
            lines.append(f"V{name}{k}s {name}{k}s 0 {run.vddd * bit:g}")
            lines.append(f"R{name}{k} {name}{k}s {name}{k} 2k")
    return lines


def model_count(run, card, tag):
    """Amplitude and counted frequency of the model's oscillation at the count condition."""
    lines = code_lines(run, OSC_F_CODE, benchlib.COUNT_Q) + [
        f"Vsp srcp 0 pwl(0 0 {KICK_AT:g} 0 {KICK_AT + 1e-9:g} 0.5m)",
        f"Vsn srcn 0 pwl(0 0 {KICK_AT:g} 0 {KICK_AT + 1e-9:g} -0.5m)",
        f"Vlim lim_en 0 {run.vddd:g}", f"Vclamp clamp_en 0 {run.vddd:g}",
        "Clim lim_clk 0 5f", "Cosc osc_det 0 5f"]
    control = "\n".join([f"tran {CAL_STEP} {STRONG_WINDOW[1]:g} 0 {CAL_STEP}",
                          "let out = v(outp) - v(outn)", f"wrdata {tag}.txt out"])
    run.ngspice(tag, model_deck(run, card, "\n".join(lines), control))
    return oscillation_windows(run.folder / f"{tag}.txt", STRONG_WINDOW)[0]


# The oscillation at the count code is far from sinusoidal (damping near -0.35 at q_code 96),
# so the describing-function limit and the kappa term alone miss its amplitude and frequency
# by a few percent. Both are corrected on short model runs until the model matches the
# transistors.
COUNT_FIT_RUNS = 6
COUNT_FIT_FREQUENCY = 2e-4
COUNT_FIT_AMPLITUDE = 0.01


def fit_count_condition(run, parameters, amplitude, frequency):
    """vlim_cal and kappa that give the transistors' amplitude and count under the strong clamp."""
    for attempt in range(COUNT_FIT_RUNS):
        card = fit.model_card("channel", parameters)
        model_amplitude, model_frequency = model_count(run, card, f"model_count_{attempt}")
        benchlib.progress(f"model at the count condition: {model_amplitude * 1e3:.1f} mV at "
                          f"{model_frequency / 1e6:.4f} MHz, against {amplitude * 1e3:.1f} mV at "
                          f"{frequency / 1e6:.4f} MHz")
        if (abs(model_frequency / frequency - 1) < COUNT_FIT_FREQUENCY
                and abs(model_amplitude / amplitude - 1) < COUNT_FIT_AMPLITUDE):
            return model_amplitude, model_frequency
        parameters["vlim_cal"] *= amplitude / model_amplitude
        pull = (1 + parameters["kappa"] * amplitude ** 2) * frequency / model_frequency
        parameters["kappa"] = (pull - 1) / amplitude ** 2
    raise benchlib.BenchError(f"the model's oscillation at the count code did not meet the transistors' "
                              f"within {COUNT_FIT_RUNS} runs")


def carrier_sources(noise, level_db, frequency):
    """A steady in-band carrier in series with the mixer's noise."""
    amplitude = np.sqrt(2) * noise["output_rms"] * 10 ** (level_db / 20) / noise["gain"]
    benchlib.progress(f"carrier: {amplitude * 1e6:.1f} uV peak differential at "
                      f"{frequency / 1e6:.3f} MHz, {level_db:g} dB over the output noise")
    return "\n".join([
        f"Vsp noisep 0 sin(0 {amplitude / 2:g} {frequency:g})",
        f"Vsn noisen 0 sin(0 {-amplitude / 2:g} {frequency:g})"])


def code_trace(path, out):
    """Write the model's record of the codes, done and fail only where they change.

    The record holds a point for every nanosecond step (up to about a million), but its values
    move only on the logic's clock edges; the point before and the point at each change keep
    the steps of the trace, and the last point its end. The whole record is deleted.
    """
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise benchlib.BenchError(f"{path.name} is not a transient record of four vectors")
    values = data[:, 1::2]
    changed = np.nonzero(np.any(np.abs(np.diff(values, axis=0)) > 1e-6, axis=1))[0]
    keep = np.unique(np.concatenate([[0], changed, changed + 1, [len(data) - 1]]))
    np.savetxt(out, data[keep], fmt="%.9g")
    path.unlink()
    return data[-1, 0], values[-1]


def model_calibration(run, card, noise):
    """The whole calibration on the model, the logic under d_cosim."""
    if CARRIER_DB is None:
        quiet = "Vsp noisep 0 0\nVsn noisen 0 0"
    else:
        quiet = carrier_sources(noise, float(CARRIER_DB), benchlib.TARGET_HZ)
    channel.copy_logic(run)
    logic = channel.logic_inputs(run, 0, 0, load=False, reset_at=RESET_AT)
    body = "\n".join([mixer.held_noise_sources(noise), quiet, logic, channel.logic_block(run)])
    half = run.vddd / 2
    control = "\n".join([
        "save f_code q_code done fail",
        f"stop when v(done) > {half:g}",
        f"stop when v(fail) > {half:g}",
        f"tran {CAL_STEP} {CAL_STOP:g} 0 {CAL_STEP}",
        "wrdata model_cal_full.txt v(f_code) v(q_code) v(done) v(fail)"])
    run.ngspice("model_cal", model_deck(run, card, body, control))
    end, (f_code, q_code, done, fail) = code_trace(run.folder / "model_cal_full.txt",
                                                   run.folder / "model_cal.txt")
    if done < half and fail < half:
        raise benchlib.BenchError(f"the model's calibration neither finished nor failed by "
                                  f"{CAL_STOP * 1e6:.0f} us")
    return dict(f_code=int(round(f_code)), q_code=int(round(q_code)), end=end,
                fail=int(fail > half))


def model_ac(run, card, f_code, q_code):
    """The model's own .ac at fixed codes, the logic's lines driven as its cells drive them."""
    lines = ["Vsp srcp 0 dc 0 ac 0.5", "Vsn srcn 0 dc 0 ac -0.5"] + code_lines(run, f_code, q_code)
    lines += ["Vlim lim_en 0 0", "Vclamp clamp_en 0 0", "Clim lim_clk 0 5f", "Cosc osc_det 0 5f"]
    control = "\n".join(["ac lin 4001 5meg 60meg", "let h = v(outp) - v(outn)",
                         "wrdata model_ac.txt h"])
    run.ngspice("model_ac", model_deck(run, card, "\n".join(lines), control))
    data = np.loadtxt(run.folder / "model_ac.txt")
    if data.ndim != 2 or data.shape[1] < 3:
        raise benchlib.BenchError("model_ac.txt is not an ac record")
    return measure.ac_peak(data[:, 0], np.hypot(data[:, 1], data[:, 2]))


def body(run):
    rows = grid_points(run)
    try:
        parameters, misses = fit.fit_grid(rows)
    except fit.FitError as error:
        raise benchlib.BenchError(f"model fit: {error}") from None
    benchlib.progress(f"fit: f0 within {100 * misses['f0_miss']:.2f}%, damping within "
                      f"{misses['damping_miss']:.4f} ({misses['near_miss']:.4f} near the threshold) "
                      f"over {len(rows)} grid points")

    # mixer noise sized from .noise near the codes that the model expects
    f_guess, q_guess, threshold_guess = model_codes(parameters)
    f0_guess, damping_guess, _ = fit.evaluate(parameters, f_guess, q_guess)
    noise = mixer.input_noise(run, f_guess, q_guess, f0_guess, 1 / damping_guess, sweep=NOISE_SWEEP)

    # large signal from the transient at the count code
    (strong_amplitude, strong_f), (receive_amplitude, receive_f) = count_transient(run, noise)
    table = {(row[0], row[1]): row for row in rows}
    f0_full, damping_full = table[OSC_F_CODE, benchlib.COUNT_Q][2:4]
    shifts = [strong_f / f0_full - 1, receive_f / f0_full - 1]
    # fit the pull at the count condition alone, the count code under the strong clamp, because
    # the logic counts nowhere else; the receive-clamp point only sets that clamp's limit
    parameters["kappa"] = fit.shift_fit([strong_amplitude], [shifts[0]])
    parameters["passive"] = fit.PASSIVE
    parameters["vlim_cal"] = fit.limit_fit(strong_amplitude, damping_full, fit.PASSIVE)
    parameters["vlim_rx"] = fit.limit_fit(receive_amplitude, damping_full, fit.PASSIVE)
    parameters["cal_level"] = calibration_level(run)
    benchlib.progress(f"slicer trip with lim_en high {parameters['cal_level'] * 1e3:.1f} mV, "
                      f"vth {VTH * 1e3:g} mV")
    weak, strong = detector_chain(run)
    try:
        swing, nut = fit.detector_fit(weak, strong)
    except fit.FitError as error:
        raise benchlib.BenchError(f"detector fit: {error}") from None
    parameters.update(gain_stage=fit.STAGE_GAIN, squarer_coupling=fit.SQUARER_COUPLING,
                      stage_swing=swing, squarer_nut=nut)
    benchlib.progress(f"detector: {weak[1] * 1e3:.1f} mV from {weak[0] * 1e3:.2f} mV and "
                      f"{strong[1] * 1e3:.0f} mV from {strong[0] * 1e3:.0f} mV at the gain stage's "
                      f"input; stage swing {swing:.3f} V, squarer slope {nut * 1e3:.1f} mV")
    benchlib.progress(f"q_code {benchlib.COUNT_Q} at F {OSC_F_CODE}: {strong_amplitude * 1e3:.0f} mV at "
                      f"{strong_f / 1e6:.3f} MHz (strong clamp), {receive_amplitude * 1e3:.0f} mV at "
                      f"{receive_f / 1e6:.3f} MHz (receive clamp), .ac {f0_full / 1e6:.3f} MHz")
    count_amplitude, count_frequency = fit_count_condition(run, parameters, strong_amplitude, strong_f)
    card = fit.model_card("channel", parameters)
    (run.folder / "model_card.sp").write_text(card + "\n")

    # the whole calibration on the model
    found = model_calibration(run, card, noise)
    benchlib.progress(f"model calibration {'failed' if found['fail'] else 'done'} at "
                      f"{found['end'] * 1e6:.1f} us: f_code {found['f_code']}, q_code {found['q_code']} "
                      f"(model expects F {f_guess}, threshold {threshold_guess})")
    f_code, q_code = found["f_code"], found["q_code"]
    model_f0, model_q, _ = model_ac(run, card, f_code, q_code)

    # the extracted core at the final codes
    freq, real, imaginary = benchlib.ac_responses(run, "final", [(f_code, q_code)])[0]
    magnitude = np.hypot(real, imaginary)
    peak_f0, peak_q, peak_gain = measure.ac_peak(freq, magnitude)
    rejection = min(20 * np.log10(peak_gain / np.interp(point, freq, magnitude))
                    for point in (REJECT_LOW, REJECT_HIGH))
    benchlib.progress(f"model {model_f0 / 1e6:.3f} MHz Q {model_q:.1f}, extracted .ac "
                      f"{peak_f0 / 1e6:.3f} MHz Q {peak_q:.1f}")

    benchlib.figure("f_code", f_code)
    benchlib.figure("q_code", q_code)
    benchlib.figure("fail", found["fail"])
    benchlib.figure("end_us", found["end"] * 1e6)
    benchlib.figure("untrimmed_f0_mhz", table[64, 0][2] / 1e6)
    benchlib.figure("count_mv", strong_amplitude * 1e3)
    benchlib.figure("count_receive_mv", receive_amplitude * 1e3)
    benchlib.figure("count_shift_pct", 100 * shifts[0])
    benchlib.figure("count_receive_shift_pct", 100 * shifts[1])
    benchlib.figure("model_count_mv", count_amplitude * 1e3)
    benchlib.figure("model_count_mhz", count_frequency / 1e6)
    benchlib.figure("cal_level_mv", parameters["cal_level"] * 1e3)
    benchlib.figure("stage_swing_v", parameters["stage_swing"])
    benchlib.figure("squarer_nut_mv", parameters["squarer_nut"] * 1e3)
    benchlib.figure("model_f0_mhz", model_f0 / 1e6)
    benchlib.figure("model_q", model_q)
    benchlib.figure("peak_mhz", peak_f0 / 1e6)
    benchlib.figure("model_f0_error_pct", 100 * abs(model_f0 - benchlib.TARGET_HZ) / benchlib.TARGET_HZ)
    benchlib.figure("agreement_pct", 100 * abs(model_f0 - peak_f0) / peak_f0)
    benchlib.figure("peak_error_pct", 100 * abs(peak_f0 - benchlib.TARGET_HZ) / benchlib.TARGET_HZ)
    benchlib.figure("q", peak_q)
    benchlib.figure("rejection_db", rejection)


if __name__ == "__main__":
    benchlib.main(body)
