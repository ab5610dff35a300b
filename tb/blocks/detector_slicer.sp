* detector and slicer bursts
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 gmin=1e-12

* supplies, one for the detector and one for the slicer
Vsupply vdd 0 {vdd}
Vsupplydetector vdddetector 0 {vdd}
Vsupplyslicer vddslicer 0 {vdd}

* bias from the channel's own generator, its unused outputs on diode loads
Xbias ibdacf ibdacq ibgain ibdetector ibslicer ibref ibamp ibclamp vdd 0 bias_gen
XMdacf ibdacf ibdacf 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMdacq ibdacq ibdacq 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMref ibref ibref 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMamp ibamp ibamp 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMclamp ibclamp ibclamp 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* 20 MHz bursts at the filter output: weak 5.5 mV rms from 2 to 6 us, strong 400 mV rms from 10 to 14 us,
* weak again from 16 to 20 us to show recovery
Vweak weakgate 0 pwl(0 0 2u 0 2.001u 1 6u 1 6.001u 0 16u 0 16.001u 1 20u 1 20.001u 0)
Vstrong stronggate 0 pwl(0 0 10u 0 10.001u 1 14u 1 14.001u 0)
Bburst burst 0 v = (3.89e-3 * v(weakgate) + 0.283 * v(stronggate)) * sin(2 * pi * 20e6 * time)
Vcommon common 0 1.45
Bsourcep sourcep 0 v = v(common) + v(burst)
Bsourcen sourcen 0 v = v(common) - v(burst)
Rsourcep sourcep inp 3.5k
Rsourcen sourcen inn 3.5k

Xgain inp inn outp outn ibgain vdd 0 gain_stage

* limiter enabled as the gain stage's other load
Xlimiter outp outn vdd limiterout vdd 0 limiter
Clevelshift limiterout 0 10f

Xdetector outp outn env env_ref ibdetector vdddetector 0 envelope_detector

* threshold through 50 kohm, slicer output into the level shifter's 10 fF
Vthreshold thresholdsource 0 {threshold}
Rthreshold thresholdsource vth 50k
Xslicer env env_ref vth 0 vddslicer data ibslicer vddslicer 0 slicer
Cdata data 0 10f

* slicer alone, swept in dc about vth for its trip points and hysteresis
* a second generator feeds it, so that the two slicers do not share one 10 uA output
Xbiasramp rdacf rdacq rgain rdet ibramp rref ramp rclamp vdd 0 bias_gen
XMrdacf rdacf rdacf 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMrdacq rdacq rdacq 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMrgain rgain rgain 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMrdet rdet rdet 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMrref rref rref 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMramp ramp ramp 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMrclamp rclamp rclamp 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
Venvref rampref 0 0.85
Vramp rampenv rampref dc 0
Xslicerramp rampenv rampref vth 0 vdd rampout ibramp vdd 0 slicer
Crampout rampout 0 10f

* the same slicer with lim_en high, comparing with its calibration level, on a third generator
Xbiascal cdacf cdacq cgain cdet ibcal cref camp cclamp vdd 0 bias_gen
XMcdacf cdacf cdacf 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMcdacq cdacq cdacq 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMcgain cgain cgain 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMcdet cdet cdet 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMcref cref cref 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMcamp camp camp 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMcclamp cclamp cclamp 0 0 sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
Vcalref calref 0 0.85
Vcalramp calenv calref dc 0
Xslicercal calenv calref vth vdd 0 calout ibcal vdd 0 slicer
Ccalout calout 0 10f

.param threshold = 0.015

.control
set num_threads=1
echo "running detector_slicer: transient"
tran 0.5n 21u
let difference = v(env) - v(env_ref)
let output = v(outp) - v(outn)
let supply = v(vdd)[0]
let half = supply / 2

meas tran measured_idle avg difference from=1.5u to=2u
meas tran measured_weak avg difference from=5.5u to=6u
meas tran measured_strong avg difference from=13.5u to=14u
meas tran measured_ripple pp difference from=13.5u to=14u
meas tran measured_weak_after avg difference from=19.5u to=20u
meas tran measured_offset_after avg output from=15u to=15.5u
meas tran on_weak when v(data)=half rise=1 td=2u
meas tran off_weak when v(data)=half fall=1 td=6u
meas tran on_strong when v(data)=half rise=1 td=10u
meas tran off_strong when v(data)=half fall=1 td=14u
meas tran on_after when v(data)=half rise=1 td=16u
meas tran current_detector avg i(Vsupplydetector) from=1u to=21u
meas tran current_slicer avg i(Vsupplyslicer) from=1u to=21u

* check that each edge belongs to its own burst
if on_weak > 6u or off_weak > 10u or on_strong > 14u or off_strong > 16u or on_after > 20u
  echo "detector_slicer: an edge is missing"
end
let env_idle_mv = 1e3 * measured_idle
let env_weak_mv = 1e3 * measured_weak
let env_strong_mv = 1e3 * measured_strong
let ripple_strong_mv = 1e3 * measured_ripple
let env_weak_after_mv = 1e3 * measured_weak_after
let gain_offset_after_mv = 1e3 * measured_offset_after
let delay_on_after_ns = 1e9 * (on_after - 16u)
let delay_on_weak_ns = 1e9 * (on_weak - 2u)
let delay_off_weak_ns = 1e9 * (off_weak - 6u)
let delay_on_strong_ns = 1e9 * (on_strong - 10u)
let delay_off_strong_ns = 1e9 * (off_strong - 14u)
let detector_power_mw = 1e3 * supply * (-current_detector)
let slicer_power_mw = 1e3 * supply * (-current_slicer)
print env_idle_mv env_weak_mv env_strong_mv ripple_strong_mv env_weak_after_mv gain_offset_after_mv
print delay_on_weak_ns delay_off_weak_ns delay_on_strong_ns delay_off_strong_ns delay_on_after_ns
print detector_power_mw slicer_power_mw

echo "running detector_slicer: slicer trip points"
dc Vramp 0 0.06 0.0002
meas dc rise_ramp find v(rampenv) when v(rampout)=1 rise=1
dc Vramp 0.06 0 -0.0002
meas dc fall_ramp find v(rampenv) when v(rampout)=1 fall=1
let trip_mv = 1e3 * (dc1.rise_ramp - 0.85)
let hysteresis_mv = 1e3 * (dc1.rise_ramp - fall_ramp)
print trip_mv hysteresis_mv

echo "running detector_slicer: calibration level"
dc Vcalramp 0 0.16 0.0002
meas dc rise_cal find v(calenv) when v(calout)=1 rise=1
dc Vcalramp 0.16 0 -0.0002
meas dc fall_cal find v(calenv) when v(calout)=1 fall=1
let cal_trip_mv = 1e3 * (dc3.rise_cal - 0.85)
let cal_hysteresis_mv = 1e3 * (dc3.rise_cal - fall_cal)
print cal_trip_mv cal_hysteresis_mv
.endc
.end
