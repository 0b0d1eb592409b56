* output_edge: 10 to 90% edges of out into 50 fF, inverter alone, input edge 1 ns (faster than stage 2's)
.include ../spice/output_inv.sp

* SUPPLY
VDD vdd 0 {vdd}

* INPUT
* 1.25 ns from rail to rail is 1 ns from 10 to 90%
VIN in 0 pulse(0 {vdd} 2n 1.25n 1.25n 10n 30n)

* DEVICE UNDER TEST
XDUT vdd 0 in out output_inv

* LOADS
* About 50 fF of gate-driver inputs
XL16 out 0 0 vdd vdd load16 sky130_fd_sc_hd__inv_16
XL8 out 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_8

.control
set num_threads=1
tran 2p 25n
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran fall trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1
meas tran rise trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
let fall_ns = 1e9*fall
let rise_ns = 1e9*rise
let edge_ns = rise_ns
if fall_ns > rise_ns
  let edge_ns = fall_ns
end
print rise_ns fall_ns edge_ns
.endc
.end
