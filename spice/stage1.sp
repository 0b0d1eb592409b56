* First stage: PMOS pair on an NMOS mirror, uncompensated
.subckt stage1 vdd vss inp inn pbias out1

* TAIL
* Eighteen PMOS units at 5 uA give 90 uA, which wins back most of the 10 mV delay that the
* pair's larger area costs
XM5A tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5B tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5C tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5D tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5E tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5F tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5G tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5H tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5I tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5J tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5K tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5L tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5M tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5N tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5O tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5P tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5Q tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM5R tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* INPUT PAIR
* W*L = 48 um2 keeps the pair's offset sigma at 1.2 mV. W/L = 133 at L = 0.6 holds 45 uA in
* moderate inversion. The well goes to vdd, not the tail: its body effect lifts the tail,
* which keeps the pair saturated with its gates at 0 V at the hot corners.
XM1 n1 inp tail vdd sky130_fd_pr__pfet_01v8 W=80 L=0.6 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XM2 out1 inn tail vdd sky130_fd_pr__pfet_01v8 W=80 L=0.6 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2

* MIRROR LOAD
* 2.5 uA/um at L = 1 rather than 3.3, so V_GS3 and with it the stage-2 trip sit lower under
* M2's ceiling at -0.1 V common mode. W*L = 18 um2 for matching.
XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=18 L=1 nf=4 ad=2.61 as=3.92 pd=19.2 ps=28.7
XM4 out1 n1 vss vss sky130_fd_pr__nfet_01v8 W=18 L=1 nf=4 ad=2.61 as=3.92 pd=19.2 ps=28.7

* LOW CLAMP REPLICA
* MR runs at a thirty-sixth of M4's current density, so clamp_ref sits a subthreshold step
* below the stage-2 trip and follows it over the corners. MCR is four units of the clamp, so
* the rising edge starts near the trip while the clamp's current there stays under 20 nA.
XMRU clamp_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMCR clamp_gate clamp_gate clamp_ref vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=4 ad=1.74 as=2.61 pd=14.3 ps=21.5
XMR clamp_ref clamp_ref vss vss sky130_fd_pr__nfet_01v8 W=72 L=1 nf=16 ad=10.4 as=11.7 pd=76.6 ps=86.2

* LOW CLAMP
* One unit of the replica. Its drain is the tail, so the held current is taken from the pair
* and adds nothing to the supply.
XMC tail clamp_gate out1 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* HIGH CLAMP REPLICA
* MRH sets high_ref in strong inversion. At L = 6.75 rather than 3 out1 is held nearer the trip
* at the cold corners and the clamp leaks less at the hot ones. MNS mirrors MR, 2.5 uA
* through MPR. MPR at 4/3 of MCP's width and far under its held current density keeps what
* MCP and its copy through M4 draw at the trip near 6 nA at ff_hot, while out1 is held about
* 0.4 V over the trip when cold.
XMPU high_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMRH high_ref high_ref vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=6.75 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR high_gate high_gate high_ref vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
XMNS high_gate clamp_ref vss vss sky130_fd_pr__nfet_01v8 W=36 L=1 nf=8 ad=5.22 as=6.52 pd=38.3 ps=47.9

* HIGH CLAMP
* Its drain is n1, so the held current keeps the mirror near balance for the next falling
* edge, and at balance out1 equals n1 and the clamp carries nothing.
XMCP n1 high_gate out1 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=6 ad=4.64 as=3.48 pd=34.3 ps=25.7

.ends stage1
