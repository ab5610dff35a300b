* envelope detector
.subckt envelope_detector inp inn env env_ref ib vdd vss

* bias reference and gate bias
* ib lifts the gate bias 0.6 V above the diode, so the tails keep about 0.9 V
XRlift ib bias vss rppd w=0.5u l=115u
* L 2u for mirror accuracy, 10 uA at a moderate overdrive
XMNdiode bias bias vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* input coupling
* 600 fF against about 40 fF of gate keeps 94 % of the signal
XCinp inp gatep cap_cmim w=20u l=20u
XCinn inn gaten cap_cmim w=20u l=20u
* 150 kohm with 640 fF puts the high-pass corner near 1.7 MHz
XRbp gatep ib vss rppd w=0.5u l=288u
XRbn gaten ib vss rppd w=0.5u l=288u

* squarer
* W/L 40 at 2 uA a device keeps the pair in weak inversion
XMNsquarep vdd gatep source vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMNsquaren vdd gaten source vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
* 0.4 x the diode, 4 uA
XMNtail source bias vss vss sg13_hv_nmos w=0.8u l=2u as=0.38p ad=0.38p ps=2.56u pd=2.56u

* replica with no signal
XMNreplicap vdd ib replica vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMNreplican vdd ib replica vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMNtailreplica replica bias vss vss sg13_hv_nmos w=0.8u l=2u as=0.38p ad=0.38p ps=2.56u pd=2.56u

* low-pass filters
* 150 kohm and 1 pF give 0.15 us, so an edge settles in about 0.6 us and 40 MHz ripple drops 38 x.
* The cap is kept at 1 pF because the 4 uA tail slews it down after a strong burst.
XRfilter source env vss rppd w=0.5u l=288u
XCfilter env vss cap_cmim w=25.8u l=25.8u
XRfilterreplica replica env_ref vss rppd w=0.5u l=288u
XCfilterreplica env_ref vss cap_cmim w=25.8u l=25.8u
.ends envelope_detector
