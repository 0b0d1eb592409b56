.include ../spice/comparator.sp
.include ../spice/zcd.sp

* SUPPLY AND INPUTS
* The parameters trip, out1_low and out1_high come from the same corner's cout1 deck
VDD vdd 0 {vdd}
VD diff 0 0 ac 1
ESP srcp 0 diff 0 0.5
ESN srcn 0 diff 0 -0.5
VTM test_mode 0 0
VRM ring_mode 0 0

* FREE COPY
IREF vdd iref 10u
RSP srcp inp 1k
RSN srcn inn 1k
XDUT vdd 0 inp inn iref out test_mode ring_mode ring zcd
XL16 out 0 0 vdd vdd load16 sky130_fd_sc_hd__inv_16
XL8 out 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_8
XLR ring 0 0 vdd vdd load_ring sky130_fd_sc_hd__inv_1

* FORCED COPY
* Out1 and out2 are held, so each stage is measured alone. Out1's current against the input
* gives gm1 and against its own level gds1, and out2's current against out1 gives gm6.
IREF1 vdd one_iref 10u
RSP1 srcp one_inp 1k
RSN1 srcn one_inn 1k
XONE vdd 0 one_inp one_inn one_iref one_out test_mode ring_mode one_ring zcd
XL16ONE one_out 0 0 vdd vdd one_load16 sky130_fd_sc_hd__inv_16
XL8ONE one_out 0 0 vdd vdd one_load8 sky130_fd_sc_hd__inv_8
XLRONE one_ring 0 0 vdd vdd one_load_ring sky130_fd_sc_hd__inv_1
VOUT1 xone.xcmp.out1 0 {trip}
VOUT2 xone.xcmp.out2 0 {vdd/2}

* LEVELS
* The parameters reach the control block as node voltages
VTRIP trip_level 0 {trip}
VLOW low_level 0 {out1_low}
VHIGH high_level 0 {out1_high}

.control
* KLU breaks .noise
option sparse
set wr_singlescale
set wr_vecnames
op
setplot const
let supply = op1.vdd
let below_trip = op1.trip_level - 0.02
let above_trip = op1.trip_level + 0.02
let out1_low = op1.low_level
let out1_high = op1.high_level
let swing = out1_high - out1_low
let below_mid = supply/2 - 0.02
let above_mid = supply/2 + 0.02
let current_start = out1_low - 0.01
let current_stop = out1_high + 0.01

* INPUT SWEEP
dc VD -2m 2m 200u
wrdata model_input.txt v(xdut.xcmp.out1) i(vout1) v(xone.xcmp.x1.n1)
meas dc systematic when v(xdut.xcmp.out1)=v(trip_level)

* NOISE AT OUT1
* The inputs stay at the systematic offset from here on, so out1 sits at the trip
alter VD dc = $&systematic
noise v(xdut.xcmp.out1) VD dec 20 1k 1g
print onoise_total

* FULL SWITCH
* Stage 1 current and the rails of out2
dc VD -300m 300m 600m
wrdata model_current.txt i(vout1) v(xdut.xcmp.out2)

* LEVEL SWEEPS
dc VOUT1 $&below_trip $&above_trip 5m
wrdata model_out1.txt i(vout1) i(vout2)
dc VOUT1 $&out1_low $&out1_high $&swing
wrdata model_held.txt i(vout2)
dc VOUT2 $&below_mid $&above_mid 10m
wrdata model_out2.txt i(vout2)

* CURRENT ALONG THE EDGES
* What stage 1 sources into out1 with its inputs balanced, the clamps' current included
dc VOUT1 $&current_start $&current_stop 10m
wrdata model_edge_current.txt i(vout1)

* CAPACITANCE OF OUT2
* Out1 stays at the trip, where it sits while out2 swings. The current into out1 gives the Miller
* capacitance of M6, the part of its gate charge that follows its drain. Levels are closer near
* the rails, where M6 and M7 leave saturation and both capacitances change fastest.
alter VD ac = 0
alter VOUT2 ac = 1
set appendwrite
setplot const
foreach fraction 0 0.01 0.02 0.035 0.05 0.075 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.925 0.95 0.965 0.98 0.99 1
  let level = $fraction*supply
  alter VOUT2 dc = $&level
  ac lin 1 1meg 1meg
  let out2 = const.level
  let cap = -imag(i(VOUT2))/(2*pi*frequency)
  let miller = imag(i(VOUT1))/(2*pi*frequency)
  wrdata model_cout2.txt out2 cap miller
  setplot const
end
.endc
