* column: one row of the whole column with the logic co-simulated, then one row in test mode

.include $ROOT/benches/column_row.inc
.include $ROOT/benches/column_row.ctl

.control
* test mode: sink off, pixel lines low, tester drives the lower level first; the row is cut once the
* higher level has settled, since only the step and the switch's current are taken from it
alterparam testmode = 1
reset
tran 50p 2.4u 0 50p
meas tran test_signal avg v(col) from=645n to=1805n
meas tran test_reset avg v(col) from=2100n to=2390n
meas tran vtest_low_level avg v(vtest) from=645n to=1805n
meas tran vtest_high_level avg v(vtest) from=2100n to=2390n
meas tran test_current avg i(vtester) from=2100n to=2390n
let test_sink_na = abs(test_current)*1e9
let test_step_ratio = (test_reset - test_signal)/(vtest_high_level - vtest_low_level)
print test_sink_na test_step_ratio
.endc
