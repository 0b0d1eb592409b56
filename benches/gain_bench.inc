.include ../spice/comparator.sp
.include ../spice/zcd.sp

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* INPUTS
VD diff 0 0
VCM common 0 {cm}
ESP srcp common diff 0 0.5
ESN srcn common diff 0 -0.5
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
* HEADROOM, GATES AT 0 V
* Node voltages only, since device probes do not survive extraction. The saturation margins
* against V_DSsat are printed by the schematic run of the crossings.
op
let headroom_m1_mv = 1000*(v(xdut.xcmp.x1.tail) - v(xdut.xcmp.x1.n1))
let headroom_m2_mv = 1000*(v(xdut.xcmp.x1.tail) - v(xdut.xcmp.out1))
let headroom_m5_mv = 1000*(v(vdd) - v(xdut.xcmp.x1.tail))
let pbias_v = v(xdut.pbias)
print headroom_m1_mv headroom_m2_mv headroom_m5_mv pbias_v

* TRANSFER TO OUT2
dc vd -5m 5m 10u
let slope = -deriv(v(xdut.xcmp.out2))
meas dc peak_slope max slope
let gain_db = 20*log10(peak_slope)
print gain_db
.endc
