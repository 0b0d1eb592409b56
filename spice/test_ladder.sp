* Test ladder: switched copy of the reference into a res_high_po tap
.subckt test_ladder vdd vss pbias test_mode tap_high

* LOCAL INVERTER
XMIN test_mode_b test_mode vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP test_mode_b test_mode vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE COPY
* Two PMOS units give 10 uA. The switch sits at the drain so the copy's gate never moves.
* The layout flanks the units with a dummy each side, all terminals at vdd, which LVS drops.
XMCA copy pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMCB copy pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMSW tap_high test_mode_b copy vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LADDER
* Two 1.41 um legs of 2 kOhm in parallel give 1 kOhm, so 10 mV at 10 uA. The body is
* 227 Ohm/um, so at L = 7.6 the heads are about 15% of each leg and spread little over
* the res corners. A dummy leg shorted to vss flanks the pair in the layout; LVS drops it.
XRA tap_high vss vss sky130_fd_pr__res_high_po_1p41 L=7.6
XRB tap_high vss vss sky130_fd_pr__res_high_po_1p41 L=7.6
.ends test_ladder
