# COMPARATOR SIDE
set_io_pin_constraint -region left:* -pin_names {ring test_mode ring_mode}

# TESTER SIDE
set_io_pin_constraint -region right:* -pin_names {clk rst_n start sdo sdo_valid}
