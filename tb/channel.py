# Whole-channel deck with the logic under d_cosim
import shutil

import benchlib

COSIM = benchlib.ROOT / "build" / "rtl" / "eggwake_cal_cosim.vvp"
# The slicer threshold sits between the no-signal envelope, whose peaks reach 13 to 19 mV with
# the mixer's noise, and the weak burst's envelope, whose dips reach 31 mV (tt, slow, fast).
# The slicer's hysteresis lowers the trip by about 4 mV while data is high.
VTH = 0.025

# The whole channel runs at reltol 1e-3, more than twice as fast as 1e-4. The short
# oscillation bench keeps 1e-4 for its frequency count.
RELTOL = 1e-3
MAX_STEP = "1n"
# ngspice cuts trtol from its default 7 to 1 for the whole circuit once any XSPICE device is
# in it. Here those are only the logic's bridges and d_cosim, whose edges are breakpoints of
# their own, so the analog channel keeps the default truncation control, as the slice benches
# do. At tt (hand runs of 2026-12-26 against the clean-clone CI run of 13:52) startup kept its codes and figures with 72,032 time points in
# place of 125,461, ook_strong its bit errors and false wake, its power within 0.02%, with
# 50,649 points in place of 58,629, and ook_weak every figure; its points stay near the 1 ns
# limit either way.
TRUNCATION = "set xtrtol=7"
BACKOFF = benchlib.BACKOFF


def bus(name, width=7):
    return [f"{name}{k}" for k in range(width)]


def channel_pins():
    return " ".join(["inp", "inn", "vth_pin"] + bus("f") + bus("fn") + bus("q") + bus("qn")
                    + ["lim_en", "lim_en_n", "clamp_en", "clamp_en_n", "lim_clk", "osc_det", "vdd", "vddd",
                       "0"])


def logic_inputs(run, f_load, q_load, load, reset_at, start_at=None):
    """SoC-side inputs of the logic: reference clock, reset, requests and stored codes."""
    vddd = run.vddd
    lines = [
        f"Vclk clk_src 0 pulse(0 {vddd:g} 0 1n 1n 61.5n 125n)",
        "Rclk clk_src clk_ref_a 100",
        f"Vrst rst_src 0 pwl(0 0 {reset_at:g} 0 {reset_at + 1e-9:g} {vddd:g})",
        "Rrst rst_src rst_n_a 100",
        f"Vload load_a 0 {vddd if load else 0:g}",
    ]
    if start_at is None:
        lines.append("Vstart start_a 0 0")
    else:
        lines.append(f"Vstart start_a 0 pwl(0 0 {start_at:g} 0 {start_at + 1e-9:g} {vddd:g})")
    for name, value, width in (("fl", f_load, 7), ("ql", q_load, 7), ("bo", BACKOFF, 5)):
        for k in range(width):
            level = vddd * ((value >> k) & 1)
            lines.append(f"V{name}{k} {name}_a{k} 0 {level:g}")
    return "\n".join(lines)


def logic_block(run):
    """The calibration logic under d_cosim, with bridges that give its cells' edges."""
    vddd = run.vddd
    inputs = (["clk_ref_a", "rst_n_a", "start_a", "load_a"]
              + [f"fl_a{k}" for k in range(6, -1, -1)] + [f"ql_a{k}" for k in range(6, -1, -1)]
              + [f"bo_a{k}" for k in range(4, -1, -1)] + ["lim_clk", "osc_det"])
    digital_in = [f"d_{name}" for name in inputs]
    outputs = (["data"] + [f"f{k}" for k in range(6, -1, -1)] + [f"q{k}" for k in range(6, -1, -1)]
               + ["lim_en", "done", "fail", "clamp_en"] + [f"fn{k}" for k in range(6, -1, -1)]
               + [f"qn{k}" for k in range(6, -1, -1)] + ["lim_en_n", "clamp_en_n"])
    digital_out = [f"d_{name}" for name in outputs]
    lines = [
        f".model logic_in adc_bridge(in_low={vddd / 3:g} in_high={2 * vddd / 3:g} "
        "rise_delay=50p fall_delay=50p)",
        f".model logic_out dac_bridge(out_low=0 out_high={vddd:g} out_undef={vddd / 2:g} "
        "t_rise=150p t_fall=150p)",
        ".model calibration d_cosim(simulation=\"ivlng\" sim_args=[\"./eggwake_cal_cosim.vvp\"] "
        "delay=200p)",
        f"Ain [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_in",
        f"Acal [{' '.join(digital_in)}] [{' '.join(digital_out)}] calibration",
        f"Aout [{' '.join(digital_out)}] [{' '.join(name + '_drv' for name in outputs)}] logic_out",
    ]
    # output drive of the logic's cells
    for name in outputs:
        lines.append(f"Rdrv_{name} {name}_drv {name} 2k")
    lines.append("Cdata data 0 10f")
    lines.append("Cdone done 0 10f")
    lines.append("Cfail fail 0 10f")
    lines.append("Clim lim_clk 0 5f")
    lines.append("Cosc osc_det 0 5f")
    lines.append(f"Bfcode f_code 0 v = ({' + '.join(f'{1 << k}*v(f{k})' for k in range(7))}) / {vddd:g}")
    lines.append(f"Bqcode q_code 0 v = ({' + '.join(f'{1 << k}*v(q{k})' for k in range(7))}) / {vddd:g}")
    return "\n".join(lines)


def copy_logic(run):
    """Put the logic's build beside the deck, because ngspice folds the path to lower case."""
    if not COSIM.exists():
        raise benchlib.BenchError(f"{COSIM} is missing; run make cosim first")
    shutil.copy(COSIM, run.folder / "eggwake_cal_cosim.vvp")


def channel_deck(run, supply, stimulus, logic, control):
    copy_logic(run)
    return "\n".join([
        "* eggwake channel", run.preamble(channel=True, reltol=RELTOL),
        supply,
        f"Vddd vddd 0 {run.vddd:g}",
        f"Vvth vth_src 0 {VTH:g}",
        "Rvth vth_src vth_pin 10k",
        "Rsp srcp inp 1k",
        "Rsn srcn inn 1k",
        f"Xch {channel_pins()} eggwake_channel",
        benchlib.nodesets("xch."),
        stimulus, logic, logic_block(run),
        ".control", "set num_threads=1", TRUNCATION, control, ".endc", ".end", ""])
