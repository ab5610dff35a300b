* eggwake channel
* Written by cir/channel_netlist.py; edit the script, not this file.

.subckt eggwake_channel inp inn vth f0 f1 f2 f3 f4 f5 f6 fn0 fn1 fn2 fn3 fn4 fn5 fn6 q0 q1 q2 q3 q4 q5 q6 qn0 qn1 qn2 qn3 qn4 qn5 qn6 lim_en lim_en_n clamp_en clamp_en_n lim_clk osc_det vdd vddd vss

* bias and filter rail
Xbias ib_dacf ib_dacq ib_gain ib_det ib_slc ib_ref ib_amp ib_clamp vdd vss bias_gen
Xrail vddf vmid vclamp ib_ref ib_amp vdd vss filter_rail

* code level shifters
Xupf0 f0 fn0 fd0 fdb0 vdd vss level_up
Xupf1 f1 fn1 fd1 fdb1 vdd vss level_up
Xupf2 f2 fn2 fd2 fdb2 vdd vss level_up
Xupf3 f3 fn3 fd3 fdb3 vdd vss level_up
Xupf4 f4 fn4 fd4 fdb4 vdd vss level_up
Xupf5 f5 fn5 fd5 fdb5 vdd vss level_up
Xupf6 f6 fn6 fd6 fdb6 vdd vss level_up
Xupq0 q0 qn0 qd0 qdb0 vdd vss level_up
Xupq1 q1 qn1 qd1 qdb1 vdd vss level_up
Xupq2 q2 qn2 qd2 qdb2 vdd vss level_up
Xupq3 q3 qn3 qd3 qdb3 vdd vss level_up
Xupq4 q4 qn4 qd4 qdb4 vdd vss level_up
Xupq5 q5 qn5 qd5 qdb5 vdd vss level_up
Xupq6 q6 qn6 qd6 qdb6 vdd vss level_up

* code DACs
Xdacf fd0 fd1 fd2 fd3 fd4 fd5 fd6 fdb0 fdb1 fdb2 fdb3 fdb4 fdb5 fdb6 vgn_f vgp_f ib_dacf vmid vddf vss code_dac
Xdacq qd0 qd1 qd2 qd3 qd4 qd5 qd6 qdb0 qdb1 qdb2 qdb3 qdb4 qdb5 qdb6 vgn_q vgp_q vgn_f ib_dacq vmid vddf vdd vss q_dac

* signal path
Xcore inp inn outp outn vgn_f vgp_f vgn_q vgp_q vclamp ib_clamp clamp_on vddf vss bpf_core
Xgain outp outn gp gn ib_gain vdd vss gain_stage
Xdet gp gn env env_ref ib_det vdd vss envelope_detector
Xslice env env_ref vth lim_on lim_off slice_out ib_slc vdd vss slicer
Xdownslice slice_out osc_det vddd vdd vss level_down

* frequency counter clock
Xupen lim_en lim_en_n lim_on lim_off vdd vss level_up
Xupclamp clamp_en clamp_en_n clamp_on clamp_off vdd vss level_up
Xlim gp gn lim_on lim_out vdd vss limiter
Xdownlim lim_out lim_clk vddd vdd vss level_down

* wire load estimates between blocks; the DAC lines and the gain stage outputs carry
* their own inside the blocks
Cwenv env vss 10f
Cwref env_ref vss 10f
Cwslice slice_out vss 10f
Cwlim lim_out vss 10f
.ends eggwake_channel
