* dead_loop: one test sequence with the comparator's offset at twice the tap
.include ../spice/comparator.sp
.include whole_circuit.inc

* OFFSET
* A bench current drawn from out1 stands for an input offset of twice the high tap (gm1 of
* about 650 uS at tt times 20 mV), so the loop must stay dead and read zero.
IOFFSET xdut.xcmp.out1 0 13u

* PINS AND START
VSP srcp 0 -25m
VSN srcn 0 25m
VSTART start_src 0 pwl(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)
.param clock_start=10n

.csparam supply={vdd}

.control
save v(clk) v(sdo) v(sdo_valid)

* TRANSIENT TO THE END OF THE READ-OUT
* As in the function bench, the run stops 100 ns after sdo_valid falls or at its full length,
* and a finished run is never resumed.
let high = 0.9*supply
let low = 0.1*supply
let finish = 12u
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
wrdata sequence.txt v(clk) v(sdo) v(sdo_valid)
.endc
.end
