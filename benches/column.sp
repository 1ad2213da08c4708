* column: one row of the whole column with the logic co-simulated

.include $ROOT/benches/column_row.inc
.include $ROOT/benches/column_row.ctl
