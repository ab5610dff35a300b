* vddd to vdd level shifter
.subckt level_up in inb out outb vdd vss

* pull-downs
* 10u: at ss -40 C with 1.08 V gates they still sink about 10 times what the cross pair sources
XMN1 outb in vss vss sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMN2 out inb vss vss sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u

* cross-coupled loads
* narrow and long, so the pull-downs win at ss -40 C, 3.6 V
XMP1 outb out vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMP2 out outb vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.24p ad=0.24p ps=1.96u pd=1.96u

.ends level_up
