* function: decisions on inductor-current ramps, then one test sequence
.include ../spice/comparator.sp
.include whole_circuit.inc

* SWITCH-NODE RAMPS
* V = -R_sw i_L with R_sw = 50 mOhm. The current falls through zero at 2 A/us and at
* 0.5 A/us (100 and 25 mV/us at the pin), and rises back at the same two slopes.
VSP srcp 0 pwl(0 -20m 100n -20m 500n 20m 600n 20m 1000n -20m 1100n -20m 2700n 20m 2800n 20m 4400n -20m)
VSN srcn 0 0

* TEST SEQUENCE
* clk starts 90 ns before start rises. The ramps need no clock, and its edges would set most
* of their time steps.
.param clock_start=4410n
VSTART start_src 0 pwl(0 0 4500n 0 4500.1n {vdd} 5000n {vdd} 5000.1n 0)

.csparam supply={vdd}

.control
save v(srcp) v(srcn) v(out) v(ring) v(clk) v(test_mode) v(ring_mode) v(sdo) v(sdo_valid)

* TRANSIENT TO THE END OF THE READ-OUT
* TSTEP is also the largest internal step, and 1 ns leaves the edges to the truncation error
* control. The run stops 100 ns after sdo_valid falls, or at its full length if the read-out
* never completes. A finished run is never resumed, because resume would start it again.
let high = 0.9*supply
let low = 0.1*supply
let finish = 19.5u
stop when v(sdo_valid) > $&high
tran 1n $&finish
delete all
if time[length(time)-1] < finish
  stop when v(sdo_valid) < $&low
  resume
  delete all
end
if time[length(time)-1] < finish
  let final = time[length(time)-1] + 100n
  stop when time > $&final
  resume
  delete all
end

set wr_singlescale
set wr_vecnames
wrdata function.txt v(srcp) v(srcn) v(out) v(ring) v(clk) v(test_mode) v(ring_mode) v(sdo) v(sdo_valid)
.endc
.end
