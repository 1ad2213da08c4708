* drivers: kit cells and row driver of the column benches against their stand-ins

* the column benches run trap at these tolerances, and edges here need a 2 ps step
* rshunt=1e12, because the floating nodes of two columns (vg, pd) leave the operating point singular
.option method=trap reltol=1e-3 xtrtol=7 rshunt=1e12
.param vrst=2.0 tstart=2n tstop=12n
.csparam tstart={tstart}
.csparam tstop={tstop}

* supplies
vvdd vdd 0 {vdd}
vvddpix vddpix 0 {vddpix}
vvrst vrst 0 {vrst}

* outputs held at a rail for their admittance
vinv_high_in inv_high_in 0 0
xinv_high inv_high inv_high_in vdd 0 sg13g2_inv_1
vinv_high inv_high 0 dc {vdd} ac 1
vinv_low_in inv_low_in 0 {vdd}
xinv_low inv_low inv_low_in vdd 0 sg13g2_inv_1
vinv_low inv_low 0 dc 0 ac 1
vor_high_in or_high_in 0 {vdd}
xor_high or_high or_high_in 0 vdd 0 sg13g2_or2_1
vor_high or_high 0 dc {vdd} ac 1
xor_low or_low 0 0 vdd 0 sg13g2_or2_1
vor_low or_low 0 dc 0 ac 1
vrow_high_in row_high_in 0 {vdd}
xrow_high row_high_in 0 row_high row_high_rst vdd vddpix 0 row_driver
vrow_high row_high 0 dc {vddpix} ac 1
xrow_low 0 0 row_low row_low_rst vdd vddpix 0 row_driver
vrow_low row_low 0 dc 0 ac 1

* inputs at either level, each cell loaded as in the benches
vinv_in0 inv_in0 0 dc 0 ac 1
xinv_in0 inv_in0_n inv_in0 vdd 0 sg13g2_inv_1
xinv_in0_load inv_in0_nn inv_in0_n vdd 0 sg13g2_inv_1
vinv_in1 inv_in1 0 dc {vdd} ac 1
xinv_in1 inv_in1_n inv_in1 vdd 0 sg13g2_inv_1
xinv_in1_load inv_in1_nn inv_in1_n vdd 0 sg13g2_inv_1
vor_a0 or_a0 0 dc 0 ac 1
xor_a0 or_a0_x or_a0 0 vdd 0 sg13g2_or2_1
vor_a1 or_a1 0 dc {vdd} ac 1
xor_a1 or_a1_x or_a1 0 vdd 0 sg13g2_or2_1
vor_b0 or_b0 0 dc 0 ac 1
xor_b0 or_b0_x 0 or_b0 vdd 0 sg13g2_or2_1
vor_b1 or_b1 0 dc {vdd} ac 1
xor_b1 or_b1_x 0 or_b1 vdd 0 sg13g2_or2_1
vrow_in0 row_in0 0 dc 0 ac 1
xrow_in0 row_in0 0 row_in0_sel row_in0_rst vdd vddpix 0 row_driver
vrow_in1 row_in1 0 dc {vdd} ac 1
xrow_in1 row_in1 0 row_in1_sel row_in1_rst vdd vddpix 0 row_driver

* input charge over a whole edge
vswing swing 0 pwl(0 0 {tstart} 0 {tstart+80p} {vdd} {tstop} {vdd} {tstop+80p} 0)
vinv_q inv_q swing 0
xinv_q inv_q_n inv_q vdd 0 sg13g2_inv_1
xinv_q_load inv_q_nn inv_q_n vdd 0 sg13g2_inv_1
vor_q or_q swing 0
xor_q or_q_x or_q 0 vdd 0 sg13g2_or2_1
vor_qb or_qb swing 0
xor_qb or_qb_x 0 or_qb vdd 0 sg13g2_or2_1
vrow_q row_q swing 0
xrow_q row_q 0 row_q_sel row_q_rst vdd vddpix 0 row_driver

* logic's input buffers against their stand-in, each behind a kit inverter
xbuffer_kit_drive kit_buffer swing vdd 0 sg13g2_inv_1
xbuffer_kit1 kit_buffer_n kit_buffer vdd 0 sg13g2_inv_1
xbuffer_kit2 kit_buffer_logic kit_buffer_n vdd 0 sg13g2_inv_1
xbuffer_stand_drive stand_buffer swing vdd 0 sg13g2_inv_1
xbuffer_stand stand_buffer 0 input_buffer_load

