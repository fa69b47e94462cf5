* =============================================================================
* trim_logic.sp : trim search RTL in d_cosim with standard-cell pins
* =============================================================================

* Every pin passes through a kit standard cell, so the analog blocks see real
* drivers and loads. Bridge and cosimulation delays are set here on purpose,
* because the XSPICE defaults of 1 ns would eat a tenth of the clock period.
* The input bridge has one threshold: with two, a slow edge passes through the
* unknown state and Verilog sees two rising clock edges.

.subckt trim_logic vdd vss clk rst_n trim_start trim_load
+ trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 comp_out
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim_done comp_clk comp_en

* input receivers
xrx_clk   clk_rx   clk        vdd vss sg13g2_buf_1
xrx_rst   rst_rx   rst_n      vdd vss sg13g2_buf_1
xrx_start start_rx trim_start vdd vss sg13g2_buf_1
xrx_load  load_rx  trim_load  vdd vss sg13g2_buf_1
xrx_in5   in5_rx   trim_in5   vdd vss sg13g2_buf_1
xrx_in4   in4_rx   trim_in4   vdd vss sg13g2_buf_1
xrx_in3   in3_rx   trim_in3   vdd vss sg13g2_buf_1
xrx_in2   in2_rx   trim_in2   vdd vss sg13g2_buf_1
xrx_in1   in1_rx   trim_in1   vdd vss sg13g2_buf_1
xrx_in0   in0_rx   trim_in0   vdd vss sg13g2_buf_1
xrx_comp  comp_rx  comp_out   vdd vss sg13g2_buf_1

* bridges and RTL
ain [clk_rx rst_rx start_rx load_rx in5_rx in4_rx in3_rx in2_rx in1_rx in0_rx comp_rx]
+ [dclk drst dstart dload din5 din4 din3 din2 din1 din0 dcomp] to_digital
atrim [dclk drst dstart dload din5 din4 din3 din2 din1 din0 dcomp]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dcclk dcen] trim_rtl
aout [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dcclk dcen]
+ [code5_tx code4_tx code3_tx code2_tx code1_tx code0_tx done_tx cclk_tx cen_tx] to_analog

* output drivers
xtx_code5 trim_code5 code5_tx vdd vss sg13g2_buf_2
xtx_code4 trim_code4 code4_tx vdd vss sg13g2_buf_2
xtx_code3 trim_code3 code3_tx vdd vss sg13g2_buf_2
xtx_code2 trim_code2 code2_tx vdd vss sg13g2_buf_2
xtx_code1 trim_code1 code1_tx vdd vss sg13g2_buf_2
xtx_code0 trim_code0 code0_tx vdd vss sg13g2_buf_2
xtx_done  trim_done  done_tx  vdd vss sg13g2_buf_2
xtx_cclk  comp_clk   cclk_tx  vdd vss sg13g2_buf_2
xtx_cen   comp_en    cen_tx   vdd vss sg13g2_buf_2

.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
.model trim_rtl   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ltia_trim.vvp"] delay=20p
.ends trim_logic
