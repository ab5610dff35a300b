#!/usr/bin/env python3
# Channel netlist writer
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "eggwake_channel.sp"


def bus(name):
    return [f"{name}{k}" for k in range(7)]


def netlist():
    pins = (["inp", "inn", "vth"] + bus("f") + bus("fn") + bus("q") + bus("qn")
            + ["lim_en", "lim_en_n", "clamp_en", "clamp_en_n", "lim_clk", "osc_det", "vdd", "vddd",
               "vss"])
    lines = ["* eggwake channel",
             "* Written by cir/channel_netlist.py; edit the script, not this file.", "",
             f".subckt eggwake_channel {' '.join(pins)}", "",
             "* bias and filter rail",
             "Xbias ib_dacf ib_dacq ib_gain ib_det ib_slc ib_ref ib_amp ib_clamp vdd vss bias_gen",
             "Xrail vddf vmid vclamp ib_ref ib_amp vdd vss filter_rail", "",
             "* code level shifters"]
    for code, shifted in (("f", "fd"), ("q", "qd")):
        for k in range(7):
            lines.append(f"Xup{code}{k} {code}{k} {code}n{k} {shifted}{k} {shifted}b{k} vdd vss level_up")
    lines += ["", "* code DACs"]
    fd = " ".join([f"fd{k}" for k in range(7)] + [f"fdb{k}" for k in range(7)])
    qd = " ".join([f"qd{k}" for k in range(7)] + [f"qdb{k}" for k in range(7)])
    lines.append(f"Xdacf {fd} vgn_f vgp_f ib_dacf vmid vddf vss code_dac")
    lines.append(f"Xdacq {qd} vgn_q vgp_q vgn_f ib_dacq vmid vddf vdd vss q_dac")
    lines += [
        "", "* signal path",
        "Xcore inp inn outp outn vgn_f vgp_f vgn_q vgp_q vclamp ib_clamp clamp_on vddf vss bpf_core",
        "Xgain outp outn gp gn ib_gain vdd vss gain_stage",
        "Xdet gp gn env env_ref ib_det vdd vss envelope_detector",
        "Xslice env env_ref vth lim_on lim_off slice_out ib_slc vdd vss slicer",
        "Xdownslice slice_out osc_det vddd vdd vss level_down",
        "", "* frequency counter clock",
        "Xupen lim_en lim_en_n lim_on lim_off vdd vss level_up",
        "Xupclamp clamp_en clamp_en_n clamp_on clamp_off vdd vss level_up",
        "Xlim gp gn lim_on lim_out vdd vss limiter",
        "Xdownlim lim_out lim_clk vddd vdd vss level_down",
        "", "* wire load estimates between blocks; the DAC lines and the gain stage outputs carry",
        "* their own inside the blocks",
        "Cwenv env vss 10f", "Cwref env_ref vss 10f",
        "Cwslice slice_out vss 10f", "Cwlim lim_out vss 10f",
        ".ends eggwake_channel", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
    print(f"wrote {OUTPUT}")
