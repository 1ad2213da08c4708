* conversion control, co-simulated in Icarus through d_cosim

* Outputs that drive the column's blocks come out inverted (suffix _b), so the
* deck restores them with a kit inverter at each block input, for example
* xpsel psel psel_b vdd vss sg13g2_inv_1. valid and code are not inverted.
.subckt column_logic clk rst_n row_start ring_clk ph0 ph1 ph2 ph3 ph4 test_mode trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ psel_b prst_b drst_b strobe_b vco_en_b sink_en_b test_en_b
+ trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b
+ valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9

* inputs at half the supply
ainputs [clk rst_n row_start ring_clk ph4 ph3 ph2 ph1 ph0 test_mode trim_load
+ trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [clk_d rst_n_d row_start_d ring_clk_d ph4_d ph3_d ph2_d ph1_d ph0_d test_mode_d trim_load_d
+ trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic, one input and one output vector, most significant bit first
acontrol [clk_d rst_n_d row_start_d ring_clk_d ph4_d ph3_d ph2_d ph1_d ph0_d test_mode_d trim_load_d
+ trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+ [~psel_d ~prst_d ~drst_d ~strobe_d ~vco_en_d ~sink_en_d ~test_en_d
+ ~trim5_d ~trim4_d ~trim3_d ~trim2_d ~trim1_d ~trim0_d
+ valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ column_ctrl
.model column_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl.vvp"] delay=100p

* outputs with 80 ps edges
aoutputs [psel_d prst_d drst_d strobe_d vco_en_d sink_en_d test_en_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d
+ valid_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d]
+ [psel_b prst_b drst_b strobe_b vco_en_b sink_en_b test_en_b
+ trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b
+ valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p
.ends column_logic
