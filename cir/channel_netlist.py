#!/usr/bin/env python3
# Channel netlist writer
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "eggwake_channel.sp"


def bus(name):
    return [f"{name}{k}" for k in range(7)]


def netlist():
    pins = (["inp", "inn", "vth"] + bus("f") + bus("fn") + bus("q") + bus("qn")
            + ["lim_en", "lim_en_n", "lim_clk", "osc_det", "vdd", "vddd", "vss"])
    lines = ["* eggwake channel",
             "* Written by cir/channel_netlist.py; edit the script, not this file.", "",
             f".subckt eggwake_channel {' '.join(pins)}", "",
             "* bias",
             "Xbias ib_dacf ib_dacq ib_gain ib_det ib_slc vdd vss bias_gen", "",
             "* code level shifters"]
    for code, shifted in (("f", "fd"), ("q", "qd")):
        for k in range(7):
            lines.append(f"Xup{code}{k} {code}{k} {code}n{k} {shifted}{k} {shifted}b{k} vdd vss level_up")
    lines += ["", "* code DACs"]
    for code, shifted in (("f", "fd"), ("q", "qd")):
        ports = " ".join(f"{shifted}{k}" for k in range(7))
        complements = " ".join(f"{shifted}b{k}" for k in range(7))
        offset = " loffset=119.6u" if code == "q" else ""
        lines.append(f"Xdac{code} {ports} {complements} vgn_{code} vgp_{code} ib_dac{code} vdd vss "
                     f"code_dac{offset}")
    lines += [
        "", "* signal path",
        "Xcore inp inn outp outn vgn_f vgp_f vgn_q vgp_q vdd vss bpf_core",
        "Xgain outp outn gp gn ib_gain vdd vss gain_stage",
        "Xdet gp gn env env_ref ib_det vdd vss envelope_detector",
        "Xslice env env_ref vth slice_out ib_slc vdd vss slicer",
        "Xdownslice slice_out osc_det vddd vdd vss level_down",
        "", "* frequency counter clock",
        "Xupen lim_en lim_en_n lim_on lim_off vdd vss level_up",
        "Xlim gp gn lim_on lim_out vdd vss limiter",
        "Xdownlim lim_out lim_clk vddd vdd vss level_down",
        "", "* wire load estimates",
        "Cwgp gp vss 20f", "Cwgn gn vss 20f", "Cwenv env vss 10f", "Cwref env_ref vss 10f",
        "Cwslice slice_out vss 10f", "Cwlim lim_out vss 10f",
        "Cwvgnf vgn_f vss 20f", "Cwvgnq vgn_q vss 20f",
        ".ends eggwake_channel", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
    print(f"wrote {OUTPUT}")
