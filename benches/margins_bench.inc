.include ../spice/comparator.sp
.include ../spice/zcd.sp

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* INPUTS
VCM srcp 0 {cm}
RSP srcp inp 1k
RSN srcp inn 1k

* DEVICE UNDER TEST
VTM test_mode 0 0
VRM ring_mode 0 0
XDUT vdd 0 inp inn iref out test_mode ring_mode ring zcd
XL16 out 0 0 vdd vdd load16 sky130_fd_sc_hd__inv_16
XL8 out 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_8

.control
* Device probes need the schematic: run with signoff sim --schematic
op
let margin_m1_mv = 1000*(v(xdut.xcmp.x1.tail) - v(xdut.xcmp.x1.n1) - abs(@m.xdut.xcmp.x1.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_m2_mv = 1000*(v(xdut.xcmp.x1.tail) - v(xdut.xcmp.out1) - abs(@m.xdut.xcmp.x1.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_m5_mv = 1000*(v(vdd) - v(xdut.xcmp.x1.tail) - abs(@m.xdut.xcmp.x1.xm5a.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_m4_mv = 1000*(v(xdut.xcmp.out1) - abs(@m.xdut.xcmp.x1.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_nbias_mv = 1000*(v(iref) - abs(@m.xdut.xbias.xmn0.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_nleg_mv = 1000*(v(xdut.pbias) - abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_pbias_mv = 1000*(v(vdd) - v(xdut.pbias) - abs(@m.xdut.xbias.xmp0a.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mru_mv = 1000*(v(vdd) - v(xdut.xcmp.x1.clamp_gate) - abs(@m.xdut.xcmp.x1.xmru.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mpu_mv = 1000*(v(vdd) - v(xdut.xcmp.x1.high_ref) - abs(@m.xdut.xcmp.x1.xmpu.msky130_fd_pr__pfet_01v8[vdsat]))
print margin_m1_mv margin_m2_mv margin_m5_mv margin_m4_mv margin_nbias_mv margin_nleg_mv margin_pbias_mv margin_mru_mv margin_mpu_mv

* PAIR AT ITS REAL SOURCE-BULK VOLTAGE
let m1_id_ua = 1e6*abs(@m.xdut.xcmp.x1.xm1.msky130_fd_pr__pfet_01v8[id])
let m1_gm_us = 1e6*@m.xdut.xcmp.x1.xm1.msky130_fd_pr__pfet_01v8[gm]
let m1_gds_us = 1e6*@m.xdut.xcmp.x1.xm1.msky130_fd_pr__pfet_01v8[gds]
let m1_gm_id = m1_gm_us/m1_id_ua
let m1_vsb_v = v(vdd) - v(xdut.xcmp.x1.tail)
let m1_vsd_v = v(xdut.xcmp.x1.tail) - v(xdut.xcmp.x1.n1)
print m1_id_ua m1_gm_us m1_gds_us m1_gm_id m1_vsb_v m1_vsd_v
.endc
