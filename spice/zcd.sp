* Zero-current-detect comparator, analog top
.subckt zcd vdd vss inp inn iref out test_mode ring_mode ring
XBIAS vdd vss iref pbias bias_bank
XPIN vdd vss inp inn tap_high test_mode ctl_a_b ctl_b_b inp_core inn_core pin_gates
XSWAP vdd vss out test_mode ring_mode pbias ctl_a_b ctl_b_b ring swap_path
XLAD vdd vss pbias test_mode tap_high test_ladder
XCMP vdd vss inp_core inn_core pbias out comparator
.ends zcd
