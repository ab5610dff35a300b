* slicer
.subckt slicer env env_ref vth lim_on lim_off out ib vdd vss

* bias reference
* L 2u for mirror accuracy, 10 uA at a moderate overdrive
XMNdiode ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* half the diode, 5 uA into the PMOS reference
XMNmirror pbias ib vss vss sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPdiode pbias pbias vdd vdd sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* calibration level
* While lim_en is high the slicer compares with vdd / 41, about 80 mV, in place of vth, well
* above the noise envelope near the Q threshold and well below a running oscillation's.
* One rppd of 40 squares under one of 1600, both 0.5u wide, so the ratio tracks; about 8 uA
* flows, and only while the header is on.
XMPcalhead caltop lim_off vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XRcaltop caltop cal vss rppd w=0.5u l=800u
XRcalbottom cal vss vss rppd w=0.5u l=20u
* NMOS passes, gates at vdd, carry no DC current into the threshold pair's gate
XMNpassvth vth lim_off level vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNpasscal cal lim_on level vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* input pairs
* The two PMOS pairs sum (env - env_ref) against (vth - vss) as currents into x and y. Identical
* pairs, each body on its own source, make the trip exact even where a pair is far from balance.
* Each tail matches the PMOS reference, 5 uA
XMPtailsignal sourcesignal pbias vdd vdd sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMPtailthreshold sourcethreshold pbias vdd vdd sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* W/L 1 gives about 0.3 V overdrive, linear past a 300 mV threshold. 2u/2u halves the trip's
* mismatch of 1u/1u (about 9 mV sigma); 4u/4u slowed the strong burst's release past 1 us
XMPenv x env sourcesignal sourcesignal sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMPenvref y env_ref sourcesignal sourcesignal sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMPvth y level sourcethreshold sourcethreshold sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMPvss x vss sourcethreshold sourcethreshold sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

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
