* gain_cm_high: DC gain and headroom with the inputs at +0.1 V common mode
.param cm=0.1
.include ../benches/gain_bench.inc
.end
