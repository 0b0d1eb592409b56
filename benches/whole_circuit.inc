.include ../spice/zcd.sp
.include zcd_logic.inc

* SUPPLIES AND REFERENCE
* The IP's own supply carries the reference source, the logic and the loads have their own
VDD vdd 0 {vdd}
VDDL vdd_logic 0 {vdd}
IREF vdd iref 10u

* CLOCK AND RESET
* rst_n starts high and falls at 2 ns, because the logic only sees an input once it changes.
* Each deck sets clock_start, the first clk edge.
VCLK clk_src 0 pulse(0 {vdd} {clock_start} 100p 100p 9.9n 20n)
VRST rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 40n 0 40.1n {vdd})
RCLK clk_src clk 1k
RRST rst_src rst_n 1k
RSTART start_src start 1k
CCLK clk 0 2f
CRST rst_n 0 2f
CSTART start 0 2f

* PIN SOURCES
RSP srcp inp 1k
RSN srcn inn 1k

* DEVICE UNDER TEST AND LOGIC
XDUT vdd 0 inp inn iref out test_mode ring_mode ring zcd
XLOGIC vdd_logic 0 clk rst_n start ring test_mode ring_mode sdo sdo_valid zcd_logic

* LOADS
* 50 fF of gate-driver inputs on out
XL16 out 0 0 vdd_logic vdd_logic load16 sky130_fd_sc_hd__inv_16
XL8 out 0 0 vdd_logic vdd_logic load8 sky130_fd_sc_hd__inv_8
* the counter's clock buffer on ring
XLR ring 0 0 vdd_logic vdd_logic load_ring sky130_fd_sc_hd__clkbuf_1
