ZCD test logic in d_cosim, one whole sequence

.param vdd=1.8
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/benches/zcd_logic.inc"

* SUPPLY
vdd vdd 0 {vdd}

* STIMULUS
* rst_n starts high and falls at 2 ns, because the logic only sees an input
* once it changes and a reset held low from t = 0 never fires.
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst rst_n_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 40n 0 40.1n {vdd})
vstart start_s 0 pwl(0 0 100n 0 100.1n {vdd} 1u {vdd} 1.0001u 0)
vosc osc_s 0 pulse(0 {vdd} 3.3n 100p 100p 27.9n 56n)
vring ring_s 0 pulse(0 {vdd} 7.1n 100p 100p 19.9n 40n)
rclk clk_s clk 1k
rrst rst_n_s rst_n 1k
rstart start_s start 1k
rosc osc_s osc 1k
rring ring_s ring 1k

* LOGIC
xlogic vdd 0 clk rst_n start osc ring test_mode ring_mode sdo sdo_valid zcd_logic

* OUTPUT LOADS
xload_test_mode test_mode 0 0 vdd vdd load_test_mode sky130_fd_sc_hd__inv_2
xload_ring_mode ring_mode 0 0 vdd vdd load_ring_mode sky130_fd_sc_hd__inv_2
xload_sdo sdo 0 0 vdd vdd load_sdo sky130_fd_sc_hd__inv_2
xload_sdo_valid sdo_valid 0 0 vdd vdd load_sdo_valid sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save clk sdo sdo_valid test_mode ring_mode
tran 50p 6.2u 0 500p
set wr_singlescale
set wr_vecnames
wrdata logic_cosim_smoke.txt v(clk) v(sdo) v(sdo_valid) v(test_mode) v(ring_mode)
.endc

.end
