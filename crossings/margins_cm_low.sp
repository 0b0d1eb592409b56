* margins_cm_low: saturation margins with the inputs at -0.1 V common mode, schematic only
.param cm=-0.1
.include ../benches/margins_bench.inc
.end
