* top_wiring: 10 mV delay on the whole extraction against the leaves' own extractions
.include ../spice/comparator.sp
.include ../spice/zcd.sp
.param hold=60n edge=100p od=10m

* LEAVES ONLY
* The top's instances under a name of their own, so each leaf runs on its own extraction and
* the wiring between the leaves is left out
.subckt zcd_leaves vdd vss inp inn iref out test_mode ring_mode ring
XBIAS vdd vss iref pbias bias_bank
XPIN vdd vss inp inn tap_high test_mode ctl_a_b ctl_b_b inp_core inn_core pin_gates
XSWAP vdd vss out test_mode ring_mode pbias ctl_a_b ctl_b_b ring swap_path
XLAD vdd vss pbias test_mode tap_high test_ladder
XCMP vdd vss inp_core inn_core pbias out comparator
.ends zcd_leaves

* SUPPLY AND INPUTS
* The steps of the 10 mV bench, one source pair for both copies
VDD vdd 0 {vdd}
VSP srcp 0 pwl(0 -50m {hold} -50m {hold+edge} {od/2} {2*hold} {od/2} {2*hold+edge} 50m {3*hold} 50m {3*hold+edge} {-od/2} {4*hold} {-od/2})
VSN srcn 0 pwl(0 50m {hold} 50m {hold+edge} {-od/2} {2*hold} {-od/2} {2*hold+edge} -50m {3*hold} -50m {3*hold+edge} {od/2} {4*hold} {od/2})
VTM test_mode 0 0
VRM ring_mode 0 0

* WHOLE EXTRACTION
IREF vdd iref 10u
RSP srcp inp 1k
RSN srcn inn 1k
XDUT vdd 0 inp inn iref out test_mode ring_mode ring zcd
XL16 out 0 0 vdd vdd load16 sky130_fd_sc_hd__inv_16
XL8 out 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_8
XLR ring 0 0 vdd vdd load_ring sky130_fd_sc_hd__inv_1

* LEAVES
IREFL vdd leaves_iref 10u
RSPL srcp leaves_inp 1k
RSNL srcn leaves_inn 1k
XLEAVES vdd 0 leaves_inp leaves_inn leaves_iref out_leaves test_mode ring_mode leaves_ring zcd_leaves
XL16L out_leaves 0 0 vdd vdd leaves_load16 sky130_fd_sc_hd__inv_16
XL8L out_leaves 0 0 vdd vdd leaves_load8 sky130_fd_sc_hd__inv_8
XLRL leaves_ring 0 0 vdd vdd leaves_load_ring sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 240n
wrdata delay.txt v(srcp) v(srcn) v(out) v(out_leaves)
.endc
.end
