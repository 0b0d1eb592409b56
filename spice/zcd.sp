* Zero-current-detect comparator, analog top
.subckt zcd vdd vss inp inn iref out test_mode ring_mode ring
XBIAS vdd vss iref pbias bias_bank
XSW vdd vss inp inn tap_high out test_mode ring_mode pbias inp_core inn_core ring input_switch
XLAD vdd vss pbias test_mode tap_high test_ladder
XCMP vdd vss inp_core inn_core pbias out comparator

* WIRES BETWEEN CELLS
* pbias runs from the bias bank round stage 1 to its east edge, and on to the ladder and the
* swap ramps, about 150 um of metal 2
CWP pbias vss 15f
CWO out vss 5f
.ends zcd
