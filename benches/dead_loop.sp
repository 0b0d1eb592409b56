* dead_loop: one test sequence with the comparator's offset at twice the tap
.include dead_comparator.inc
.include whole_circuit.inc

* PINS AND START
VSP srcp 0 -25m
VSN srcn 0 25m
VSTART start_src 0 pwl(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)

.control
save v(out) v(ring) v(clk) v(sdo) v(sdo_valid)
tran 0.2n 12u
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(out) v(ring) v(clk) v(sdo) v(sdo_valid)
.endc
.end
