* offset: differential input at which out crosses half supply, one mismatch sample
.include ../spice/comparator.sp
.include ../spice/zcd.sp
.param mc_mm_switch=1

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* INPUTS
VD diff 0 0
ESP srcp 0 diff 0 0.5
ESN srcn 0 diff 0 -0.5
RSP srcp inp 1k
RSN srcn inn 1k

* DEVICE UNDER TEST
VTM test_mode 0 0
VRM ring_mode 0 0
XDUT vdd 0 inp inn iref out test_mode ring_mode ring zcd
XL16 out 0 0 vdd vdd load16 sky130_fd_sc_hd__inv_16
XL8 out 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_8
XLR ring 0 0 vdd vdd load_ring sky130_fd_sc_hd__inv_1

.control
* COARSE, THEN FINE AROUND THE CROSSING
dc vd -30m 30m 0.5m
meas dc coarse when v(out)={vdd/2} rise=1
let low = coarse - 0.6m
let high = coarse + 0.6m
dc vd $&low $&high 5u
meas dc trip when v(out)={vdd/2} rise=1
let offset_mv = 1000*trip
print offset_mv
.endc
.end
