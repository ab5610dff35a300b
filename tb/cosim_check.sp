* eggwake_cal under d_cosim

* Reference clock, reset and requests
vddd vhigh 0 {vddd}
vclk clk_ref_a 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
vrst rst_n_a 0 pwl(0 0 0.5u 0 0.501u {vddd})
vload load_a 0 pwl(0 {vddd} 16u {vddd} 16.001u 0)
vstart start_a 0 pwl(0 0 17u 0 17.001u {vddd})
vosc osc_det_a 0 pulse(0 {vddd} 0.2u 1n 1n 0.5u 1u)
vlim lim_clk_a 0 0

* Input bridges, thresholds at a third and two thirds of vddd
.model input_bridge adc_bridge(in_low={vddd/3} in_high={2*vddd/3} rise_delay=50p fall_delay=50p)
aclk [clk_ref_a rst_n_a start_a load_a] [clk_ref rst_n start load] input_bridge
aside [lim_clk_a osc_det_a] [lim_clk osc_det] input_bridge

* Stored codes: f_load 83, q_load 44, backoff 10
afload [vhigh 0 vhigh 0 0 vhigh vhigh] [fl6 fl5 fl4 fl3 fl2 fl1 fl0] input_bridge
aqload [0 vhigh 0 vhigh vhigh 0 0] [ql6 ql5 ql4 ql3 ql2 ql1 ql0] input_bridge
aback [0 vhigh 0 vhigh 0] [bo4 bo3 bo2 bo1 bo0] input_bridge

* Logic, pins in the wrapper's order with the first pin in each vector's top bit
* The sign-off tool replaces $ROOT with the project's root. Keep the path in
* lower case, because ngspice folds the deck to lower case.
.model calibration d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/eggwake_cal_cosim.vvp"]
+ delay=200p)
acal [clk_ref rst_n start load fl6 fl5 fl4 fl3 fl2 fl1 fl0 ql6 ql5 ql4 ql3 ql2 ql1 ql0
+ bo4 bo3 bo2 bo1 bo0 lim_clk osc_det]
+ [data f6 f5 f4 f3 f2 f1 f0 q6 q5 q4 q3 q2 q1 q0 lim_en done fail clamp_en
+ fn6 fn5 fn4 fn3 fn2 fn1 fn0 qn6 qn5 qn4 qn3 qn2 qn1 qn0 lim_en_n clamp_en_n] calibration

* Output bridges into 20 fF level-shifter inputs
.model output_bridge dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p)
aout [data f6 f5 f4 f3 f2 f1 f0 q6 q5 q4 q3 q2 q1 q0 lim_en done fail clamp_en fn6 lim_en_n
+ clamp_en_n]
+ [data_a f6_a f5_a f4_a f3_a f2_a f1_a f0_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a lim_en_a done_a
+ fail_a clamp_en_a fn6_a lim_en_n_a clamp_en_n_a] output_bridge
cdata data_a 0 20f
cf6 f6_a 0 20f
cfn6 fn6_a 0 20f
cdone done_a 0 20f
cclamp clamp_en_a 0 20f
cclampn clamp_en_n_a 0 20f

* Read the codes as numbers
bf f_code 0 v = (64*v(f6_a) + 32*v(f5_a) + 16*v(f4_a) + 8*v(f3_a) + 4*v(f2_a) + 2*v(f1_a) + v(f0_a)) / {vddd}
bq q_code 0 v = (64*v(q6_a) + 32*v(q5_a) + 16*v(q4_a) + 8*v(q3_a) + 4*v(q2_a) + 2*v(q1_a) + v(q0_a)) / {vddd}

.control
set num_threads=1
tran 5n 20u

* Core at rest in reset and in the load's stop, loaded codes, then a calibration started by start
* The load from reset stops the core for STOP_CYCLES and raises done DONE_WAIT cycles after the
* codes, about 13 us in.
meas tran q_reset find v(q_code) at=0.3u
meas tran q_stopped find v(q_code) at=5u
meas tran f_loaded find v(f_code) at=15u
meas tran q_loaded find v(q_code) at=15u
meas tran done_loaded find v(done_a) at=15u
meas tran clamp_loaded find v(clamp_en_a) at=15u
meas tran f_complement find v(fn6_a) at=15u
meas tran data_before_done max v(data_a) from=0 to=9u
meas tran data_after_done max v(data_a) from=14u to=15.5u
meas tran f_calibrating find v(f_code) at=19.5u
meas tran q_calibrating find v(q_code) at=19.5u
meas tran lim_en_calibrating find v(lim_en_a) at=19.5u
meas tran lim_en_n_calibrating find v(lim_en_n_a) at=19.5u
meas tran clamp_calibrating find v(clamp_en_a) at=19.5u
meas tran clamp_n_calibrating find v(clamp_en_n_a) at=19.5u
meas tran done_calibrating find v(done_a) at=19.5u
meas tran data_calibrating max v(data_a) from=18u to=20u

* Count the results that differ from the expected ones
meas tran supply find v(vhigh) at=1u
let half = supply / 2
let errors = (abs(q_reset) gt 0.5) + (abs(q_stopped) gt 0.5)
let errors = errors + (abs(f_loaded - 83) gt 0.5) + (abs(q_loaded - 44) gt 0.5) + (done_loaded lt half)
let errors = errors + (f_complement gt half) + (data_before_done gt half) + (data_after_done lt half)
let errors = errors + (abs(f_calibrating - 64) gt 0.5) + (abs(q_calibrating - 96) gt 0.5)
let errors = errors + (lim_en_calibrating lt half) + (lim_en_n_calibrating gt half)
let errors = errors + (done_calibrating gt half) + (data_calibrating gt half)
let errors = errors + (clamp_loaded gt half) + (clamp_calibrating lt half) + (clamp_n_calibrating gt half)
echo "cosim_errors = $&errors"
.endc

.end
