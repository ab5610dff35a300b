# Start-up tuning bench
import numpy as np

import benchlib
import channel
import mixer

RAMP = 5e-6
RESET_AT = 0.9 * RAMP
STOP = 56e-6
SEARCH_FROM = RESET_AT + 1e-6
Q_MOVED = 126.5


def body(run):
    found = benchlib.trim(run)
    noise = mixer.input_noise(run, found["f_code"], found["q_code"], found["f0"], found["q"])

    # ramp vdd, release reset at 90%, mixer quiet but for its noise
    supply = f"Vdd vdd 0 pwl(0 0 {RAMP:g} {run.vdd:g})"
    stimulus = "\n".join([mixer.noise_sources(noise), "Vsp noisep 0 0", "Vsn noisen 0 0"])
    logic = channel.logic_inputs(run, 0, 0, load=False, reset_at=RESET_AT)
    # stop at the end of the coarse search, found below as the first Q code under 127
    control = "\n".join([
        "save f_code q_code lim_en fail",
        f"stop when time > {SEARCH_FROM:g} when v(q_code) < {Q_MOVED:g}",
        f"tran {channel.MAX_STEP} {STOP:g} 0 {channel.MAX_STEP}",
        "wrdata startup_tran.txt v(f_code) v(q_code) v(lim_en) v(fail)"])
    run.ngspice("startup_tran", channel.channel_deck(run, supply, stimulus, logic, control))

    data = np.loadtxt(run.folder / "startup_tran.txt")
    t, f_code, q_code, fail = data[:, 0], data[:, 1], data[:, 3], data[:, 7]
    if np.any(fail[t > RESET_AT] > run.vddd / 2):
        raise benchlib.BenchError("the logic raised fail during the start-up run")

    # the coarse search has ended when the Q descent first moves q_code
    after = np.nonzero((t > SEARCH_FROM) & (q_code < Q_MOVED))[0]
    if after.size == 0:
        raise benchlib.BenchError(f"the coarse search had not ended by {STOP * 1e6:.0f} us")
    ended = t[after[0]]
    coarse = int(round(float(np.interp(ended - 50e-9, t, f_code))))
    benchlib.progress(f"coarse search ended at {ended * 1e6:.1f} us on f_code {coarse}, "
                      f"trim gives {found['f_code']}")
    benchlib.figure("coarse_f_code", coarse)
    benchlib.figure("trim_f_code", found["f_code"])
    benchlib.figure("end_us", ended * 1e6)
    benchlib.figure("code_error", abs(coarse - found["f_code"]))


benchlib.main(body)
