* margins: saturation margins and the pair's operating point, schematic only
.param cm=0
.include margins_bench.inc
.end
