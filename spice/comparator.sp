* Comparator: stage 1, stage 2 and the output inverter
.subckt comparator vdd vss inp inn pbias out
X1 vdd vss inp inn pbias out1 stage1
X2 vdd vss out1 pbias out2 stage2
X3 vdd vss out2 out output_inv

* WIRES BETWEEN CELLS
* Stage 2 abuts the east edge of stage 1, where out1 and pbias meet pin to pin, and the output
* inverter sits a few um from the out2 pin of stage 2
CWO1 out1 vss 0.2f
CWO2 out2 vss 0.5f
.ends comparator
