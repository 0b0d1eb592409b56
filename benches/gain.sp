* gain: DC gain of the two stages and the headroom with the inputs at 0 V
.param cm=0
.include gain_bench.inc
.end
