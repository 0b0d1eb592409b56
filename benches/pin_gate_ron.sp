* pin_gate_ron: on-resistance of each pin gate in normal mode with the pin at 0 V
.include ../spice/pin_gates.sp

* SUPPLY
VDD vdd 0 {vdd}

* DEVICE UNDER TEST
* Normal mode: test_mode low, both tap gates off. Pins at 0 V, 1 uA drawn through each
* pin gate from the core side.
VINP inp 0 0
VINN inn 0 0
VTAP tap_high 0 0
VTM test_mode 0 0
VCA ctl_a_b 0 {vdd}
VCB ctl_b_b 0 {vdd}
XDUT vdd 0 inp inn tap_high test_mode ctl_a_b ctl_b_b inp_core inn_core pin_gates
ILOADP inp_core 0 1u
ILOADN inn_core 0 1u

.control
set num_threads=1
op
let ron_inp_ohm = -v(inp_core)/1u
let ron_inn_ohm = -v(inn_core)/1u
let ron_ohm = max(ron_inp_ohm, ron_inn_ohm)
print ron_inp_ohm ron_inn_ohm ron_ohm
.endc
.end
