* clamp: current of the low out1 clamp with out1 held at the stage-2 trip
.include ../spice/bias_bank.sp
.include ../spice/stage2.sp
.include ../spice/output_inv.sp
VDD vdd 0 {vdd}
.include clamp_probe.inc

.control
op
let trip_v = v(trip)
let supply_at_trip = -i(VDDP)
alter VSHIFT dc=0.4
op
let clamp_low_na = 1e9*(op1.supply_at_trip - (-i(VDDP)))
let trip_v = op1.trip_v
print trip_v clamp_low_na
.endc
.end
