.include ../spice/comparator.sp
.include ../spice/zcd.sp

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* TAP STEPS
* The pins swap between the two measured taps as the loop's core inputs do, each level
* held 100 ns so that out1 settles before the next step
VSP srcp 0 pwl(0 {tap_low} 100n {tap_low} 100.1n {tap_high} 200n {tap_high} 200.1n {tap_low})
VSN srcn 0 pwl(0 {tap_high} 100n {tap_high} 100.1n {tap_low} 200n {tap_low} 200.1n {tap_high})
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
save v(out) v(xdut.inp_core) v(xdut.inn_core)
tran 0.1n 300n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(xdut.inp_core) v(xdut.inn_core)
.endc
