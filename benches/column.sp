* column: one row of the whole column with the logic co-simulated, then one row in test mode

.include $ROOT/benches/column_row.inc
.include $ROOT/benches/column_row.ctl

.control
* test mode: sink off, pixel lines low, tester drives the lower level first
alterparam testmode = 1
reset
tran 50p 3.36u 0 50p
meas tran test_signal avg v(col) from=645n to=1805n
meas tran test_reset avg v(col) from=2125n to=3285n
meas tran vtest_low_level avg v(vtest) from=645n to=1805n
meas tran vtest_high_level avg v(vtest) from=2125n to=3285n
meas tran test_current avg i(vtester) from=2125n to=3285n
meas tran t0 find v(code0) at=3.35u
meas tran t1 find v(code1) at=3.35u
meas tran t2 find v(code2) at=3.35u
meas tran t3 find v(code3) at=3.35u
meas tran t4 find v(code4) at=3.35u
meas tran t5 find v(code5) at=3.35u
meas tran t6 find v(code6) at=3.35u
meas tran t7 find v(code7) at=3.35u
meas tran t8 find v(code8) at=3.35u
meas tran t9 find v(code9) at=3.35u
let test_code = (t0 gt half_rail) + 2*(t1 gt half_rail) + 4*(t2 gt half_rail) + 8*(t3 gt half_rail)
let test_code = test_code + 16*(t4 gt half_rail) + 32*(t5 gt half_rail) + 64*(t6 gt half_rail) + 128*(t7 gt half_rail)
let test_code = test_code + 256*(t8 gt half_rail) + 512*(t9 gt half_rail)
let test_sink_na = abs(test_current)*1e9
let test_step_ratio = (test_reset - test_signal)/(vtest_high_level - vtest_low_level)
print test_code test_sink_na test_step_ratio
.endc
