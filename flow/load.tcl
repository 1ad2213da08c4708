read_liberty $::env(COLUMN_LIBERTY)
read_verilog $::env(COLUMN_RESULTS)/6_final.v
link_design column_ctrl
set ::clock_tree_built 1
read_sdc $::env(COLUMN_SDC)
read_spef $::env(COLUMN_RESULTS)/6_final.spef
