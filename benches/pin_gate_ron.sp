* pin_gate_ron: on-resistance of the pin gate in normal mode with the pin at 0 V
.include ../spice/input_switch.sp
.include ../spice/bias_bank.sp

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 10u
XBIAS vdd 0 iref pbias bias_bank

* DEVICE UNDER TEST
* Pins at 0 V, 1 uA drawn through each pin gate from the core side
VINP inp 0 0
VINN inn 0 0
VTAP tap_high 0 0
VOUT out 0 0
VTM test_mode 0 0
VRM ring_mode 0 0
XSW vdd 0 inp inn tap_high out test_mode ring_mode pbias inp_core inn_core ring input_switch
ILOADP inp_core 0 1u
ILOADN inn_core 0 1u

.control
op
let ron_inp_ohm = -v(inp_core)/1u
let ron_inn_ohm = -v(inn_core)/1u
print ron_inp_ohm ron_inn_ohm
.endc
.end
