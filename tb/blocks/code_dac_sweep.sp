* code DAC, code sweep and settling
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 gmin=1e-12

* supplies, the DAC on its own source for its power
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* string current from the reference, other outputs on diode loads
xbias ib ibq ibg ibd ibs vdd 0 bias_gen
xload_ibq ibq ibq 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload_ibg ibg ibg 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload_ibd ibd ibd 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload_ibs ibs ibs 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* code: DC value for the sweep, steps 0, 127, 0, 63, 64 for settling
vcode code 0 dc 0 pwl(0 0 1u 0 1.001u 127 4u 127 4.001u 0 7u 0 7.001u 63 10u 63 10.001u 64)

* vdd-level bits through 1 kohm, standing in for the level shifters
bd0 d0s 0 v={vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bd0b d0bs 0 v={vdd}*(1 - (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2)))
rd0 d0s d0 1k
rd0b d0bs d0b 1k
bd1 d1s 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bd1b d1bs 0 v={vdd}*(1 - (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)))
rd1 d1s d1 1k
rd1b d1bs d1b 1k
bd2 d2s 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bd2b d2bs 0 v={vdd}*(1 - (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)))
rd2 d2s d2 1k
rd2b d2bs d2b 1k
bd3 d3s 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bd3b d3bs 0 v={vdd}*(1 - (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)))
rd3 d3s d3 1k
rd3b d3bs d3b 1k
bd4 d4s 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bd4b d4bs 0 v={vdd}*(1 - (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)))
rd4 d4s d4 1k
rd4b d4bs d4b 1k
bd5 d5s 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bd5b d5bs 0 v={vdd}*(1 - (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64)))
rd5 d5s d5 1k
rd5b d5bs d5b 1k
bd6 d6s 0 v={vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bd6b d6bs 0 v={vdd}*(1 - (floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128)))
rd6 d6s d6 1k
rd6b d6bs d6b 1k

xdac d0 d1 d2 d3 d4 d5 d6 d0b d1b d2b d3b d4b d5b d6b vgn vgp ib vdda 0 code_dac
* filter tail and input gates, estimated
cgn vgn 0 100f
cgp vgp 0 100f

.control
set num_threads=1
save v(vdda) v(vgn) v(vgp) v(xdac.foot) v(code) i(vvdda)
echo "sweeping 128 codes"
dc vcode 0 127 1
let nvgn = v(vgn)
let nvgp = v(vgp)
let foot = v(xdac.foot)
let supply = -i(vvdda)
let vsupply = v(vdda)[0]

* transfer and DNL
let lsb = (nvgn[127] - nvgn[0])/127
let steps = nvgn[1,127] - nvgn[0,126]
let dnl = abs(steps/lsb - 1)
let dnl_lsb = vecmax(dnl)
let lsb_mv = lsb*1e3
let lsbp = (nvgp[127] - nvgp[0])/127
let vov0_v = nvgn[0] - foot[0]
let vov127_v = nvgn[127] - foot[127]
let vgn0_v = nvgn[0]
let vgn1_v = nvgn[1]
let vgn63_v = nvgn[63]
let vgn64_v = nvgn[64]
let vgn127_v = nvgn[127]
let vgp0_v = nvgp[0]
let vgp1_v = nvgp[1]
let vgp63_v = nvgp[63]
let vgp64_v = nvgp[64]
let vgp127_v = nvgp[127]
let vrep_v = foot[0]
print vgn0_v vgn1_v vgn63_v vgn64_v vgn127_v
print vgp0_v vgp1_v vgp63_v vgp64_v vgp127_v
print vrep_v vov0_v vov127_v lsb_mv dnl_lsb

* power of the DAC alone, vgp replica and divider
let power0_uw = supply[0]*vsupply*1e6
let power64_uw = supply[64]*vsupply*1e6
let power127_uw = supply[127]*vsupply*1e6
print power0_uw power64_uw power127_uw

* keep the LSB sizes across plots
set tol_n = "$&lsb"
set tol_p = "$&lsbp"

echo "stepping codes"
tran 1n 13u 0 5n
let tol_n = abs($tol_n)*0.1
let tol_p = abs($tol_p)*0.1

* settling after each step, the last time outside 0.1 LSB of the value before the next step
let starts = vector(4)
let starts[0] = 1u
let starts[1] = 4u
let starts[2] = 7u
let starts[3] = 10u
let ends = vector(4)
let ends[0] = 3.99u
let ends[1] = 6.99u
let ends[2] = 9.99u
let ends[3] = 12.99u
let settle = vector(4)
let k = 0
while k lt 4
  let t0 = starts[k]
  let t1 = ends[k]
  set t_end = "$&t1"
  meas tran final_n find v(vgn) at=$t_end
  meas tran final_p find v(vgp) at=$t_end
  let window = (time gt t0)*(time le t1)
  let bad_n = window*(abs(v(vgn) - final_n) gt tol_n)
  let bad_p = window*(abs(v(vgp) - final_p) gt tol_p)
  let last_n = vecmax(time*bad_n)
  let last_p = vecmax(time*bad_p)
  let last = last_n*(last_n ge last_p) + last_p*(last_p gt last_n)
  let settle[k] = (last - t0)*1e6
  let settle_n_us = (last_n - t0)*1e6
  let settle_p_us = (last_p - t0)*1e6
  echo "step $&k: vgn settles in $&settle_n_us us, vgp in $&settle_p_us us"
  if settle[k] lt 0
    let settle[k] = 0
  end
  let k = k + 1
end
let settle_up_us = settle[0]
let settle_down_us = settle[1]
let settle_mid_us = settle[3]
let settle_us = vecmax(settle)
print settle_up_us settle_down_us settle_mid_us settle_us
.endc
.end
