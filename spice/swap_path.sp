* Swap path: tap gate control, swap delay, ring select and ring output
.subckt swap_path vdd vss out test_mode ring_mode pbias ctl_a_b ctl_b_b ring

* LOCAL INVERTERS
* The plain gates are the kit's hd cells, placed in one row
XITM test_mode vss vss vdd vdd test_mode_b sky130_fd_sc_hd__inv_1
XIRM ring_mode vss vss vdd vdd ring_mode_b sky130_fd_sc_hd__inv_1
* ctl_b for the ring select, apart from the pin gates' own copy
XICB ctl_b_b vss vss vdd vdd ctl_b sky130_fd_sc_hd__inv_1

* TAP GATE CONTROL
* ctl_a (out was high) puts the low tap on inp_core, ctl_b the reverse
XNCA test_mode swap vss vss vdd vdd ctl_a_b sky130_fd_sc_hd__nand2_1
XNCB test_mode swap_b vss vss vdd vdd ctl_b_b sky130_fd_sc_hd__nand2_1

* RING SELECT
* In ring mode the swap path is closed on itself through ctl_b, bypassing the comparator,
* so the tap gate control stays inside the ring as in the loop. The select is static CMOS
* because a transmission gate passing out's slow edge is nearly off at mid-rail at ss_cold,
* which added 0.8 ns to each swap in the loop and none in the ring. test_mode gates out's
* side too, so in normal mode out drives one gate and nothing here toggles with it.
XNSO out ring_mode_b test_mode vss vss vdd vdd sel_out sky130_fd_sc_hd__nand3_1
XNSR ctl_b ring_mode vss vss vdd vdd sel_ring sky130_fd_sc_hd__nand2_1
XNSD sel_out sel_ring vss vss vdd vdd delay_in sky130_fd_sc_hd__nand2_1

* SWAP DELAY
* Each out edge releases one MIM ramp, charged by one 5 uA PMOS unit. About 110 fF to the
* detector's 0.8 V threshold gives about 18 ns. A ramp runs only while delay_in asks for it
* and the latch has not yet flipped, and it is reset by the latch output that changes last.
* A reset taken straight from delay_in raced the latch in ring mode and left the ring
* parked at the detector's threshold at ff_cold.
XIDI delay_in vss vss vdd vdd delay_in_b sky130_fd_sc_hd__inv_1

* RAMP RELEASE
XNGA delay_in swap_b vss vss vdd vdd go_a_b sky130_fd_sc_hd__nand2_1
XNGB delay_in_b swap vss vss vdd vdd go_b_b sky130_fd_sc_hd__nand2_1

* RAMP A, RUNS AFTER DELAY_IN RISES
* Enable, switch and reset at 1/0.15 drop a few mV at 5 uA, so the source stays a unit of
* the bias bank. The minimum kill device holds the ramp at vss outside test mode.
XRAC ramp_a_source pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XRAE ramp_a_enable test_mode_b ramp_a_source vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAS ramp_a go_a_b ramp_a_enable vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAR ramp_a go_a_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAK ramp_a test_mode_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCA ramp_a vss sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5

* RAMP B, RUNS AFTER DELAY_IN FALLS
* Sized as ramp A, so the two swaps match
XRBC ramp_b_source pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XRBE ramp_b_enable test_mode_b ramp_b_source vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBS ramp_b go_b_b ramp_b_enable vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBR ramp_b go_b_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBK ramp_b test_mode_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCB ramp_b vss sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5

* THRESHOLD DETECTORS
XSAN set_b ramp_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSAP set_b ramp_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSBN reset_b ramp_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSBP reset_b ramp_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SWAP LATCH
XNLA set_b swap_b vss vss vdd vdd swap sky130_fd_sc_hd__nand2_1
XNLB reset_b swap vss vss vdd vdd swap_b sky130_fd_sc_hd__nand2_1

* RING OUTPUT
XIRO swap_b vss vss vdd vdd ring sky130_fd_sc_hd__inv_1

.ends swap_path
