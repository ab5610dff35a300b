# Centre frequency against supply
import copy

import numpy as np

import benchlib
import measure

SUPPLIES = (3.0, 3.6)


def peak_at_supply(run, found, vdd):
    """.ac peak at the trimmed codes with the slice and its code inputs at another vdd."""
    shifted = copy.copy(run)
    shifted.vdd = vdd
    tag = f"supply_{vdd:.1f}".replace(".", "v")
    codes = [(found["f_code"], found["q_code"])]
    freq, real, imaginary = benchlib.ac_responses(shifted, tag, codes)[0]
    try:
        f0, _, _ = measure.ac_peak(freq, np.hypot(real, imaginary))
    except measure.MeasureError as error:
        raise benchlib.BenchError(f"no .ac peak at vdd {vdd:g} V: {error}") from None
    side = "right" if measure.pole_unstable(freq, real, imaginary) else "left"
    benchlib.progress(f"vdd {vdd:g} V: f0 {f0 / 1e6:.3f} MHz, poles in the {side} half-plane")
    return f0


def body(run):
    found = benchlib.trim(run)
    low, high = (peak_at_supply(run, found, vdd) for vdd in SUPPLIES)

    benchlib.figure("f_code", found["f_code"])
    benchlib.figure("q_code", found["q_code"])
    benchlib.figure("f0_mhz", found["f0"] / 1e6)
    benchlib.figure("f0_3v0_mhz", low / 1e6)
    benchlib.figure("f0_3v6_mhz", high / 1e6)
    benchlib.figure("f0_shift_pct", measure.shift_pct(low, high, found["f0"]))


benchlib.main(body)
