# Start-up tuning bench
import numpy as np

import benchlib
import channel
import mixer

RAMP = 5e-6
RESET_AT = 0.9 * RAMP
SEARCH_FROM = RESET_AT + 1e-6
# The coarse search ends about 44 us in at tt. The fine search's first trial keeps its
# result for 149 reference cycles (18.6 us), so a code that has held for longer than one
# coarse trial (37 cycles, 4.6 us) before the stop is the coarse result.
STOP = 52e-6
COARSE_TRIAL = 37 * 125e-9
HELD_MIN = COARSE_TRIAL + 0.4e-6


def body(run):
    found = benchlib.trim(run)
    noise = mixer.input_noise(run, found["f_code"], found["q_code"], found["f0"], found["q"])

    # ramp vdd, release reset at 90%, mixer quiet but for its noise
    supply = f"Vdd vdd 0 pwl(0 0 {RAMP:g} {run.vdd:g})"
    stimulus = "\n".join([mixer.noise_sources(noise), "Vsp noisep 0 0", "Vsn noisen 0 0"])
    logic = channel.logic_inputs(run, 0, 0, load=False, reset_at=RESET_AT)
    control = "\n".join([
        "save f_code q_code lim_en fail",
        f"tran {channel.MAX_STEP} {STOP:g} 0 {channel.MAX_STEP}",
        "wrdata startup_tran.txt v(f_code) v(q_code) v(lim_en) v(fail)"])
    run.ngspice("startup_tran", channel.channel_deck(run, supply, stimulus, logic, control))

    data = np.loadtxt(run.folder / "startup_tran.txt")
    t, f_code, q_code, fail = data[:, 0], data[:, 1], data[:, 3], data[:, 7]
    if np.any(fail[t > RESET_AT] > run.vddd / 2):
        raise benchlib.BenchError("the logic raised fail during the start-up run")

    # the search runs at the count code, which q_code takes once reset is released
    searching = t > SEARCH_FROM
    if np.any(np.abs(q_code[searching] - benchlib.COUNT_Q) > 0.5):
        raise benchlib.BenchError(f"q_code left {benchlib.COUNT_Q} during the frequency search")

    # the coarse result is the code that has held longest at the end of the run
    codes = np.rint(f_code[searching])
    changes = np.nonzero(codes[1:] != codes[:-1])[0]
    if changes.size == 0:
        raise benchlib.BenchError("the F code never moved during the run")
    last_change = float(t[searching][changes[-1] + 1])
    if STOP - last_change < HELD_MIN:
        raise benchlib.BenchError(f"the F code last moved at {last_change * 1e6:.1f} us, too close "
                                  f"to the stop at {STOP * 1e6:.0f} us for the coarse search to have ended")
    coarse = int(codes[-1])
    benchlib.progress(f"coarse search held f_code {coarse} from {last_change * 1e6:.1f} us, "
                      f"trim gives {found['f_code']}")
    benchlib.figure("coarse_f_code", coarse)
    benchlib.figure("trim_f_code", found["f_code"])
    benchlib.figure("last_change_us", last_change * 1e6)
    benchlib.figure("code_error", abs(coarse - found["f_code"]))


benchlib.main(body)
