* pair_vsb: one input-pair device at its operating point, with V_SB = 0 and at its real V_SB
.include ../spice/comparator.sp
.include ../spice/zcd.sp

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* INPUTS
* Both gates at 0 V through the source resistors, as in the margins bench
VCM srcp 0 0
RSP srcp inp 1k
RSN srcp inn 1k

* DEVICE UNDER TEST
VTM test_mode 0 0
VRM ring_mode 0 0
XDUT vdd 0 inp inn iref out test_mode ring_mode ring zcd
XL16 out 0 0 vdd vdd load16 sky130_fd_sc_hd__inv_16
XL8 out 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_8

* PAIR COPIES
* Each copy of M1 has its gate at 0 V and takes its drain current from a source into its own
* source node, so V_SG settles where the device carries that current. Its drain follows the
* source down by V_SD and its well sits V_SB above the source. The currents and voltages are
* set from the circuit's operating point before the second op.
IZERO vdd s_zero 20u
EDZERO d_zero dref_zero s_zero 0 1
VSDZERO dref_zero 0 -0.5
EBZERO b_zero bref_zero s_zero 0 1
VSBZERO bref_zero 0 0
XMZERO d_zero 0 s_zero b_zero sky130_fd_pr__pfet_01v8 W=80 L=0.6 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2

IREAL vdd s_real 20u
EDREAL d_real dref_real s_real 0 1
VSDREAL dref_real 0 -0.5
EBREAL b_real bref_real s_real 0 1
VSBREAL bref_real 0 0.7
XMREAL d_real 0 s_real b_real sky130_fd_pr__pfet_01v8 W=80 L=0.6 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2

.control
* OPERATING POINT OF M1 IN THE CIRCUIT
op
let m1_id_ua = 1e6*abs(@m.xdut.xcmp.x1.xm1.msky130_fd_pr__pfet_01v8[id])
let m1_vsd_v = v(xdut.xcmp.x1.tail) - v(xdut.xcmp.x1.n1)
let m1_vsb_v = v(vdd) - v(xdut.xcmp.x1.tail)
let m1_gm_id = @m.xdut.xcmp.x1.xm1.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xcmp.x1.xm1.msky130_fd_pr__pfet_01v8[id])
let id_a = 1e-6*m1_id_ua
let vsd_neg = -m1_vsd_v
let vsb_v = m1_vsb_v
alter IZERO dc = $&id_a
alter IREAL dc = $&id_a
alter VSDZERO dc = $&vsd_neg
alter VSDREAL dc = $&vsd_neg
alter VSBREAL dc = $&vsb_v
print m1_id_ua m1_vsd_v m1_vsb_v m1_gm_id

* COPIES AT V_SB = 0 AND AT THE REAL V_SB
op
let zero_id_ua = 1e6*abs(@m.xmzero.msky130_fd_pr__pfet_01v8[id])
let zero_gm_us = 1e6*@m.xmzero.msky130_fd_pr__pfet_01v8[gm]
let zero_gds_us = 1e6*@m.xmzero.msky130_fd_pr__pfet_01v8[gds]
let zero_gm_id = zero_gm_us/zero_id_ua
let zero_vsg_v = v(s_zero)
let real_id_ua = 1e6*abs(@m.xmreal.msky130_fd_pr__pfet_01v8[id])
let real_gm_us = 1e6*@m.xmreal.msky130_fd_pr__pfet_01v8[gm]
let real_gds_us = 1e6*@m.xmreal.msky130_fd_pr__pfet_01v8[gds]
let real_gm_id = real_gm_us/real_id_ua
let real_vsg_v = v(s_real)
let real_vsb_v = v(b_real) - v(s_real)
let real_vsd_v = v(s_real) - v(d_real)
let gm_id_change_pct = 100*(real_gm_id/zero_gm_id - 1)
let gm_change_pct = 100*(real_gm_us/zero_gm_us - 1)
let gds_change_pct = 100*(real_gds_us/zero_gds_us - 1)
print zero_id_ua zero_gm_us zero_gds_us zero_gm_id zero_vsg_v
print real_id_ua real_gm_us real_gds_us real_gm_id real_vsg_v real_vsb_v real_vsd_v
print gm_id_change_pct gm_change_pct gds_change_pct
.endc
.end
