* First stage: PMOS pair on an NMOS mirror, uncompensated
.subckt stage1 vdd vss inp inn pbias out1

* TAIL
* Eight PMOS units at 5 uA give 40 uA
XM5A tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5B tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5C tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5D tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5E tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5F tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5G tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5H tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* INPUT PAIR
* W/L = 100 at L = 0.5 puts 20 uA in moderate inversion (IC 1.8, gm/ID 15.7 from the
* tables), and W*L = 25 um2 keeps the pair's offset sigma at 1.66 mV. The well goes to vdd,
* not the tail: its body effect lifts the tail, which keeps the pair saturated with its gates
* at 0 V at the hot corners.
XM1 n1 inp tail vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5
XM2 out1 inn tail vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5

* MIRROR LOAD
* nfet_01v8 at W*L = 6 um2 for matching, L = 1 for gain
XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
XM4 out1 n1 vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* WIRE LOADS
CWT tail vss 6f
CWN n1 vss 3f
CWO out1 vss 3f
.ends stage1
