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
* TRIP SEARCH
* Each sweep spans the crossing found by the one before, give or take that sweep's step, and the
* last resolves it to 5 uV. Newton takes tens of iterations a point in this circuit, so the four
* sweeps are kept to 82 points in all.
dc vd -30m 30m 5m
meas dc coarse when v(out)={vdd/2} rise=1
let low = coarse - 5.5m
let high = coarse + 5.5m
dc vd $&low $&high 500u
meas dc medium when v(out)={vdd/2} rise=1
let low = medium - 550u
let high = medium + 550u
dc vd $&low $&high 50u
meas dc fine when v(out)={vdd/2} rise=1
let low = fine - 55u
let high = fine + 55u
dc vd $&low $&high 5u
meas dc trip when v(out)={vdd/2} rise=1
let offset_mv = 1000*trip
print offset_mv
.endc
.end
