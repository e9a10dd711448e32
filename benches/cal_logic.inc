* INPUT BRIDGES

acal_in [clk_a rstn_a cmp_a bias_good_a] [sar_clk sar_rst_n sar_cmp sar_bias_good] cal_sar_in
.model cal_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CALIBRATION LOGIC

* Inputs and outputs each follow the module's port order, and a vector comes
* MSB first.
acal_sar [sar_clk sar_rst_n sar_cmp sar_bias_good]
+ [sar_code8 sar_code7 sar_code6 sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0
+  sar_rst_cap sar_int_r sar_int_t sar_dump sar_rev sar_strobe sar_done sar_at_limit]
+ cal_sar_logic
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=20p

* OUTPUT BRIDGES

* An unknown output is driven to mid-rail, where the buffer that reads it
* draws crowbar current and a bench sees the fault.
acal_out
+ [sar_code8 sar_code7 sar_code6 sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0
+  sar_rst_cap sar_int_r sar_int_t sar_dump sar_rev sar_strobe sar_done sar_at_limit]
+ [d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_rst_cap d_int_r d_int_t d_dump d_rev d_strobe d_done d_at_limit]
+ cal_sar_out
.model cal_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
