* cout1: large-signal capacitance of out1, small-signal C integrated over the swing
.include ../spice/bias_bank.sp
.include ../spice/stage1.sp
.include ../spice/stage2.sp
.include ../spice/output_inv.sp

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 10u
XBIAS vdd 0 iref pbias bias_bank
VZERO zero 0 0

* STAGE COPY
* Stage 1, stage 2 and the output inverter into 50 fF, as in the comparator
.subckt stage_copy vdd vss inp inn pbias out1
X1 vdd vss inp inn pbias out1 stage1
X2 vdd vss out1 pbias out2 stage2
X3 vdd vss out2 out output_inv
XL16 out vss vss vdd vdd load16 sky130_fd_sc_hd__inv_16
XL8 out vss vss vdd vdd load8 sky130_fd_sc_hd__inv_8
.ends stage_copy

* FORCED COPY
* Inputs balanced at 0 V and out1 held by a source stepped across the swing. The imaginary part
* of the source's admittance at 100 MHz is the capacitance at each level, M6's Miller gain with
* it. At 1 MHz a clamp that conducts near a held level adds its replica loop's lag, which reads
* as a large negative capacitance over the first 0.1 to 0.2 V of each edge.
VFORCE forced 0 dc 0.7 ac 1
XFORCE vdd 0 zero zero pbias forced stage_copy

* HELD LEVELS
* -100 mV and +100 mV held, out1 free
VLOWP low_p 0 -50m
VLOWN low_n 0 50m
XLOW vdd 0 low_p low_n pbias low stage_copy
XHIGH vdd 0 low_n low_p pbias high stage_copy

* TRIP
* A stage-2 copy held at its trip by a servo
VHALF half 0 {vdd/2}
XTRIP vdd 0 trip pbias trip_out2 stage2
XTRIPINV vdd 0 trip_out2 trip_out output_inv
ETRIP trip 0 trip_out2 half 100
.nodeset v(trip)=0.7 v(trip_out2)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
op
wrdata levels.txt v(low) v(high) v(trip)
set appendwrite
setplot const
let level = 0.1
while level < 1.4
  alter VFORCE dc = $&level
  ac lin 1 100meg 100meg
  let out1 = const.level
  let cap = -imag(i(VFORCE))/(2*pi*frequency)
  wrdata capacitance.txt out1 cap
  setplot const
  let level = level + 0.01
end
.endc
.end
