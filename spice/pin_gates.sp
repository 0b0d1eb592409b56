* Pin gates: pins to the core in normal mode, the taps in test mode
.subckt pin_gates vdd vss inp inn tap_high test_mode ctl_a_b ctl_b_b inp_core inn_core

* LOCAL INVERTERS
XMTN test_mode_b test_mode vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTP test_mode_b test_mode vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIAN ctl_a ctl_a_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIAP ctl_a ctl_a_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIBN ctl_b ctl_b_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIBP ctl_b ctl_b_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PIN GATES
* The NMOS carries the pins near 0 V, where the PMOS half is off. W/L = 27 keeps its R_on
* under 1 kOhm at ss_hot, so the input lag stays inside 0.7 ns.
XMPN inp test_mode_b inp_core vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP inp test_mode inp_core vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN inn test_mode_b inn_core vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP inn test_mode inn_core vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP GATES
* ctl_a puts the low tap on inp_core and the high tap on inn_core, ctl_b the reverse. The
* NMOS at 1/0.15 charges the pair's gates to the tap in about 1.2 ns at ss (a few kOhm into
* about 0.45 pF), well inside a swap. The PMOS half is minimum, because at taps of 0 to
* 12 mV it stays off and only balances the NMOS's charge injection.
XTA1N vss ctl_a inp_core vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTA1P vss ctl_a_b inp_core vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTA2N tap_high ctl_a inn_core vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTA2P tap_high ctl_a_b inn_core vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTB1N tap_high ctl_b inp_core vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB1P tap_high ctl_b_b inp_core vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTB2N vss ctl_b inn_core vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB2P vss ctl_b_b inn_core vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends pin_gates
