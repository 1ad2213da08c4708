* conversion control, co-simulated in Icarus through d_cosim

.subckt column_logic clk rst_n row_start ring_clk ph0 ph1 ph2 ph3 ph4 test_mode trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 eclipse
+ psel prst drst strobe vco_en sink_en test_en trim0 trim1 trim2 trim3 trim4 trim5
+ valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9

* bench inputs at half the supply
ainputs [clk rst_n row_start] [clk_d rst_n_d row_start_d] logic_input
asettings [test_mode trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [test_mode_d trim_load_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* eclipse flag from the detector, into an input buffer's gate
aeclipse [eclipse] [eclipse_d] logic_input
ceclipse eclipse 0 2f

* ring clock and latched phases through the input buffers
* The two sg13g2_inv_1 of each buffer are a capacitor on the node and 43 ps more delay (drivers bench, tt).
aring [ring_clk ph4 ph3 ph2 ph1 ph0] [ring_clk_d ph4_d ph3_d ph2_d ph1_d ph0_d] ring_input
.model ring_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=53p fall_delay=53p
xbuffers ring_clk ph0 ph1 ph2 ph3 ph4 0 logic_input_loads

* logic, one input and one output vector, most significant bit first
acontrol [clk_d rst_n_d row_start_d ring_clk_d ph4_d ph3_d ph2_d ph1_d ph0_d test_mode_d trim_load_d
+ trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d eclipse_d]
+ [psel_d prst_d drst_d strobe_d vco_en_d sink_en_d test_en_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ column_ctrl
.model column_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl.vvp"] delay=100p

* output drivers into the blocks
xdrivers psel_d prst_d drst_d strobe_d vco_en_d sink_en_d test_en_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d
+ psel prst drst strobe vco_en sink_en test_en trim0 trim1 trim2 trim3 trim4 trim5 0 logic_outputs

* result, read by the bench only
aresult [valid_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d]
+ [valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9] result_output
.model result_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p
.ends column_logic
