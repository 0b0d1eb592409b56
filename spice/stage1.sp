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

* LOW CLAMP REPLICA
* MR runs at a twentieth of M4's current density, so clamp_ref sits a subthreshold step
* below the stage-2 trip and follows it over the corners. MCR is four units of the clamp, so
* the rising edge starts near the trip while the clamp's current there stays under 20 nA.
XMRU clamp_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMCR clamp_gate clamp_gate clamp_ref vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=4 ad=1.74 as=2.61 pd=14.3 ps=21.5
XMR clamp_ref clamp_ref vss vss sky130_fd_pr__nfet_01v8 W=30 L=1 nf=10 ad=4.35 as=5.22 pd=35.8 ps=43.0

* LOW CLAMP
* One unit of the replica, so out1 stops about 0.35 V under the trip after a held negative
* overdrive and carries about 10 nA at the trip. Its drain is the tail: the held current is taken
* from the pair and adds nothing to the supply.
XMC tail clamp_gate out1 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* HIGH CLAMP REPLICA
* MRH runs well above M4's density, so high_ref sits above the trip. MNS mirrors MR and takes
* half of MPU's current through MPR. MPR is two half-width units, so its larger V_SG puts
* high_gate lower and MCP holds out1's high level nearer the trip for the falling edge.
XMPU high_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMRH high_ref high_ref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPR high_gate high_gate high_ref vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMNS high_gate clamp_ref vss vss sky130_fd_pr__nfet_01v8 W=15 L=1 nf=5 ad=2.61 as=2.61 pd=20.5 ps=20.5

* HIGH CLAMP
* Its drain is n1, so the held current keeps the mirror near balance for the next falling
* edge, and at balance out1 equals n1 and the clamp carries nothing.
XMCP n1 high_gate out1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends stage1
