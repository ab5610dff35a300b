* filter rail regulator
.subckt filter_rail vddf vmid vclamp ib_ref ib_amp vdd vss

* reference current, mirrored again on wide devices
* bias_gen's 4u/4u outputs leave the saturation at 3.0 V with the stack top near 2.5 V, so the
* stack is fed from a wide pmos mirror in weak inversion, which stays saturated down to about
* 0.15 V (the top reaches 2.9 V at ss, 85 C with bcs passives)
XMNin ib_ref ib_ref vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMNcopy pdiode ib_ref vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMPdiode pdiode pdiode vdd vdd sg13_hv_pmos w=200u l=2u as=96p ad=96p ps=400.96u pd=400.96u
XMPfeed top pdiode vdd vdd sg13_hv_pmos w=200u l=2u as=96p ad=96p ps=400.96u pd=400.96u

* reference stack, a replica of one cell at the unit density
* vref = Vgs_n + ib_ref (Rlow + Rhigh) + Vsg_p, so the two tails share ib_ref Rm (0.7 V at tt)
* at every corner and the rail does not follow vdd
* 1.07u and 2.4u: the unit cell's 8u and 18u inputs scaled to 10 uA of its 75 uA
XMPref top pfoot pfoot top sg13_hv_pmos w=2.4u l=0.4u as=1.152p ad=1.152p ps=6.96u pd=6.96u
* 35 kohm a half; vclamp sits 20 kohm above vmid, 0.2 V at tt
XRhigh1 pfoot vclamp vss rppd w=0.5u l=28.3u
XRhigh2 vclamp vmid vss rppd w=0.5u l=38.4u
XRlow vmid nfoot vss rppd w=0.5u l=67u
XMNref nfoot nfoot vss vss sg13_hv_nmos w=1.07u l=0.45u as=0.514p ad=0.514p ps=3.1u pd=3.1u
* taps drive gates only, so a little decoupling keeps the pass device's noise off them
XCmid vmid vss cap_cmim w=10u l=10u
XCclamp vclamp vss cap_cmim w=10u l=10u

* error amplifier, nmos pair on a 10 uA tail
* vddf drives the diode side, so a rising rail lifts the pass gate
XMNamp ib_amp ib_amp vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMNtail tail ib_amp vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* input level shift
* At ss, 85 C with bcs passives the reference top reaches 2.80 V, within a PMOS Vsg of the
* mirror at vdd 3.0 V. Matched followers move both inputs down a Vgs, so the pair stays
* saturated and the pass gate can swing down to about 0.6 V.
XMNshiftfb vdd vddf vddf_ls vss sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMNshiftset vdd top top_ls vss sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMNsinkfb vddf_ls ib_amp vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMNsinkset top_ls ib_amp vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* pair and mirror
XMNfb mirror vddf_ls tail vss sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMNset gate top_ls tail vss sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
* 6u/1u: the diode sits at 2.44 V at tt, where the pass gate rests, so the mirror's two drains
* match and the rail holds its reference within 1 mV
XMPmirror mirror mirror vdd vdd sg13_hv_pmos w=6u l=1u as=2.88p ad=2.88p ps=12.96u pd=12.96u
XMPout gate mirror vdd vdd sg13_hv_pmos w=6u l=1u as=2.88p ad=2.88p ps=12.96u pd=12.96u

* pass device
* 480u/0.5u: at ss, 85 C with bcs passives and vdd 3.0 V the reference top leaves it 0.12 V,
* and its gate still stays above 1.7 V under the count's 540 uA clamp sink, so the rail moves
* 2 to 3 mV between count and receive there
XMPpass vddf gate vdd vdd sg13_hv_pmos w=480u l=0.5u as=230.4p ad=230.4p ps=961u pd=961u

* compensation and decoupling
* 2 pF from the pass gate to the rail splits the poles. Taken to vdd, it left the rail's own
* pole (20 pF over the near-constant-current cells) under the crossover, and the rail rang
* at 10 MHz.
XCcomp gate vddf cap_cmim w=36.5u l=36.5u
* 20 pF holds the rail through the cells' 2 f0 supply current
XCrail vddf vss cap_cmim w=115u l=115u

* wire load estimates: vmid runs to both DACs, vclamp to the core
Cwvmid vmid vss 30f
Cwvclamp vclamp vss 20f
.ends filter_rail
