# Dynamic range at Q 20
import numpy as np

import benchlib
import measure
import mixer


def body(run):
    found = benchlib.trim_q(run)
    f0, q = found["f0"], found["q"]

    # integrate the output noise across f0 +/- f0/Q
    freq, density, _ = mixer.noise_and_gain(run, found["f_code"], found["q_code"], tag="dr_noise")
    noise = measure.integrated_noise(freq, density, f0 - f0 / q, f0 + f0 / q)
    benchlib.progress(f"noise: {noise * 1e3:.3f} mV rms at the filter output (.noise)")

    # raise the sine at f0 until the output passes 1% THD
    search = benchlib.thd_search(run, found, tag="dr_thd")
    benchlib.progress(f"1% THD at {search['in_limit'] * 1e3:.2f} mV peak differential input")

    # keep the THD points and the noise for the datasheet
    points = np.column_stack([search["amplitudes"], search["outputs"], search["distortions"],
                              np.full(len(search["amplitudes"]), noise)])
    np.savetxt(run.folder / "thd_points.csv", points, delimiter=",", fmt="%.6g",
               header="in_peak_v,out_rms_v,thd,noise_v_rms", comments="")

    benchlib.figure("f_code", found["f_code"])
    benchlib.figure("q_code", found["q_code"])
    benchlib.figure("q", q)
    benchlib.figure("f0_mhz", f0 / 1e6)
    benchlib.figure("noise_uv_rms", noise * 1e6)
    benchlib.figure("in_1pct_mv", search["in_limit"] * 1e3)
    benchlib.figure("out_1pct_mv_rms", search["out_limit"] * 1e3)
    benchlib.figure("dr_db", 20 * np.log10(search["out_limit"] / noise))


benchlib.main(body)
