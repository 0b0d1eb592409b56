* stage2_gain: DC gain and trip of stage 2 alone, out2 loaded by the output inverter
.include ../spice/stage2.sp
.include ../spice/bias_bank.sp
.include ../spice/output_inv.sp

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd nbias 10u
XBIAS vdd 0 nbias pbias bias_bank

* DEVICE UNDER TEST
VIN out1 0 0.6
XDUT vdd 0 out1 pbias out2 stage2

* LOADS
* Output inverter, its output carrying 50 fF of gate-driver inputs
XINV vdd 0 out2 out output_inv
XL16 out 0 0 vdd vdd load16 sky130_fd_sc_hd__inv_16
XL8 out 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_8

.control
set num_threads=1

* COARSE SWEEP FOR THE TRIP
dc vin 0 1.2 1m
let mid = v(out2) - v(vdd)/2
meas dc coarse_trip when mid=0
let lo = coarse_trip - 0.03
let hi = coarse_trip + 0.03

* FINE SWEEP ROUND THE TRIP
dc vin $&lo $&hi 20u
let mid = v(out2) - v(vdd)/2
meas dc trip_v when mid=0
let slope = abs(deriv(v(out2)))
meas dc peak_slope max slope
let gain_db = 20*log10(peak_slope)
print gain_db trip_v
.endc
.end
