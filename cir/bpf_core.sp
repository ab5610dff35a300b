* filter core

* four-transistor tunable inverter
.subckt bpf_inverter in out vgn vgp vdd vss wn=2.7u wp=5.7u wtn=1.8u wtp=5.4u l=0.45u
XMN1 out in sn vss sg13_hv_nmos w={wn} l={l} as={wn*0.48u} ad={wn*0.48u} ps={2*wn+0.96u} pd={2*wn+0.96u}
XMN3 sn vgn vss vss sg13_hv_nmos w={wtn} l={l} as={wtn*0.48u} ad={wtn*0.48u} ps={2*wtn+0.96u} pd={2*wtn+0.96u}
XMP2 out in sp vdd sg13_hv_pmos w={wp} l={l} as={wp*0.48u} ad={wp*0.48u} ps={2*wp+0.96u} pd={2*wp+0.96u}
XMP4 sp vgp vdd vdd sg13_hv_pmos w={wtp} l={l} as={wtp*0.48u} ad={wtp*0.48u} ps={2*wtp+0.96u} pd={2*wtp+0.96u}
.ends bpf_inverter

.subckt bpf_core inp inn outp outn vgn_f vgp_f vgn_q vgp_q vdd vss
* Every transconductor is the unit inverter (default sizes, 0.16 mS at vgn 1.3 V, tt) scaled
* in width, so gm3/gm1 holds over code, supply and corner. The inputs are wider than the
* tails, so the cell expands slightly up to about 0.5 V of swing instead of compressing.
* C is 0.75 pF a node with the devices' own share, a = 2, f0 = gm1 / (2 pi C sqrt(5)).

* input coupling, 3 MHz high-pass
XCcp inp gp cap_cmim w=26u l=26u
XCcn inn gn cap_cmim w=26u l=26u
XRbp gp vbias vss rppd w=0.5u l=100u
XRbn gn vbias vss rppd w=0.5u l=100u
* 0.2 unit, its trip point biases T4
Xbias vbias vbias vgn_f vgp_f vdd vss bpf_inverter wn=0.54u wp=1.14u wtn=0.36u wtp=1.08u

* input transconductor T4, 0.3 unit
XT4p gp n1p vgn_f vgp_f vdd vss bpf_inverter wn=0.81u wp=1.71u wtn=0.54u wtp=1.62u
XT4n gn n1n vgn_f vgp_f vdd vss bpf_inverter wn=0.81u wp=1.71u wtn=0.54u wtp=1.62u

* node 1, T1 one unit (0.21 mS near vgn 1.34 V, F code 68 at tt), C1 floating 0.34 pF
XT1p n1p n1p vgn_f vgp_f vdd vss bpf_inverter
XT1n n1n n1n vgn_f vgp_f vdd vss bpf_inverter
XC1 n1p n1n cap_cmim w=15u l=15u

* C3 = 2 C, 1.5 pF
XC3p n1p outp cap_cmim w=31.6u l=31.6u
XC3n n1n outn cap_cmim w=31.6u l=31.6u

* node 2, T2 one unit, C2 floating 0.33 pF (gain stage input adds the rest)
XT2p outp outp vgn_f vgp_f vdd vss bpf_inverter
XT2n outn outn vgn_f vgp_f vdd vss bpf_inverter
XC2 outp outn cap_cmim w=14.8u l=14.8u

* T3 main on the F DAC, 1.62 units, so main, limiter and vernier reach the threshold
* (about 3 gm1 plus the losses) at Q code 76 at tt, 97 at slow and 29 at fast
XT3mp outn n1p vgn_f vgp_f vdd vss bpf_inverter wn=4.37u wp=9.23u wtn=2.92u wtp=8.75u
XT3mn outp n1n vgn_f vgp_f vdd vss bpf_inverter wn=4.37u wp=9.23u wtn=2.92u wtp=8.75u

* T3 vernier on the Q DAC, 1.18 units from near cut-off, 0.16% of the threshold a code
XT3vp outn n1p vgn_q vgp_q vdd vss bpf_inverter wn=3.19u wp=6.73u wtn=2.12u wtp=6.37u
XT3vn outp n1n vgn_q vgp_q vdd vss bpf_inverter wn=3.19u wp=6.73u wtn=2.12u wtp=6.37u

* T3 limiter, a class-A pair in T3's sense
* Its output cannot pass its tail current, so this share of T3 compresses hard above about
* 0.3 V of node 2 swing. T3 then compresses before T1 without loading node 1 or node 2,
* so the oscillation's frequency stays near the small-signal f0. The tail is the N half of
* a 0.35 unit cell, so the pair's current follows the cells' over F code and corner.
* 22u/1u: about 0.1 V overdrive at half the tail, gm near 0.8 unit, limits at 0.3 V
XMLp n1p outn tail_limit vss sg13_hv_nmos w=22u l=1u as=10.6p ad=10.6p ps=44.96u pd=44.96u
XMLn n1n outp tail_limit vss sg13_hv_nmos w=22u l=1u as=10.6p ad=10.6p ps=44.96u pd=44.96u
XMLt tail_limit vbias tail_foot vss sg13_hv_nmos w=0.95u l=0.45u as=0.456p ad=0.456p ps=2.86u pd=2.86u
XMLf tail_foot vgn_f vss vss sg13_hv_nmos w=0.63u l=0.45u as=0.302p ad=0.302p ps=2.22u pd=2.22u

* common-mode quads, 0.2 unit widths at twice the length, about 0.1 unit of gm each
XQ1a n1p n1p vgn_f vgp_f vdd vss bpf_inverter wn=0.54u wp=1.14u wtn=0.36u wtp=1.08u l=0.9u
XQ1b n1n n1n vgn_f vgp_f vdd vss bpf_inverter wn=0.54u wp=1.14u wtn=0.36u wtp=1.08u l=0.9u
XQ1c n1p n1n vgn_f vgp_f vdd vss bpf_inverter wn=0.54u wp=1.14u wtn=0.36u wtp=1.08u l=0.9u
XQ1d n1n n1p vgn_f vgp_f vdd vss bpf_inverter wn=0.54u wp=1.14u wtn=0.36u wtp=1.08u l=0.9u
XQ2a outp outp vgn_f vgp_f vdd vss bpf_inverter wn=0.54u wp=1.14u wtn=0.36u wtp=1.08u l=0.9u
XQ2b outn outn vgn_f vgp_f vdd vss bpf_inverter wn=0.54u wp=1.14u wtn=0.36u wtp=1.08u l=0.9u
XQ2c outp outn vgn_f vgp_f vdd vss bpf_inverter wn=0.54u wp=1.14u wtn=0.36u wtp=1.08u l=0.9u
XQ2d outn outp vgn_f vgp_f vdd vss bpf_inverter wn=0.54u wp=1.14u wtn=0.36u wtp=1.08u l=0.9u

* wire load estimates
Cw1p n1p vss 15f
Cw1n n1n vss 15f
Cw2p outp vss 15f
Cw2n outn vss 15f
.ends bpf_core
