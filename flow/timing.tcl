source [file join [file dirname [info script]] load.tcl]
set prefix $::env(COLUMN_REPORTS)
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

check_setup -verbose > $prefix.setup.rpt
report_worst_slack -max -digits 4 > $prefix.slack.rpt
report_worst_slack -min -digits 4 >> $prefix.slack.rpt
report_clock_latency -clock ring_clk -digits 4 > $prefix.latency.rpt
report_checks -path_delay max -to [get_ports strobe] -format json > $prefix.strobe.json
report_checks -path_delay max -group_path_count 5 -digits 3 > $prefix.paths.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 >> $prefix.paths.rpt