* one digital edge for every driver of both copies, high first, so that the column's nodes are held at the
* operating point
vstep step 0 pwl(0 {vdd} {tstart} {vdd} {tstart+10p} 0 {tstop} 0 {tstop+10p} {vdd})
astep [step] [step_d] step_bridge
.model step_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
vprevious previous_src 0 pwl(0 {vdd} {tstart} {vdd} {tstart+100p} 0 {tstop} 0 {tstop+100p} {vdd})

* column, second pixel and references of one copy
.subckt column_load sel rst sel_previous rst_previous sink_en test_en drst trim0 trim1 trim2 trim3 trim4 trim5
+ vco_en strobe ring_clk ph0 ph1 ph2 ph3 ph4 vdd vddpix vrst vss
irefcol vddpix iref_col 2u
irefvco vdd iref_vco 0.5u
vtester vtest_src vss 1.0
rtester vtest_src vtest 1k
cpd pd vss 10f
xprevious pd_previous col rst_previous sel_previous vrst vddpix vss pixel
cpd_previous pd_previous vss 10f
xcol pd rst sel col vtest iref_col sink_en test_en drst trim0 trim1 trim2 trim3 trim4 trim5
+ iref_vco vco_en strobe ring0 ring1 ring2 ring3 ring4 ring_clk ph0 ph1 ph2 ph3 ph4 vss eclipse vdd vddpix vrst vss column
.ends column_load
.include $ROOT/spice/column.spice
.include $ROOT/spice/row_driver.spice

* kit copy: 80 ps bridge edges into kit inverters, shutter gates and row drivers
akit [~step_d] [kit_in] kit_bridge
.model kit_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p
xkit_drst kit_drst kit_in vdd 0 sg13g2_inv_1
xkit_strobe kit_strobe kit_in vdd 0 sg13g2_inv_1
xkit_vco_en kit_vco_en kit_in vdd 0 sg13g2_inv_1
xkit_sink_en kit_sink_en kit_in vdd 0 sg13g2_inv_1
xkit_test_en kit_test_en kit_in vdd 0 sg13g2_inv_1
xkit_trim0 kit_trim0 kit_in vdd 0 sg13g2_inv_1
xkit_trim1 kit_trim1 kit_in vdd 0 sg13g2_inv_1
xkit_trim2 kit_trim2 kit_in vdd 0 sg13g2_inv_1
xkit_trim3 kit_trim3 kit_in vdd 0 sg13g2_inv_1
xkit_trim4 kit_trim4 kit_in vdd 0 sg13g2_inv_1
xkit_trim5 kit_trim5 kit_in vdd 0 sg13g2_inv_1
xkit_psel kit_psel kit_in vdd 0 sg13g2_inv_1
xkit_prst kit_prst kit_in vdd 0 sg13g2_inv_1
xkit_psel_row kit_psel_row kit_psel 0 vdd 0 sg13g2_or2_1
xkit_prst_row kit_prst_row kit_prst 0 vdd 0 sg13g2_or2_1
xkit_row kit_psel_row kit_prst_row kit_sel kit_rst vdd vddpix 0 row_driver
rkit_previous previous_src kit_psel_previous 1k
ckit_previous kit_psel_previous 0 5f
xkit_previous_row kit_psel_previous kit_prst_row kit_sel_previous kit_rst_previous vdd vddpix 0 row_driver
xkit_ring_clk1 kit_ring_clk_n kit_ring_clk vdd 0 sg13g2_inv_1
xkit_ring_clk2 kit_ring_clk_logic kit_ring_clk_n vdd 0 sg13g2_inv_1
xkit_ph0_1 kit_ph0_n kit_ph0 vdd 0 sg13g2_inv_1
xkit_ph0_2 kit_ph0_logic kit_ph0_n vdd 0 sg13g2_inv_1
xkit_ph1_1 kit_ph1_n kit_ph1 vdd 0 sg13g2_inv_1
xkit_ph1_2 kit_ph1_logic kit_ph1_n vdd 0 sg13g2_inv_1
xkit_ph2_1 kit_ph2_n kit_ph2 vdd 0 sg13g2_inv_1
xkit_ph2_2 kit_ph2_logic kit_ph2_n vdd 0 sg13g2_inv_1
xkit_ph3_1 kit_ph3_n kit_ph3 vdd 0 sg13g2_inv_1
xkit_ph3_2 kit_ph3_logic kit_ph3_n vdd 0 sg13g2_inv_1
xkit_ph4_1 kit_ph4_n kit_ph4 vdd 0 sg13g2_inv_1
xkit_ph4_2 kit_ph4_logic kit_ph4_n vdd 0 sg13g2_inv_1
xkit_load kit_sel kit_rst kit_sel_previous kit_rst_previous kit_sink_en kit_test_en kit_drst
+ kit_trim0 kit_trim1 kit_trim2 kit_trim3 kit_trim4 kit_trim5 kit_vco_en kit_strobe
+ kit_ring_clk kit_ph0 kit_ph1 kit_ph2 kit_ph3 kit_ph4 vdd vddpix vrst 0 column_load

