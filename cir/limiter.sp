* limiter
.subckt limiter inp inn en out vdd vss

* input coupling and dummy
* 50 fF keeps the load on the gain stage light, the signal here is always large
XCin inp in cap_cmim w=5.8u l=5.8u
* the inverter input is near AC ground, so an equal cap to vss balances the pair
XCdummy inn vss cap_cmim w=5.8u l=5.8u

* self-biased first inverter
* 500 kohm biases the input at the trip point. Divided by the inverter's gain it loads the
* input like 26 kohm at 1 MHz (Miller), not 500 kohm. At 20 MHz the gain has fallen to about 5
* and the input is about 190 kohm against 160 kohm of the coupling cap, so about 98% of the
* swing reaches the inverter (.ac of the limiter alone at tt)
XRfeedback first in vss rppd w=0.5u l=962u
* long devices hold the trip-point current near 13 uA
XMPfirst first in vdd vdd sg13_hv_pmos w=1.5u l=2u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMNfirst first in foot vss sg13_hv_nmos w=0.5u l=2u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* enable
* wide footer so it adds little to the inverter's resistance
XMNenable foot en vss vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* minimum pull-up parks the first inverter high when en is low
XMPpark first en vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* output inverter
* L 1u limits the crowbar current while no signal is present, 3:1 tracks the first trip point
XMPout out first vdd vdd sg13_hv_pmos w=1.5u l=1u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMNout out first vss vss sg13_hv_nmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u
.ends limiter
