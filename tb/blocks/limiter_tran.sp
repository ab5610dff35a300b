* limiter transient
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 gmin=1e-12

* supplies, one for the limiter alone
Vsupply vdd 0 {vdd}
Vsupplylimiter vddlimiter 0 {vdd}

* bias current, 10 uA from vdd straight into ib
Iibgain vdd ibgain 10u

* 20 MHz at the filter output in rms differential: 500 mV to 4 us, 10 mV to 6.5 us, 100 mV to 9 us
Vlevel level 0 pwl(0 0.707 4u 0.707 4.01u 0.01414 6.5u 0.01414 6.51u 0.1414 9u 0.1414)
Bsignal signal 0 v = 0.5 * v(level) * sin(2 * pi * 20e6 * time)
Vcommon common 0 1.45
Bsourcep sourcep 0 v = v(common) + v(signal)
Bsourcen sourcen 0 v = v(common) - v(signal)
Rsourcep sourcep inp 3.5k
Rsourcen sourcen inn 3.5k

Xgain inp inn outp outn ibgain vdd 0 gain_stage

* envelope detector as the gain stage's other load
Iibdetector vdd ibdetector 10u
Xdetector outp outn env env_ref ibdetector vdd 0 envelope_detector

* enable at vdd level through 1 kohm, low until 1.5 us
Venable enablesource 0 pwl(0 0 1.5u 0 1.501u {vdd})
Renable enablesource en 1k
Xlimiter outp outn en out vddlimiter 0 limiter
Clevelshift out 0 10f

.control
set num_threads=1
echo "running limiter_tran: transient"
tran 0.1n 9u
let supply = v(vdd)[0]
let half = supply / 2
meas tran current_off avg i(Vsupplylimiter) from=1u to=1.5u
meas tran out_off max v(out) from=1u to=1.5u
meas tran current_on avg i(Vsupplylimiter) from=2.5u to=4u
let off_current_ua = -1e6 * current_off
let off_level_mv = 1e3 * out_off
let power_mw = -1e3 * supply * current_on
print off_current_ua off_level_mv power_mw

echo "running limiter_tran: duty cycle and edges in each window"
linearize v(out) v(vdd)
let half = v(vdd)[0] / 2
let high = v(out) gt half
* count over 1.5 us (30 cycles) at 500 mV, 10 mV and 100 mV
let starts = vector(3)
let starts[0] = 2.5u
let starts[1] = 5u
let starts[2] = 7.5u
let step = time[1] - time[0]
let index = 0
while index < 3
  let first = floor(starts[index] / step)
  let last = first + floor(1.5u / step) - 1
  let window = high[first,last]
  let changes = window[1,length(window)-1] - window[0,length(window)-2]
  let duty = 100 * mean(window)
  let edges = mean(abs(changes)) * length(changes) / 30
  if index = 0
    let duty_large_pct = duty
    let edges_per_cycle_large = edges
  end
  if index = 1
    let duty_small_pct = duty
    let edges_per_cycle_small = edges
  end
  if index = 2
    let duty_medium_pct = duty
    let edges_per_cycle_medium = edges
  end
  let index = index + 1
end
print duty_large_pct edges_per_cycle_large duty_medium_pct edges_per_cycle_medium duty_small_pct edges_per_cycle_small
.endc
.end
