* swap_delay: swap delay both ways in test mode, and ramp activity in normal mode
.include ../spice/swap_path.sp
.include ../spice/bias_bank.sp

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd nbias 10u
XBIAS vdd 0 nbias pbias bias_bank

* STIMULUS
* out rises at 100 ns and falls at 300 ns in test mode, then toggles every 50 ns in normal mode
VOUT out 0 PWL(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0
+ 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 600n 0 600.1n {vdd} 650n {vdd} 650.1n 0)
VTEST test_mode 0 PWL(0 {vdd} 450n {vdd} 450.1n 0)
VRING ring_mode 0 0

* DEVICE UNDER TEST
XDUT vdd 0 out test_mode ring_mode pbias ctl_a_b ctl_b_b ring swap_path

* LOADS
* Pin gates' inverter and tap gates, with their wire
CA ctl_a_b 0 5f
CB ctl_b_b 0 5f
CR ring 0 5f

.control
set num_threads=1
tran 20p 700n

* TEST MODE SWAPS
let half = v(vdd)/2
meas tran out_rise when v(out)=half rise=1
meas tran ctl_a_on when v(ctl_a_b)=half fall=1 from=100n to=300n
meas tran out_fall when v(out)=half fall=1
meas tran ctl_b_on when v(ctl_b_b)=half fall=1 from=300n to=450n
let swap_rise_ns = 1e9*(ctl_a_on - out_rise)
let swap_fall_ns = 1e9*(ctl_b_on - out_fall)
let swap_delay_ns = max(swap_rise_ns, swap_fall_ns)

* NORMAL MODE
* Swing of the swap path's inner nodes while out toggles with test_mode low
meas tran delay_in_max max v(xdut.delay_in) from=480n to=700n
meas tran delay_in_min min v(xdut.delay_in) from=480n to=700n
meas tran ramp_a_max max v(xdut.ramp_a) from=480n to=700n
meas tran ramp_a_min min v(xdut.ramp_a) from=480n to=700n
meas tran ramp_b_max max v(xdut.ramp_b) from=480n to=700n
meas tran ramp_b_min min v(xdut.ramp_b) from=480n to=700n
let swings = vector(3)
let swings[0] = delay_in_max - delay_in_min
let swings[1] = ramp_a_max - ramp_a_min
let swings[2] = ramp_b_max - ramp_b_min
let normal_swing_mv = 1e3*vecmax(swings)
print swap_rise_ns swap_fall_ns swap_delay_ns normal_swing_mv
.endc
.end
