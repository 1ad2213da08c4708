# a row of 3 us, the ring at its typical mid-scale rate all row
set row_ns 3000.0
set ring_mhz 126.0
set ::ring_period_ns [expr {1000.0 / $ring_mhz}]

source [file join [file dirname [info script]] load.tcl]
set prefix $::env(COLUMN_REPORTS)

# The eclipse flag is a clock for timing only. It rises in few rows, so it
# goes back to a data input that does not switch.
if {[llength [get_clocks -quiet eclipse]]} {
    delete_clock [get_clocks eclipse]
}

set ring_edges [expr {$ring_mhz * $row_ns / 1000.0}]

# rising edges a row at each clock gate's output, from the logic testbench's
# count; the setup gate takes a trim write every row
set clk_gates {
    row_gate.gate        150
    row_upper_gate.gate  19
    event_gate.gate      22
    control_gate.gate    6
    strobe_gate.gate     12
    ring_gates_gate.gate 12
    setup_gate.gate      2
    phase_gate.gate      4
    start_gate.gate      2
    signal_gate.gate     1
    diff_gate.gate       1
}

# ring gates: counting 128 and capturing 12 of the 150 clk cycles, one
# capture edge of each kind a strobe
set ring_gates [dict create \
    counter.count_gate.gate   [expr {$ring_edges * 128.0 / 150.0}] \
    counter.capture_gate.gate [expr {$ring_edges * 12.0 / 150.0}] \
    counter.rise_gate.gate    4 \
    counter.fall_gate.gate    4]

set gates [dict merge $clk_gates $ring_gates]
foreach cell [get_cells -filter "ref_name == sg13g2_lgcp_1"] {
    if {![dict exists $gates [get_full_name $cell]]} {
        error "clock gate [get_full_name $cell] has no activity"
    }
}

# activities in transitions a ns
proc density {edges} { return [expr {2.0 * $edges / $::row_ns}] }

set_power_activity -input -density 0.0
set_power_activity -input_ports [get_ports row_start] -density [density 1]
set_power_activity -input_ports [get_ports ph*] -density [density 4] -duty 0.5
dict for {gate edges} $gates {
    set_power_activity -pins [get_pins $gate/GCLK] -density [density $edges] -duty 0.5
}

# the prescaler carry, a quarter of the counted edges
set carry [get_pins -of_objects [get_nets {counter.low[1]}] -filter "direction == output"]
set_power_activity -pins $carry -density [density [expr {[dict get $ring_gates counter.count_gate.gate] / 4.0}]] -duty 0.5

report_power -digits 6 > $prefix.power.rpt
