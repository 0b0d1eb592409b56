* gain: DC gain of the two stages and the saturation margins, common mode 0 V
.include ../spice/comparator.sp
.include ../spice/zcd.sp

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
* SATURATION MARGINS, GATES AT 0 V
op
let margin_m1_mv = 1000*(v(xdut.xcmp.x1.tail) - v(xdut.xcmp.x1.n1) - abs(@m.xdut.xcmp.x1.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_m2_mv = 1000*(v(xdut.xcmp.x1.tail) - v(xdut.xcmp.out1) - abs(@m.xdut.xcmp.x1.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_m5_mv = 1000*(v(vdd) - v(xdut.xcmp.x1.tail) - abs(@m.xdut.xcmp.x1.xm5a.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_nbias_mv = 1000*(v(iref) - abs(@m.xdut.xbias.xmn0.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_nleg_mv = 1000*(v(xdut.pbias) - abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_pbias_mv = 1000*(v(vdd) - v(xdut.pbias) - abs(@m.xdut.xbias.xmp0a.msky130_fd_pr__pfet_01v8[vdsat]))
print margin_m1_mv margin_m2_mv margin_m5_mv margin_nbias_mv margin_nleg_mv margin_pbias_mv

* TRANSFER TO OUT2
dc vd -5m 5m 10u
let slope = -deriv(v(xdut.xcmp.out2))
meas dc peak_slope max slope
let gain_db = 20*log10(peak_slope)
print gain_db
.endc
.end
