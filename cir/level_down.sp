* vdd to vddd level shifter
.subckt level_down in out vddd vdd vss

* input inverter on vddd
* the pmos gate sees up to vdd, so it is simply off while in is high
* 1u: small load on the limiter and slicer outputs
XMN1 mid in vss vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 3u: only about 0.3 V of overdrive at 1.08 V and -40 C
XMP1 mid in vddd vddd sg13_hv_pmos w=3u l=0.4u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* output inverter
* 2u and 6u: drive 10 fF within a few ns at 1.08 V
XMN2 out mid vss vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMP2 out mid vddd vddd sg13_hv_pmos w=6u l=0.4u as=2.88p ad=2.88p ps=12.96u pd=12.96u

.ends level_down
