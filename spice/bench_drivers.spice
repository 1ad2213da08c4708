* stand-ins for the kit cells and the row driver of the column benches

* digital edge, output resistance in both states and own capacitance
* The series resistance follows the bridge's level, so it is r_high with the output high and r_low with it low.
.subckt driver_output in out vss high=1.2 r_high=1k r_low=1k c_out=1f rise=50p fall=50p
+ rise_delay=1p fall_delay=1p
adelay in delayed output_delay
.model output_delay d_buffer rise_delay={rise_delay} fall_delay={fall_delay}
aedge [delayed] [edge] output_edge
.model output_edge dac_bridge out_low=0 out_high={high} out_undef={high/2} t_rise={rise} t_fall={fall}
rout edge out r='r_low + (r_high - r_low)*min(max(v(edge)/high, 0), 1)'
cout out vss {c_out}
.ends driver_output

* sg13g2_inv_1 at tt: 1717 Ohm high and 970 Ohm low, 1.88 fF high and 1.72 fF low of its own
.subckt inv_1_stand_in in out vss rise=50p fall=50p rise_delay=1p fall_delay=1p
xout in out vss driver_output high={vdd} r_high=1717 r_low=970 c_out=1.8f rise={rise} fall={fall}
+ rise_delay={rise_delay} fall_delay={fall_delay}
.ends inv_1_stand_in

* sg13g2_or2_1 at tt: the output stage of inv_1, inputs of 2.69 fF (a) and 2.80 fF (b) over a whole edge
.subckt or2_1_stand_in a b x vss rise=50p fall=50p rise_delay=1p fall_delay=1p
ca a vss 2.7f
cb b vss 2.8f
ainput [a b] [a_d b_d] or_input
.model or_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
agate [a_d b_d] x_d or_gate
.model or_gate d_or rise_delay=1p fall_delay=1p
xout x_d x vss driver_output high={vdd} r_high=1717 r_low=970 c_out=1.8f rise={rise} fall={fall}
+ rise_delay={rise_delay} fall_delay={fall_delay}
.ends or2_1_stand_in

* row_driver at tt: 2499 Ohm high and 1490 Ohm low, 3.39 fF high and 2.20 fF low of its own, the same
* output stage on sel and rst, inputs of 4.20 fF over a whole edge
.subckt row_driver_stand_in psel prst sel rst vss sel_rise=1n sel_fall=1n sel_rise_delay=1p sel_fall_delay=1p
+ rst_rise=1n rst_fall=1n rst_rise_delay=1p rst_fall_delay=1p
cpsel psel vss 4.2f
cprst prst vss 4.2f
ainput [psel prst] [psel_d prst_d] row_input
.model row_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
xsel psel_d sel vss driver_output high={vddpix} r_high=2499 r_low=1490 c_out=2.8f rise={sel_rise} fall={sel_fall}
+ rise_delay={sel_rise_delay} fall_delay={sel_fall_delay}
xrst prst_d rst vss driver_output high={vddpix} r_high=2499 r_low=1490 c_out=2.8f rise={rst_rise} fall={rst_fall}
+ rise_delay={rst_rise_delay} fall_delay={rst_fall_delay}
.ends row_driver_stand_in

* sg13g2_inv_1 as a load, its input charge over a whole edge with the Miller charge
.subckt input_buffer_load in vss
cin in vss 3.75f
.ends input_buffer_load

