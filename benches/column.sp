* column: a pixel row at the nominal code, then a test-mode row, with the logic co-simulated

.include $ROOT/benches/column_row.inc
* the test row steps the column by 79% of the swing up to the pixel's reset level at tt
.param test_row=1 vtest_low={1.07-0.394} vtest_high=1.07

.control
shell 'date +%s.%N > start_time'
save v(vdd) v(vddpix) v(vrst) v(vtest) v(col) v(drst) v(half) v(xcol.vg) v(xcol.vbias) i(vtester) i(vvdd) i(vvddpix) i(vvrst)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ @n.xcol.xsink.xm3.nsg13_hv_nmos[ids]
tran 50p 6.36u 0 50p
let half_rail = v(half)[0]

* pixel row: code after its reset window, row start at cycle 0 = 310 ns
meas tran c0 find v(code0) at=3.35u
meas tran c1 find v(code1) at=3.35u
meas tran c2 find v(code2) at=3.35u
meas tran c3 find v(code3) at=3.35u
meas tran c4 find v(code4) at=3.35u
meas tran c5 find v(code5) at=3.35u
meas tran c6 find v(code6) at=3.35u
meas tran c7 find v(code7) at=3.35u
meas tran c8 find v(code8) at=3.35u
meas tran c9 find v(code9) at=3.35u
let code = (c0 gt half_rail) + 2*(c1 gt half_rail) + 4*(c2 gt half_rail) + 8*(c3 gt half_rail)
let code = code + 16*(c4 gt half_rail) + 32*(c5 gt half_rail) + 64*(c6 gt half_rail) + 128*(c7 gt half_rail)
let code = code + 256*(c8 gt half_rail) + 512*(c9 gt half_rail)

* column swing from the averages over both windows, less 35 ns of settling at their start
meas tran col_signal avg v(col) from=645n to=1805n
meas tran col_reset avg v(col) from=2125n to=3285n
let swing_mv = (col_reset - col_signal)*1e3
let code_error_lsb = code - 8 - 2.0*swing_mv

* reset level of vg at the moment drst falls, before the switch opens
meas tran vg_at_drst find v(xcol.vg) when v(drst)=v(half) fall=1
meas tran vbias_at_drst find v(xcol.vbias) when v(drst)=v(half) fall=1
let vg_reset_residue_mv = (vg_at_drst - vbias_at_drst)*1e3

* both supplies over the pixel row, references included
let vdd_level = v(vdd)[0]
let vddpix_level = v(vddpix)[0]
let vrst_level = v(vrst)[0]
meas tran core_current avg i(vvdd) from=310n to=3310n
meas tran pixel_current avg i(vvddpix) from=310n to=3310n
meas tran reset_current avg i(vvrst) from=310n to=3310n
let core_uw = -core_current*vdd_level*1e6
let pixel_uw = -(pixel_current*vddpix_level + reset_current*vrst_level)*1e6
let total_uw = core_uw + pixel_uw
print code swing_mv code_error_lsb vg_reset_residue_mv core_uw pixel_uw total_uw

* test row: code after its reset window, row start at cycle 150 = 3310 ns
meas tran t0 find v(code0) at=6.35u
meas tran t1 find v(code1) at=6.35u
meas tran t2 find v(code2) at=6.35u
meas tran t3 find v(code3) at=6.35u
meas tran t4 find v(code4) at=6.35u
meas tran t5 find v(code5) at=6.35u
meas tran t6 find v(code6) at=6.35u
meas tran t7 find v(code7) at=6.35u
meas tran t8 find v(code8) at=6.35u
meas tran t9 find v(code9) at=6.35u
let test_code = (t0 gt half_rail) + 2*(t1 gt half_rail) + 4*(t2 gt half_rail) + 8*(t3 gt half_rail)
let test_code = test_code + 16*(t4 gt half_rail) + 32*(t5 gt half_rail) + 64*(t6 gt half_rail) + 128*(t7 gt half_rail)
let test_code = test_code + 256*(t8 gt half_rail) + 512*(t9 gt half_rail)

* column's and tester's steps between the windows, and the gain through the test input
meas tran test_col_signal avg v(col) from=3645n to=4805n
meas tran test_col_reset avg v(col) from=5125n to=6285n
meas tran vtest_signal avg v(vtest) from=3645n to=4805n
meas tran vtest_reset avg v(vtest) from=5125n to=6285n
let test_column_step_mv = (test_col_reset - test_col_signal)*1e3
let vtest_step_mv = (vtest_reset - vtest_signal)*1e3
let test_gain = (test_code - 8)/vtest_step_mv

* currents in the test row's signal window: the tester's, and the channel current of the sink's output
* cascode, which carries all of the sink's current except its drain junction's leakage
meas tran tester_current avg i(vtester) from=3645n to=4805n
meas tran sink_current avg @n.xcol.xsink.xm3.nsg13_hv_nmos[ids] from=3645n to=4805n
let tester_current_na = -tester_current*1e9
let sink_current_na = sink_current*1e9
print test_code test_column_step_mv vtest_step_mv test_gain sink_current_na tester_current_na
.endc
