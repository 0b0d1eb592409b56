.include ../spice/comparator.sp
.include ../spice/zcd.sp

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* INPUTS
* The model bench adds the sources on srcp and srcn, and the ramps it forces
RSP srcp inp 1k
RSN srcn inn 1k

* DEVICE UNDER TEST
VTM test_mode 0 0
VRM ring_mode 0 0
XDUT vdd 0 inp inn iref out test_mode ring_mode ring zcd

* LOADS
* 50 fF of gate-driver inputs on out, one gate on ring
XL16 out 0 0 vdd vdd load16 sky130_fd_sc_hd__inv_16
XL8 out 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_8
XLR ring 0 0 vdd vdd load_ring sky130_fd_sc_hd__inv_1