* stand-in copy, as the column benches use it
.include $ROOT/spice/bench_drivers.spice
xstand_outputs step_d step_d step_d step_d step_d step_d step_d step_d step_d step_d step_d step_d step_d
+ stand_psel stand_prst stand_drst stand_strobe stand_vco_en stand_sink_en stand_test_en
+ stand_trim0 stand_trim1 stand_trim2 stand_trim3 stand_trim4 stand_trim5 0 logic_outputs
xstand_shutter stand_psel 0 stand_prst 0 stand_psel_row stand_prst_row 0 shutter_gates
rstand_previous previous_src stand_psel_previous 1k
cstand_previous stand_psel_previous 0 5f
xstand_rows stand_psel_row stand_prst_row stand_psel_previous stand_sel stand_rst stand_sel_previous
+ stand_rst_previous 0 row_drivers
xstand_inputs stand_ring_clk stand_ph0 stand_ph1 stand_ph2 stand_ph3 stand_ph4 0 logic_input_loads
xstand_load stand_sel stand_rst stand_sel_previous stand_rst_previous stand_sink_en stand_test_en stand_drst
+ stand_trim0 stand_trim1 stand_trim2 stand_trim3 stand_trim4 stand_trim5 stand_vco_en stand_strobe
+ stand_ring_clk stand_ph0 stand_ph1 stand_ph2 stand_ph3 stand_ph4 vdd vddpix vrst 0 column_load

.control
save all
ac lin 1 100meg 100meg
let omega = 2*pi*100e6

* outputs at each rail
let inv_r_high_ohm = 1/real(-i(vinv_high))
let inv_c_high_ff = imag(-i(vinv_high))/omega*1e15
let inv_r_low_ohm = 1/real(-i(vinv_low))
let inv_c_low_ff = imag(-i(vinv_low))/omega*1e15
let or_r_high_ohm = 1/real(-i(vor_high))
let or_c_high_ff = imag(-i(vor_high))/omega*1e15
let or_r_low_ohm = 1/real(-i(vor_low))
let or_c_low_ff = imag(-i(vor_low))/omega*1e15
let row_r_high_ohm = 1/real(-i(vrow_high))
let row_c_high_ff = imag(-i(vrow_high))/omega*1e15
let row_r_low_ohm = 1/real(-i(vrow_low))
let row_c_low_ff = imag(-i(vrow_low))/omega*1e15
print inv_r_high_ohm inv_c_high_ff inv_r_low_ohm inv_c_low_ff
print or_r_high_ohm or_c_high_ff or_r_low_ohm or_c_low_ff
print row_r_high_ohm row_c_high_ff row_r_low_ohm row_c_low_ff

* inputs at each level
let inv_cin_low_ff = imag(-i(vinv_in0))/omega*1e15
let inv_cin_high_ff = imag(-i(vinv_in1))/omega*1e15
let or_a_cin_low_ff = imag(-i(vor_a0))/omega*1e15
let or_a_cin_high_ff = imag(-i(vor_a1))/omega*1e15
let or_b_cin_low_ff = imag(-i(vor_b0))/omega*1e15
let or_b_cin_high_ff = imag(-i(vor_b1))/omega*1e15
let row_cin_low_ff = imag(-i(vrow_in0))/omega*1e15
let row_cin_high_ff = imag(-i(vrow_in1))/omega*1e15
print inv_cin_low_ff inv_cin_high_ff or_a_cin_low_ff or_a_cin_high_ff
print or_b_cin_low_ff or_b_cin_high_ff row_cin_low_ff row_cin_high_ff

