* bias_bank_unit: current of one PMOS unit biased from pbias, drain at vdd - 0.9 V
.include ../spice/bias_bank.sp

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd nbias 10u

* DEVICE UNDER TEST
XDUT vdd 0 nbias pbias bias_bank

* ONE PMOS UNIT AS DRAWN IN THE STAGES
XMU unit_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
VUNIT unit_drain 0 {vdd - 0.9}

.control
set num_threads=1
op
let unit_ua = 1e6*i(vunit)
let nbias_v = v(nbias)
let pbias_v = v(pbias)
print unit_ua nbias_v pbias_v
.endc
.end
