* supply: vdd current in normal mode after reset, ladder and swap path off, out low then high
.include ../spice/comparator.sp
.include whole_circuit.inc
.param clock_start=10n

* INPUTS
* 50 mV of each sign in turn, so both states of stage 2 are measured
VSTART start_src 0 0
VSP srcp 0 pwl(0 -25m 400n -25m 400.1n 25m)
VSN srcn 0 pwl(0 25m 400n 25m 400.1n -25m)

.control
save i(VDD)
tran 1n 800n
meas tran idd_low avg i(VDD) from=200n to=400n
meas tran idd_high avg i(VDD) from=600n to=800n
let idd_low_ua = -1e6*idd_low
let idd_high_ua = -1e6*idd_high
let idd_ua = idd_low_ua
if idd_high_ua > idd_low_ua
  let idd_ua = idd_high_ua
end
print idd_low_ua idd_high_ua idd_ua
.endc
.end