* logic's output drivers
* Each bridge's ramp and delay are set so that the output's 10-90% edges and its delay from the logic's event
* match those of the kit cell into the same block at tt, which the comments give as rise and fall.
.subckt logic_outputs psel_d prst_d drst_d strobe_d vco_en_d sink_en_d test_en_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d
+ psel prst drst strobe vco_en sink_en test_en trim0 trim1 trim2 trim3 trim4 trim5 vss
* or2_1 inputs: 32.3 and 25.8 ps edges, 74.7 and 72.5 ps delay
xpsel psel_d psel vss inv_1_stand_in rise=34p fall=32p rise_delay=51p fall_delay=50p
xprst prst_d prst vss inv_1_stand_in rise=34p fall=32p rise_delay=51p fall_delay=50p
* divider's reset switch: 66.8 and 47.0 ps edges, 92.3 and 89.8 ps delay
xdrst drst_d drst vss inv_1_stand_in rise=61p fall=56p rise_delay=48p fall_delay=48p
* phase latch: 180.7 and 129.1 ps edges, 132.7 and 116.6 ps delay
xstrobe strobe_d strobe vss inv_1_stand_in rise=145p fall=129p rise_delay=27p fall_delay=22p
* ring enable: 86.7 and 61.8 ps edges, 104.1 and 97.0 ps delay
xvco_en vco_en_d vco_en vss inv_1_stand_in rise=80p fall=71p rise_delay=45p fall_delay=44p
* sink enable: 29.7 and 23.7 ps edges, 71.6 and 69.8 ps delay
xsink_en sink_en_d sink_en vss inv_1_stand_in rise=32p fall=29p rise_delay=50p fall_delay=50p
* test switch: 38.2 and 27.5 ps edges, 76.6 and 76.6 ps delay
xtest_en test_en_d test_en vss inv_1_stand_in rise=38p fall=34p rise_delay=51p fall_delay=52p
* trim bank: 61.8 to 62.7 and 43.5 to 44.2 ps edges, 89.9 to 90.4 and 87.8 to 88.3 ps delay
xtrim0 trim0_d trim0 vss inv_1_stand_in rise=58p fall=53p rise_delay=49p fall_delay=49p
xtrim1 trim1_d trim1 vss inv_1_stand_in rise=58p fall=53p rise_delay=49p fall_delay=49p
xtrim2 trim2_d trim2 vss inv_1_stand_in rise=58p fall=53p rise_delay=49p fall_delay=49p
xtrim3 trim3_d trim3 vss inv_1_stand_in rise=58p fall=53p rise_delay=49p fall_delay=49p
xtrim4 trim4_d trim4 vss inv_1_stand_in rise=57p fall=52p rise_delay=49p fall_delay=49p
xtrim5 trim5_d trim5 vss inv_1_stand_in rise=57p fall=52p rise_delay=49p fall_delay=49p
.ends logic_outputs

* logic's input buffers on the ring clock and the latched phases
.subckt logic_input_loads ring_clk ph0 ph1 ph2 ph3 ph4 vss
xring_clk ring_clk vss input_buffer_load
xph0 ph0 vss input_buffer_load
xph1 ph1 vss input_buffer_load
xph2 ph2 vss input_buffer_load
xph3 ph3 vss input_buffer_load
xph4 ph4 vss input_buffer_load
.ends logic_input_loads

* shutter gates of the read row, delays from the logic's event through the output driver
.subckt shutter_gates psel shutter_select prst shutter psel_row prst_row vss
* one row driver: 36.3 and 41.2 ps edges, 137.2 and 174.9 ps delay
xselect psel shutter_select psel_row vss or2_1_stand_in rise=34p fall=52p rise_delay=35p fall_delay=66p
* two row drivers: 58.0 and 56.4 ps edges, 145.3 and 186.4 ps delay
xreset prst shutter prst_row vss or2_1_stand_in rise=52p fall=70p rise_delay=29p fall_delay=64p
.ends shutter_gates

* row drivers of the read row and of the row before it, which share the reset line
* Each pixel gate is the load. The delays of the read row run from the logic's event, and those of the row
* before from its select source.
.subckt row_drivers psel_row prst_row psel_previous sel rst sel_previous rst_previous vss
* sel: 289.6 and 207.2 ps edges, 794.2 and 1088.8 ps delay; rst: 255.0 and 188.4 ps, 796.5 and 1062.8 ps
xrow psel_row prst_row sel rst vss row_driver_stand_in sel_rise=347p sel_fall=270p sel_rise_delay=471p
+ sel_fall_delay=765p rst_rise=315p rst_fall=239p rst_rise_delay=485p rst_fall_delay=748p
* sel: 289.1 and 207.1 ps edges, 719.9 and 976.0 ps delay; rst: 254.9 and 188.5 ps, 796.7 and 1062.9 ps
xprevious psel_previous prst_row sel_previous rst_previous vss row_driver_stand_in sel_rise=347p sel_fall=270p
+ sel_rise_delay=481p sel_fall_delay=773p rst_rise=315p rst_fall=239p rst_rise_delay=486p rst_fall_delay=748p
.ends row_drivers
