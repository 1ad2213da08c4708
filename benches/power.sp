* power: both supplies of the whole column over one mid-scale row

.include $ROOT/benches/column_row.inc
.include $ROOT/benches/column_row.ctl
