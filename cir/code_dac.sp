* 7-bit code DAC

* half-cell replica for vgp, shared with the sizing script so that both use the same devices
.subckt vgp_replica vgn vmid vgp vdd vss
* one sixth of the filter unit (MN1 2.7u, MN3 1.8u, MP2 5.7u, MP4 5.4u), so its tail is the
* kit's narrowest, and about 17 uA at mid code
XMRN3 rn vgn vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMRN1 vgp vmid rn vss sg13_hv_nmos w=0.45u l=0.45u as=0.216p ad=0.216p ps=1.86u pd=1.86u
XMRP2 vgp vmid rp vdd sg13_hv_pmos w=0.95u l=0.45u as=0.456p ad=0.456p ps=2.86u pd=2.86u
* tail gate tied to the stack output, so vgp is where the p side carries the n side current
XMRP4 rp vgp vdd vdd sg13_hv_pmos w=0.9u l=0.45u as=0.432p ad=0.432p ps=2.76u pd=2.76u
.ends vgp_replica

.subckt code_dac d0 d1 d2 d3 d4 d5 d6 d0b d1b d2b d3b d4b d5b d6b vgn vgp ib vdd vss loffset=174.8u

* string lengths
* lsegment sets the unit resistance, because every string resistor (XRC, XRL) is one segment
* of 8 units (4.71u gives 1280 ohm, 160 ohm a unit). The instance parameter loffset sets the
* offset resistor XROFF. The F DAC's default, about 45 kohm, with the three LSB switches in
* series gives 45.7 kohm at code 0. The Q DAC takes 119.6u (31.5 kohm), which starts the
* vernier near its cut-off so that its share of T3 at mid code stays small.
* Both scale linearly with the length (257 ohm/um at w=1u, plus 70 ohm of heads).
.param lsegment=4.71u

* threshold replica
* one filter tail unit, w=1.8u l=0.45u, at the 10 uA string current
XMREP foot foot vss vss sg13_hv_nmos w=1.8u l=0.45u as=0.864p ad=0.864p ps=4.56u pd=4.56u

* LSB segments at the foot of the string
* each bit either passes its segment through a switch or bypasses it through a matched switch,
* so the switch resistance is the same at every code and falls into the offset
* 4 units: 2 segments in parallel
XRL2_0 f3 r4 vss rppd w=1u l={lsegment}
XRL2_1 f3 r4 vss rppd w=1u l={lsegment}
* 10u: about 350 ohm on, under one unit
XMPASS2 r4 d2 f2 vss sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMSKIP2 f3 d2b f2 vss sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u

* 2 units: 4 segments in parallel
XRL1_0 f2 r2 vss rppd w=1u l={lsegment}
XRL1_1 f2 r2 vss rppd w=1u l={lsegment}
XRL1_2 f2 r2 vss rppd w=1u l={lsegment}
XRL1_3 f2 r2 vss rppd w=1u l={lsegment}
* 10u: about 350 ohm on, under one unit
XMPASS1 r2 d1 f1 vss sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMSKIP1 f2 d1b f1 vss sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u

* 1 unit: 8 segments in parallel
XRL0_0 f1 r1 vss rppd w=1u l={lsegment}
XRL0_1 f1 r1 vss rppd w=1u l={lsegment}
XRL0_2 f1 r1 vss rppd w=1u l={lsegment}
XRL0_3 f1 r1 vss rppd w=1u l={lsegment}
XRL0_4 f1 r1 vss rppd w=1u l={lsegment}
XRL0_5 f1 r1 vss rppd w=1u l={lsegment}
XRL0_6 f1 r1 vss rppd w=1u l={lsegment}
XRL0_7 f1 r1 vss rppd w=1u l={lsegment}
* 10u: about 350 ohm on, under one unit
XMPASS0 r1 d0 foot vss sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMSKIP0 f1 d0b foot vss sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u

* offset resistor
XROFF t0 f3 vss rppd w=1u l={loffset}

* coarse string, 8 units a tap, fed at the top by the bias current
XRC1 t1 t0 vss rppd w=1u l={lsegment}
XRC2 t2 t1 vss rppd w=1u l={lsegment}
XRC3 t3 t2 vss rppd w=1u l={lsegment}
XRC4 t4 t3 vss rppd w=1u l={lsegment}
XRC5 t5 t4 vss rppd w=1u l={lsegment}
XRC6 t6 t5 vss rppd w=1u l={lsegment}
XRC7 t7 t6 vss rppd w=1u l={lsegment}
XRC8 t8 t7 vss rppd w=1u l={lsegment}
XRC9 t9 t8 vss rppd w=1u l={lsegment}
XRC10 t10 t9 vss rppd w=1u l={lsegment}
XRC11 t11 t10 vss rppd w=1u l={lsegment}
XRC12 t12 t11 vss rppd w=1u l={lsegment}
XRC13 t13 t12 vss rppd w=1u l={lsegment}
XRC14 t14 t13 vss rppd w=1u l={lsegment}
XRC15 ib t14 vss rppd w=1u l={lsegment}

* coarse selector tree on d3 to d6
* 1u: the tree carries no DC current, so its resistance only adds to the settling time constant
XMT3_0 t0 d3b s3_0 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_1 t1 d3 s3_0 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_2 t2 d3b s3_1 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_3 t3 d3 s3_1 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_4 t4 d3b s3_2 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_5 t5 d3 s3_2 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_6 t6 d3b s3_3 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_7 t7 d3 s3_3 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_8 t8 d3b s3_4 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_9 t9 d3 s3_4 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_10 t10 d3b s3_5 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_11 t11 d3 s3_5 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_12 t12 d3b s3_6 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_13 t13 d3 s3_6 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_14 t14 d3b s3_7 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT3_15 ib d3 s3_7 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT4_0 s3_0 d4b s4_0 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT4_1 s3_1 d4 s4_0 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT4_2 s3_2 d4b s4_1 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT4_3 s3_3 d4 s4_1 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT4_4 s3_4 d4b s4_2 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT4_5 s3_5 d4 s4_2 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT4_6 s3_6 d4b s4_3 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT4_7 s3_7 d4 s4_3 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT5_0 s4_0 d5b s5_0 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT5_1 s4_1 d5 s5_0 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT5_2 s4_2 d5b s5_1 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT5_3 s4_3 d5 s5_1 vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT6_0 s5_0 d6b vgn vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMT6_1 s5_1 d6 vgn vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* vgn decoupling
* 0.5 pF only: up to 85 kohm sits behind a tap, and the balanced halves cancel most coupling
XCN vgn vss cap_cmim w=18.3u l=18.3u

* mid-supply reference
* 400 kohm each keeps the divider near 4 uA
XRMID1 vdd vmid vss rppd w=0.5u l=790u
XRMID2 vmid vss vss rppd w=0.5u l=790u

* half-cell replica for vgp (vgp_replica, above)
XREP vgn vmid vgp vdd vss vgp_replica

* vgp decoupling, to vdd
* 0.5 pF: the replica drives it with only about 6 uA at code 0
XCP vgp vdd cap_cmim w=18.3u l=18.3u

.ends code_dac
