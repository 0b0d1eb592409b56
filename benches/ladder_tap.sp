* ladder_tap: test-mode tap voltage of the ladder, pbias from a bias bank
.include ../spice/bias_bank.sp
.include ../spice/test_ladder.sp

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd nbias 10u
XBIAS vdd 0 nbias pbias bias_bank

* DEVICE UNDER TEST
* tap_high carries nothing but the ladder
VTEST test_mode 0 {vdd}
XDUT vdd 0 pbias test_mode tap_high test_ladder

.control
set num_threads=1

* TEST MODE
op
let tap_mv = 1000*v(tap_high)
print tap_mv

* NORMAL MODE
alter vtest dc = 0
op
let tap_normal_mv = 1000*v(tap_high)
print tap_normal_mv
.endc
.end
