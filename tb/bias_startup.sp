* bias start-up from a vdd ramp
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 gmin=1e-12

* supply ramp, 5 us
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 1

* reference and diode loads through ammeters
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias_gen
vm1 ib1 d1 0
vm2 ib2 d2 0
vm3 ib3 d3 0
vm4 ib4 d4 0
vm5 ib5 d5 0
vm6 ib6 d6 0
vm7 ib7 d7 0
vm8 ib8 d8 0
xload1 d1 d1 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload2 d2 d2 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload3 d3 d3 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload4 d4 d4 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload5 d5 d5 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload6 d6 d6 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload7 d7 d7 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xload8 d8 d8 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* copy of the gm-setting resistor at about the reference's own voltage, for the core current
vrcopy rcopy 0 0.2
xrcopy rcopy 0 0 rppd w=0.5u l=147u

.control
set num_threads=1
save v(vdd) i(vsupply) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) v(xbias.rs) i(vrcopy)
echo "running the vdd ramp"
tran 10n 40u 0 20n

* find vdd at 90%
let vdd_final = v(vdd)[length(v(vdd))-1]
let vdd_90 = 0.9*vdd_final
meas tran t_vdd90 when v(vdd)=$&vdd_90 cross=1

* take the last time each output is outside 5% of its final value
let last_bad = 0
let n = 1
let ib_ua = vector(8)
while n le 8
  let current = i(vm{$&n})
  let final = current[length(current)-1]
  let ib_ua[n-1] = final*1e6
  let bad = time*(abs(current-final) gt 0.05*abs(final))
  let worst = vecmax(bad)
  if worst gt last_bad
    let last_bad = worst
  end
  let n = n + 1
end
let settle_us = (last_bad - t_vdd90)*1e6
let ramp_settle_us = last_bad*1e6
if settle_us lt 0
  let settle_us = 0
end

* report the run's length for a reference that never started, since it never settles
if vecmin(ib_ua) lt 1
  echo "an output stayed below 1 uA"
  let settle_us = 40
end

* every output against its design value, four times the core current
* The core current is the gm-setting resistor's voltage over the copy's resistance. Its value
* follows 1/(mobility R^2) by design, so the check is of the mirrors and not of the corner.
let rcopy_current = i(vrcopy)
let rcore_kohm = 0.2/abs(rcopy_current[length(rcopy_current)-1])/1e3
let rs_voltage = v(xbias.rs)
let core_ua = rs_voltage[length(rs_voltage)-1]/rcore_kohm*1e3
let bias_error_pct = 100
if core_ua gt 0.1
  let bias_error_pct = 100*vecmax(abs(ib_ua/(4*core_ua) - 1))
end

* final currents and power
let ib_dacf_ua = ib_ua[0]
let ib_dacq_ua = ib_ua[1]
let ib_gain_ua = ib_ua[2]
let ib_det_ua = ib_ua[3]
let ib_slc_ua = ib_ua[4]
let ib_ref_ua = ib_ua[5]
let ib_amp_ua = ib_ua[6]
let ib_clamp_ua = ib_ua[7]
let supply = -i(vsupply)
let power_uw = supply[length(supply)-1]*vdd_final*1e6
print settle_us ramp_settle_us core_ua rcore_kohm bias_error_pct ib_dacf_ua ib_dacq_ua ib_gain_ua ib_det_ua ib_slc_ua ib_ref_ua ib_amp_ua ib_clamp_ua power_uw
.endc
.end
