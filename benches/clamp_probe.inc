* CLAMP PROBE
* A stage-2 copy held at its trip by a servo gives the trip level. A stage-1 copy with both
* inputs at its own supply has its pair off, so only the clamps conduct at its out1, which is
* held at the trip. The low clamp's current is the rise in that copy's supply current over a
* second point 0.4 V higher, where the low clamp is off.
IPREF vdd iref_probe 10u
XPBIAS vdd 0 iref_probe pbias_probe bias_bank
VHALF half 0 {vdd/2}
XPTRIP vdd 0 trip pbias_probe trip_out2 stage2
XPTRIPINV vdd 0 trip_out2 trip_out output_inv
ETRIP trip 0 trip_out2 half 100
.nodeset v(trip)=0.7 v(trip_out2)={vdd/2}
VDDP vdd_probe 0 {vdd}
VSHIFT shift 0 0
EPROBE out1_probe shift trip 0 1
XPCLAMP vdd_probe 0 vdd_probe vdd_probe pbias_probe out1_probe stage1
