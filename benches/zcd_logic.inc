.subckt zcd_logic vdd vss clk rst_n start ring test_mode ring_mode sdo sdo_valid

* INPUT BRIDGES
.model zcd_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(ring vss)]
+ [clk_d rst_n_d start_d ring_d] zcd_logic_in

* LOGIC
* The delay stands for a kit flop's clock-to-output, since Icarus updates the outputs in zero time.
.model zcd_logic_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zcd_test.vvp"] delay=300p
alogic [clk_d rst_n_d start_d ring_d] [test_mode_d ring_mode_d sdo_d sdo_valid_d] zcd_logic_vlog

* OUTPUT BRIDGES
.model zcd_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
aout [test_mode_d ring_mode_d sdo_d sdo_valid_d]
+ [%vd(test_mode_a vss) %vd(ring_mode_a vss) %vd(sdo_a vss) %vd(sdo_valid_a vss)] zcd_logic_out

* OUTPUT DRIVERS
xtest_mode test_mode_a vss vss vdd vdd test_mode sky130_fd_sc_hd__buf_2
xring_mode ring_mode_a vss vss vdd vdd ring_mode sky130_fd_sc_hd__buf_2
xsdo sdo_a vss vss vdd vdd sdo sky130_fd_sc_hd__buf_2
xsdo_valid sdo_valid_a vss vss vdd vdd sdo_valid sky130_fd_sc_hd__buf_2

.ends zcd_logic
