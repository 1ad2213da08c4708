current_design column_ctrl

# clocks
create_clock -name clk -period 20.0 [get_ports clk]

# The ring is timed at the highest rate that a saturated pixel drives it to.
# The power run sets its own period, the typical mid-scale rate.
set ring_period 2.0
if {[info exists ::ring_period_ns]} { set ring_period $::ring_period_ns }
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]

# The prescaler carry clocks the upper ring count on its falling edge. Its
# clock is created only once the tree is built, because the tree builder
# stops on a clock created at a divider's own output.
set ring_clocks [get_clocks ring_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
    create_generated_clock -name ring_carry -source [get_ports ring_clk] -divide_by 4 \
        [get_pins -of_objects [get_nets {counter.low[1]}] -filter "direction == output"]
    set_propagated_clock [get_clocks ring_carry]
    set ring_clocks [get_clocks {ring_clk ring_carry}]
}

# eclipse flag
# The detector's flag clocks its own register through the signal window. It
# is timed as a clock of the row's period, and crosses to clk like the ring's
# results, read a clk cycle after the window closes.
if {[llength [get_ports -quiet eclipse]]} {
    create_clock -name eclipse -period 20.0 [get_ports eclipse]
    set_max_delay 20.0 -ignore_clock_latency -from [get_clocks eclipse] -to [get_clocks clk]
    set_false_path -hold -from [get_clocks eclipse] -to [get_clocks clk]
    set_max_delay 20.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks eclipse]
    set_false_path -hold -from [get_clocks clk] -to [get_clocks eclipse]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set data_inputs {}
foreach port [all_inputs -no_clocks] {
    if {![string match ph* [get_full_name $port]]} { lappend data_inputs $port }
}
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay -clock clk -max 4.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]

# The phase latch resolves within 5 ns of the strobe, and the phase register
# takes ph one clk edge after the strobe rises.
set_input_delay -clock clk -max 6.0 [get_ports ph*]
set_input_delay -clock clk -min 0.0 [get_ports ph*]

# five latch inputs on the strobe
set_load 0.020 [get_ports strobe]

# crossings from clk to the ring
# The counter's clear and gates and the strobe cross on purpose. Each changes
# at least a clk cycle ahead of the ring edges that it steers, or is itself
# the sampled event, which the latched phase resolves. The bound keeps each
# within one ring cycle.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk] -to $ring_clocks
set_false_path -hold -from [get_clocks clk] -to $ring_clocks

# The reset is released while the ring is stopped, because it clears vco_en,
# so it has a clk cycle to reach the ring's registers.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n] -to $ring_clocks

# crossings from the ring to clk
# The captures load at the first ring edges after the strobe and are read
# two clk edges after it rises, so one clk period bounds them.
set_max_delay 20.0 -ignore_clock_latency -from $ring_clocks -to [get_clocks clk]
set_false_path -hold -from $ring_clocks -to [get_clocks clk]
