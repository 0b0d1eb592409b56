.include ../spice/comparator.sp
.include whole_circuit.inc

* PINS AND START
* The pins sit at 50 mV of the wrong sign, isolated by the pin gates in test mode
VSP srcp 0 -25m
VSN srcn 0 25m
VSTART start_src 0 pwl(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)

.control
save v(out) v(ring) v(clk) v(test_mode) v(ring_mode) v(sdo) v(sdo_valid) v(xdut.inp_core) v(xdut.inn_core) v(xdut.tap_high)
tran 0.2n 15u
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(out) v(ring) v(clk) v(test_mode) v(ring_mode) v(sdo) v(sdo_valid) v(xdut.inp_core) v(xdut.inn_core) v(xdut.tap_high)
.endc
