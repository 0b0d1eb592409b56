* Comparator of spice/comparator.sp with a bench current drawn from out1
* The current stands for an input offset of twice the high tap (gm1 of about 650 uS at tt
* times 20 mV), so the loop must stay dead and read zero.
.param ioffset=13u
.subckt comparator vdd vss inp inn pbias out
X1 vdd vss inp inn pbias out1 stage1
X2 vdd vss out1 pbias out2 stage2
X3 vdd vss out2 out output_inv
CWO1 out1 vss 0.2f
CWO2 out2 vss 0.5f
IOFFSET out1 vss {ioffset}
.ends comparator
