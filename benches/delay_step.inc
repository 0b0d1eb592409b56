.include ../spice/comparator.sp
.include ../spice/zcd.sp
* Each level is held 60 ns, and the transient covers four of them
.param hold=60n edge=100p

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* INPUTS
* -100 mV held, step to +od, then +100 mV held, step to -od, all about the common mode cm
VSP srcp 0 pwl(0 {cm-50m} {hold} {cm-50m} {hold+edge} {cm+od/2} {2*hold} {cm+od/2} {2*hold+edge} {cm+50m} {3*hold} {cm+50m} {3*hold+edge} {cm-od/2} {4*hold} {cm-od/2})
VSN srcn 0 pwl(0 {cm+50m} {hold} {cm+50m} {hold+edge} {cm-od/2} {2*hold} {cm-od/2} {2*hold+edge} {cm-50m} {3*hold} {cm-50m} {3*hold+edge} {cm+od/2} {4*hold} {cm+od/2})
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

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 240n
wrdata delay.txt v(srcp) v(srcn) v(xdut.inp_core) v(xdut.inn_core) v(out)
.endc