tran 2p 16n 0 2p
let vdd_level = v(vdd)[0]
let half_level = v(vdd)[0]/2
let low_level = v(vdd)[0]*0.1
let high_level = v(vdd)[0]*0.9
let pixel_low = v(vddpix)[0]*0.1
let pixel_high = v(vddpix)[0]*0.9
let pixel_half = v(vddpix)[0]/2

* input charge of a rising and a falling edge, each over 1 ns
let rise_end = tstart + 1n
let fall_end = tstop + 1n
meas tran inv_q_rise integ i(vinv_q) from=$&tstart to=$&rise_end
meas tran inv_q_fall integ i(vinv_q) from=$&tstop to=$&fall_end
meas tran or_q_rise integ i(vor_q) from=$&tstart to=$&rise_end
meas tran or_q_fall integ i(vor_q) from=$&tstop to=$&fall_end
meas tran or_qb_rise integ i(vor_qb) from=$&tstart to=$&rise_end
meas tran or_qb_fall integ i(vor_qb) from=$&tstop to=$&fall_end
meas tran row_q_rise integ i(vrow_q) from=$&tstart to=$&rise_end
meas tran row_q_fall integ i(vrow_q) from=$&tstop to=$&fall_end
let inv_cin_edge_ff = (inv_q_fall - inv_q_rise)/(2*vdd_level)*1e15
let or_cin_edge_ff = (or_q_fall - or_q_rise)/(2*vdd_level)*1e15
let or_b_cin_edge_ff = (or_qb_fall - or_qb_rise)/(2*vdd_level)*1e15
let row_cin_edge_ff = (row_q_fall - row_q_rise)/(2*vdd_level)*1e15
print inv_cin_edge_ff or_cin_edge_ff or_b_cin_edge_ff row_cin_edge_ff

* edges and delays at 1.2 V, both copies
foreach node psel prst drst strobe vco_en sink_en test_en trim0 trim1 trim2 trim3 trim4 trim5 psel_row prst_row
  foreach copy kit stand
    meas tran {$copy}_rise_{$node} trig v({$copy}_{$node}) val=low_level rise=1 targ v({$copy}_{$node}) val=high_level rise=1
    meas tran {$copy}_fall_{$node} trig v({$copy}_{$node}) val=high_level fall=1 targ v({$copy}_{$node}) val=low_level fall=1
    meas tran {$copy}_rise_delay_{$node} trig v(step) val=half_level rise=1 targ v({$copy}_{$node}) val=half_level rise=1
    meas tran {$copy}_fall_delay_{$node} trig v(step) val=half_level fall=1 targ v({$copy}_{$node}) val=half_level fall=1
  end
end

* edges and delays of the row lines at 3.3 V
foreach node sel rst sel_previous rst_previous
  foreach copy kit stand
    meas tran {$copy}_rise_{$node} trig v({$copy}_{$node}) val=pixel_low rise=1 targ v({$copy}_{$node}) val=pixel_high rise=1
    meas tran {$copy}_fall_{$node} trig v({$copy}_{$node}) val=pixel_high fall=1 targ v({$copy}_{$node}) val=pixel_low fall=1
    meas tran {$copy}_rise_delay_{$node} trig v(step) val=half_level rise=1 targ v({$copy}_{$node}) val=pixel_half rise=1
    meas tran {$copy}_fall_delay_{$node} trig v(step) val=half_level fall=1 targ v({$copy}_{$node}) val=pixel_half fall=1
  end
end

* input buffers
foreach copy kit stand
  meas tran {$copy}_rise_buffer trig v({$copy}_buffer) val=low_level rise=1 targ v({$copy}_buffer) val=high_level rise=1
  meas tran {$copy}_fall_buffer trig v({$copy}_buffer) val=high_level fall=1 targ v({$copy}_buffer) val=low_level fall=1
  meas tran {$copy}_rise_delay_buffer trig v(swing) val=half_level fall=1 targ v({$copy}_buffer) val=half_level rise=1
  meas tran {$copy}_fall_delay_buffer trig v(swing) val=half_level rise=1 targ v({$copy}_buffer) val=half_level fall=1
end
meas tran buffer_rise_delay trig v(kit_buffer) val=half_level rise=1 targ v(kit_buffer_logic) val=half_level rise=1
meas tran buffer_fall_delay trig v(kit_buffer) val=half_level fall=1 targ v(kit_buffer_logic) val=half_level fall=1
print buffer_rise_delay buffer_fall_delay
.endc
