# OOK receive bench
import sys

import numpy as np

import benchlib
import channel
import measure
import mixer

PATTERN = [1, 0, 1, 1, 0, 0, 1, 0]
BIT_TIME = 4e-6
SAMPLE_OFFSET = 2.5e-6

# load from reset: the logic stops the core, applies the codes and raises done about
# (2 + 4 + STOP_CYCLES + DONE_WAIT) reference cycles after the release; the first burst
# comes at least QUIET_MIN after done, so that data can be watched low with no burst
RESET_AT = 0.2e-6
START = 13e-6
QUIET_MIN = 3e-6
WEAK_MARGIN_DB = 15
STRONG_MARGIN_DB = 6


def body(run, case):
    found = benchlib.trim(run)
    noise = mixer.input_noise(run, found["f_code"], found["q_code"], found["f0"], found["q"])

    # size the burst
    if case == "weak":
        output_rms = noise["output_rms"] * 10 ** (WEAK_MARGIN_DB / 20)
        amplitude = np.sqrt(2) * output_rms / noise["gain"]
    else:
        amplitude = benchlib.thd_search(run, found)["in_limit"] * 10 ** (STRONG_MARGIN_DB / 20)
    benchlib.progress(f"{case} burst: {amplitude * 1e3:.2f} mV peak differential at the mixer")

    stop = START + len(PATTERN) * BIT_TIME + 0.2e-6
    stimulus = mixer.ook_sources(PATTERN, START, BIT_TIME, amplitude, found["f0"], noise)
    logic = channel.logic_inputs(run, found["f_code"], found["q_code"], load=True, reset_at=RESET_AT)
    # keep only what is measured, because a whole-channel run holding every node takes 4 GB
    control = "\n".join([
        "save data done f_code q_code vdd vddd vdd#branch vddd#branch",
        f"tran {channel.MAX_STEP} {stop:g} 0 {channel.MAX_STEP}",
        "let pvdd = -v(vdd) * i(Vdd)",
        "let pvddd = -v(vddd) * i(Vddd)",
        f"meas tran avg_vdd avg pvdd from={START:g} to={stop - 0.2e-6:g}",
        f"meas tran avg_vddd avg pvddd from={START:g} to={stop - 0.2e-6:g}",
        "echo \"power_w $&avg_vdd $&avg_vddd\"",
        "wrdata ook_tran.txt v(data) v(done) v(f_code) v(q_code)"])
    log = run.ngspice(f"ook_{case}", channel.channel_deck(
        run, f"Vdd vdd 0 {run.vdd:g}", stimulus, logic, control))

    data = np.loadtxt(run.folder / "ook_tran.txt")
    t, sliced, done, f_line, q_line = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    rises = measure.edge_times(t, done, run.vddd / 2, "rise")
    if rises.size == 0:
        raise benchlib.BenchError("the logic did not raise done with the loaded codes")
    done_at = float(rises[0])
    if START - done_at < QUIET_MIN:
        raise benchlib.BenchError(f"done rose at {done_at * 1e6:.2f} us, less than "
                                  f"{QUIET_MIN * 1e6:g} us before the first burst")
    loaded = [int(round(float(np.interp(done_at + 50e-9, t, line)))) for line in (f_line, q_line)]
    if loaded != [found["f_code"], found["q_code"]]:
        raise benchlib.BenchError(f"done rose with codes {loaded}, not the loaded "
                                  f"{[found['f_code'], found['q_code']]}")
    false_wake = measure.high_time(t, sliced, run.vddd / 2, done_at, START)
    benchlib.progress(f"done at {done_at * 1e6:.2f} us, data high for {false_wake * 1e6:.3f} us "
                      f"before the first burst at {START * 1e6:g} us")
    received = measure.sample_bits(t, sliced, run.vddd / 2, START, BIT_TIME, len(PATTERN),
                                   SAMPLE_OFFSET)
    errors = measure.bit_errors(PATTERN, received)
    benchlib.progress(f"sent {PATTERN}, received {received}")

    powers = [line.split()[1:] for line in log.splitlines() if line.startswith("power_w ")]
    if not powers or len(powers[-1]) != 2:
        raise benchlib.BenchError("power measurement missing from the log")
    power = sum(float(x) for x in powers[-1])

    benchlib.figure("f_code", found["f_code"])
    benchlib.figure("q_code", found["q_code"])
    benchlib.figure("burst_mv", amplitude * 1e3)
    benchlib.figure("done_us", done_at * 1e6)
    benchlib.figure("false_wake_us", false_wake * 1e6)
    benchlib.figure("bit_errors", errors)
    benchlib.figure("power_mw", power * 1e3)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("weak", "strong"):
        sys.exit("usage: ook.py weak|strong")
    benchlib.main(lambda run: body(run, sys.argv[1]))
