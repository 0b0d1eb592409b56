* views_leaf: a deck that drives a copy of stage 1 alone
VDD vdd 0 1.8
X1 vdd 0 inp inn pbias out1 stage1
.end
