* slicer
.subckt slicer env env_ref vth out ib vdd vss

* bias reference
* L 2u for mirror accuracy, 10 uA at a moderate overdrive
XMNdiode ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* half the diode, 5 uA into the PMOS reference
XMNmirror pbias ib vss vss sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPdiode pbias pbias vdd vdd sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* input pairs
* The two PMOS pairs sum (env - env_ref) against (vth - vss) as currents into x and y. Identical
* pairs, each body on its own source, make the trip exact even where a pair is far from balance.
* Each tail matches the PMOS reference, 5 uA
XMPtailsignal sourcesignal pbias vdd vdd sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMPtailthreshold sourcethreshold pbias vdd vdd sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* W/L 1 gives about 0.3 V overdrive, linear past a 300 mV threshold
XMPenv x env sourcesignal sourcesignal sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPenvref y env_ref sourcesignal sourcesignal sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPvth y vth sourcethreshold sourcethreshold sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPvss x vss sourcethreshold sourcethreshold sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* loads and hysteresis
* 80 kohm holds x and y near 0.4 V, low enough for the pair whose gate sits at vss
XRloady y vss vss rppd w=0.5u l=154u
XRloadx x hold vss rppd w=0.5u l=151.8u
* 1 kohm shorted while out is high lowers x by about 5 mV, near 4 mV at the input
XRhold hold vss vss rppd w=1u l=3.85u
XMNhold hold out vss vss sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* second stage
XMPtailsecond sourcesecond pbias vdd vdd sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/1u pair works with its gates near 0.4 V
XMPsecondx mirror x sourcesecond vdd sg13_hv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMPsecondy z y sourcesecond vdd sg13_hv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* wide mirror keeps its gate low, so the pair stays saturated at ss
XMNmirrorin mirror mirror vss vss sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMNmirrorout z mirror vss vss sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* output stage
* half the PMOS reference, 2.5 uA pull-up
XMPoutput out pbias vdd vdd sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* copy of the mirror at the same density, so it trips where z balances
XMNoutput out z vss vss sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
.ends slicer
