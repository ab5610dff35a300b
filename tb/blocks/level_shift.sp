* level shifters, delay
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 gmin=1e-12

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* level_up driven from complementary logic through 1 kohm
vin inl 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
vinb inbl 0 pulse({vddd} 0 20n 1n 1n 49n 100n)
rin inl in 1k
rinb inbl inb 1k
xup in inb out outb vdd 0 level_up
* about eight selector gates on each output
cout out 0 20f
coutb outb 0 20f

* level_down driven by a 20 MHz vdd-level square through 1 kohm
vsq sql 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
rsq sql sq 1k
xdown sq dout vddd vdd 0 level_down
* logic input load
cdout dout 0 10f

.control
set num_threads=1
save v(vdd) v(vddd) v(in) v(out) v(outb) v(sq) v(dout) i(vvdd) i(vvddd)
echo "running transient"
tran 0.02n 200n
let half_vdd = v(vdd)[0]/2
let half_vddd = v(vddd)[0]/2
set hvdd = "$&half_vdd"
set hvddd = "$&half_vddd"

* level_up delays
meas tran t_up_rise trig v(in) val=$hvddd rise=1 targ v(out) val=$hvdd rise=1
meas tran t_up_fall trig v(in) val=$hvddd fall=1 targ v(out) val=$hvdd fall=1
meas tran t_upb_fall trig v(in) val=$hvddd rise=1 targ v(outb) val=$hvdd fall=1

* level_down delays, second period
meas tran t_down_rise trig v(sq) val=$hvdd rise=2 targ v(dout) val=$hvddd rise=2
meas tran t_down_fall trig v(sq) val=$hvdd fall=2 targ v(dout) val=$hvddd fall=2
meas tran v_down_high min v(dout) from=130n to=140n
meas tran v_down_low max v(dout) from=105n to=115n

* static current of level_up, both states
meas tran i_up_high avg i(vvdd) from=60n to=65n
meas tran i_up_low avg i(vvdd) from=110n to=115n

let up_rise_ns = t_up_rise*1e9
let up_fall_ns = t_up_fall*1e9
let upb_fall_ns = t_upb_fall*1e9
let down_rise_ns = t_down_rise*1e9
let down_fall_ns = t_down_fall*1e9
let down_delay_ns = down_rise_ns*(down_rise_ns ge down_fall_ns) + down_fall_ns*(down_fall_ns gt down_rise_ns)
let up_delay_ns = up_rise_ns*(up_rise_ns ge up_fall_ns) + up_fall_ns*(up_fall_ns gt up_rise_ns)
let up_static_na = (abs(i_up_high) + abs(i_up_low))*1e9/2
print up_rise_ns up_fall_ns upb_fall_ns up_delay_ns
let down_high_v = v_down_high
let down_low_mv = v_down_low*1e3
print down_rise_ns down_fall_ns down_delay_ns down_high_v down_low_mv
print up_static_na
.endc
.end
