* gain stage ac
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 gmin=1e-12

* supplies, one for the gain stage alone
Vsupply vdd 0 {vdd}
Vsupplygain vddgain 0 {vdd}

* bias currents, 10 uA from vdd straight into each ib
Iibgain vddgain ibgain 10u
Iibdetector vdd ibdetector 10u

* filter output, 3.5 kohm a side at its trip point
Vcommon common 0 1.45
Vinp sourcep common dc 0 ac 0.5
Vinn sourcen common dc 0 ac -0.5
Rsourcep sourcep inp 3.5k
Rsourcen sourcen inn 3.5k

Xgain inp inn outp outn ibgain vddgain 0 gain_stage

* real loads: limiter enabled and envelope detector
Xlimiter outp outn vdd limiterout vdd 0 limiter
Clevelshift limiterout 0 10f
Xdetector outp outn env env_ref ibdetector vdd 0 envelope_detector

.control
set num_threads=1
echo "running gain_stage_ac: operating point"
op
let power_mw = 1e3 * v(vdd) * (-i(Vsupplygain))
let out_common_v = v(outp)
print power_mw out_common_v

echo "running gain_stage_ac: ac sweep"
ac dec 40 10k 2G
let gain = db(v(outp) - v(outn))
let gain_db = 0
let peak_db = 0
let corner_low_hz = 0
let corner_high_hz = 0
meas ac gain_at_20mhz find gain at=20e6
meas ac gain_peak max gain
let edge = gain_peak - 3
meas ac low_edge when gain=edge rise=1
meas ac high_edge when gain=edge fall=last
if gain_at_20mhz > 0 and low_edge > 0 and high_edge > 0
  let gain_db = gain_at_20mhz
  let peak_db = gain_peak
  let corner_low_hz = low_edge
  let corner_high_hz = high_edge
  print gain_db peak_db corner_low_hz corner_high_hz
else
  echo "gain_stage_ac: a measurement failed"
end
.endc
.end
