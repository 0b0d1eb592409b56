* Bias bank: 10 uA reference mirrored into NMOS and PMOS bias lines
.subckt bias_bank vdd vss nbias pbias

* NMOS DIODE
* 10 uA at W/L = 4, overdrive about 0.14 V, under the 0.15 V budget
XMN0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS LEG INTO THE PMOS DIODE
* Unit copy of the diode, so 10 uA reaches the PMOS side
XMN1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS DIODE
* Two 6/1 units at 5 uA each, the same unit as every PMOS source, overdrive under 0.2 V
XMP0A pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMP0B pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

.ends bias_bank
