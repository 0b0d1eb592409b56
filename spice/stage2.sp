* Second stage: NMOS common source with a PMOS current source
.subckt stage2 vdd vss out1 pbias out2

* PULL-DOWN
* Same L and current density as M4 (10 uA against 45 uA at W = 18), so the trip sits at
* stage 1's balance. Kept small through the low stage current, never through density.
XM6 out2 out1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP
* Two PMOS units give 10 uA
XM7A out2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM7B out2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

.ends stage2
