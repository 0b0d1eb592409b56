* supply: vdd current in normal mode after reset, ladder and swap path off
.include whole_circuit.inc

VSTART start_src 0 0
VSP srcp 0 -25m
VSN srcn 0 25m

.control
tran 0.1n 400n
meas tran idd avg i(VDD) from=200n to=400n
let idd_ua = -1e6*idd
print idd_ua
.endc
.end
