* clamp: currents of the out1 clamps with out1 held at the stage-2 trip
.include ../spice/bias_bank.sp
.include ../spice/stage2.sp
.include ../spice/output_inv.sp
VDD vdd 0 {vdd}
.include clamp_probe.inc

.control
* AT THE TRIP
op
let trip_v = v(trip)
let supply_at_trip = -i(VDDP)
let into_out1_at_trip = -i(EPROBE)

* 0.4 V ABOVE, LOW CLAMP OFF
alter VSHIFT dc=0.4
op
let clamp_low_na = 1e9*(op1.supply_at_trip - (-i(VDDP)))

* HIGH CLAMP
* At the trip the probe feeds out1 what the high clamp and its copy through M4 draw, less what
* the low clamp gives, so the low clamp's share is added back.
let clamp_high_na = 1e9*op1.into_out1_at_trip + clamp_low_na
let trip_v = op1.trip_v
print trip_v clamp_low_na clamp_high_na
.endc
.end
