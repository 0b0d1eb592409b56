* function: decisions on inductor-current ramps, then one test sequence
.include ../spice/comparator.sp
.include whole_circuit.inc

* SWITCH-NODE RAMPS
* V = -R_sw i_L with R_sw = 50 mOhm. The current falls through zero at 2 A/us and at
* 0.5 A/us (100 and 25 mV/us at the pin), and rises back at the same two slopes.
VSP srcp 0 pwl(0 -20m 100n -20m 500n 20m 600n 20m 1000n -20m 1100n -20m 2700n 20m 2800n 20m 4400n -20m)
VSN srcn 0 0

* TEST SEQUENCE
VSTART start_src 0 pwl(0 0 4500n 0 4500.1n {vdd} 5000n {vdd} 5000.1n 0)

.control
save v(srcp) v(srcn) v(out) v(ring) v(clk) v(test_mode) v(ring_mode) v(sdo) v(sdo_valid)
tran 0.2n 19.5u
set wr_singlescale
set wr_vecnames
wrdata function.txt v(srcp) v(srcn) v(out) v(ring) v(clk) v(test_mode) v(ring_mode) v(sdo) v(sdo_valid)
.endc
.end
