* Comparator: stage 1, stage 2 and the output inverter
.subckt comparator vdd vss inp inn pbias out
X1 vdd vss inp inn pbias out1 stage1
X2 vdd vss out1 pbias out2 stage2
X3 vdd vss out2 out output_inv
.ends comparator
