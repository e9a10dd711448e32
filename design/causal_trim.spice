.subckt causal_trim vdd vss iin iout iref clk rst_n done at_limit clk_a rstn_a cmp_a bias_good_a
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_rst_cap d_int_r d_int_t d_dump d_rev d_strobe d_done d_at_limit
* REFERENCES
xbias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd vss bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 idac ibias vdd vss tune_dac

* START-UP HOLD
xgood vbs bias_good vdd vss bias_good

* FILTER AND REPLICA
xcore iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd vdd vss cdcta_core
xsw tap_hi tap_lo rep_inp rep_out cr ct vrst vrst vth rst_cap int_r int_t dmp rev vdd vss replica_sw
xcmp cr ct strobe q qb vdd vss strongarm

* LOGIC INTERFACE, kit buffers on the shared vdd
xbclk clk_a clk vdd vss sg13g2_buf_1
xbrst rstn_a rst_n vdd vss sg13g2_buf_1
xbcmp cmp_a q vdd vss sg13g2_buf_1
xbgd bias_good_a bias_good vdd vss sg13g2_buf_1
xbc0 code0 d_code0 vdd vss sg13g2_buf_1
xbc1 code1 d_code1 vdd vss sg13g2_buf_1
xbc2 code2 d_code2 vdd vss sg13g2_buf_1
xbc3 code3 d_code3 vdd vss sg13g2_buf_1
xbc4 code4 d_code4 vdd vss sg13g2_buf_1
xbc5 code5 d_code5 vdd vss sg13g2_buf_1
xbc6 code6 d_code6 vdd vss sg13g2_buf_1
xbc7 code7 d_code7 vdd vss sg13g2_buf_1
xbc8 code8 d_code8 vdd vss sg13g2_buf_1
xbrc rst_cap d_rst_cap vdd vss sg13g2_buf_1
xbir int_r d_int_r vdd vss sg13g2_buf_1
xbit int_t d_int_t vdd vss sg13g2_buf_1
xbdm dmp d_dump vdd vss sg13g2_buf_1
xbrv rev d_rev vdd vss sg13g2_buf_1
xbst strobe d_strobe vdd vss sg13g2_buf_1
xbdn done d_done vdd vss sg13g2_buf_1
xbal at_limit d_at_limit vdd vss sg13g2_buf_1
.ends causal_trim
