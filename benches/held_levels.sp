* held_levels: out1's held levels, the stage-2 trip, the tail and the headroom of M2 and M5
.include ../spice/comparator.sp
.include ../spice/zcd.sp

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* INPUTS
* 100 mV held about the common mode, which the control block steps through -0.1, 0 and +0.1 V
VD diff 0 -100m
VCM common 0 0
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

* STAGE-2 TRIP
* A copy of stage 2 on the part's own pbias, held at half supply at its output by a servo
VHALF half 0 {vdd/2}
XTRIP vdd 0 trip xdut.pbias trip_out2 stage2
XTRIPINV vdd 0 trip_out2 trip_out output_inv
ETRIP trip 0 trip_out2 half 100
.nodeset v(trip)=0.7 v(trip_out2)={vdd/2}

* M5 MARGIN
* One tail unit outside the cells, gate on pbias and drain at the tail, so its saturation
* voltage can be read on an extracted run as well
ECOPY tail_copy 0 xdut.xcmp.x1.tail 0 1
XM5COPY tail_copy xdut.pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

.control
op
let trip_v = v(trip)
print trip_v

* -0.1 V COMMON MODE
alter VCM dc=-0.1
alter VD dc=-0.1
op
let cm_low_out1_low_v = v(xdut.xcmp.out1)
let cm_low_low_to_trip_mv = 1000*(v(trip) - v(xdut.xcmp.out1))
print cm_low_out1_low_v cm_low_low_to_trip_mv
alter VD dc=0.1
op
let cm_low_out1_high_v = v(xdut.xcmp.out1)
let cm_low_high_to_trip_mv = 1000*(v(xdut.xcmp.out1) - v(trip))
let cm_low_tail_v = v(xdut.xcmp.x1.tail)
let cm_low_vsd2_mv = 1000*(v(xdut.xcmp.x1.tail) - v(xdut.xcmp.out1))
let cm_low_m5_margin_mv = 1000*(v(vdd) - v(xdut.xcmp.x1.tail) - abs(@m.xm5copy.msky130_fd_pr__pfet_01v8[vdsat]))
print cm_low_out1_high_v cm_low_high_to_trip_mv cm_low_tail_v cm_low_vsd2_mv cm_low_m5_margin_mv

* 0 V COMMON MODE
alter VCM dc=0
alter VD dc=-0.1
op
let cm_zero_out1_low_v = v(xdut.xcmp.out1)
let cm_zero_low_to_trip_mv = 1000*(v(trip) - v(xdut.xcmp.out1))
print cm_zero_out1_low_v cm_zero_low_to_trip_mv
alter VD dc=0.1
op
let cm_zero_out1_high_v = v(xdut.xcmp.out1)
let cm_zero_high_to_trip_mv = 1000*(v(xdut.xcmp.out1) - v(trip))
let cm_zero_tail_v = v(xdut.xcmp.x1.tail)
let cm_zero_vsd2_mv = 1000*(v(xdut.xcmp.x1.tail) - v(xdut.xcmp.out1))
let cm_zero_m5_margin_mv = 1000*(v(vdd) - v(xdut.xcmp.x1.tail) - abs(@m.xm5copy.msky130_fd_pr__pfet_01v8[vdsat]))
print cm_zero_out1_high_v cm_zero_high_to_trip_mv cm_zero_tail_v cm_zero_vsd2_mv cm_zero_m5_margin_mv

* +0.1 V COMMON MODE
alter VCM dc=0.1
alter VD dc=-0.1
op
let cm_high_out1_low_v = v(xdut.xcmp.out1)
let cm_high_low_to_trip_mv = 1000*(v(trip) - v(xdut.xcmp.out1))
print cm_high_out1_low_v cm_high_low_to_trip_mv
alter VD dc=0.1
op
let cm_high_out1_high_v = v(xdut.xcmp.out1)
let cm_high_high_to_trip_mv = 1000*(v(xdut.xcmp.out1) - v(trip))
let cm_high_tail_v = v(xdut.xcmp.x1.tail)
let cm_high_vsd2_mv = 1000*(v(xdut.xcmp.x1.tail) - v(xdut.xcmp.out1))
let cm_high_m5_margin_mv = 1000*(v(vdd) - v(xdut.xcmp.x1.tail) - abs(@m.xm5copy.msky130_fd_pr__pfet_01v8[vdsat]))
print cm_high_out1_high_v cm_high_high_to_trip_mv cm_high_tail_v cm_high_vsd2_mv cm_high_m5_margin_mv
.endc
.end
