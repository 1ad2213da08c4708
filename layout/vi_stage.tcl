source [file join [file dirname [info script]] draw.tcl]

# device sizes; the mirror devices are 8 um fingers, each a device of its own
set bare {viagate 0 set_y_to_guard 0.7}
set finger [magic::gencell_makecell sg13g2::sg13_lv_pmos w 8 l 1 guard 1 {*}$bare]
set loop_bias [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 8 guard 1 {*}$bare]
set enable [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.5 l 0.13 guard 1 {*}$bare]
set input [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 1 guard 1 {*}$bare]
set degeneration [magic::gencell_makecell sg13g2::rppd w 0.5 l 62 bar 0 guard 1]
set outlines [dict create]
foreach cell [list $finger $loop_bias $enable $input] {
    dict set outlines $cell [outline $cell]
}
load $degeneration -silent
set resistor_ring [property FIXED_BBOX]

load vi_stage -silent

# one row over a channel of tracks; feedback and output fingers in common
# centroid (o f o o f o), so the 1:2 ratio holds against a gradient
set row {
    loop_bias {drive vbp vdd vdd}
    enable    {drive en vdd vdd}
    input     {drive vg source vss}
    finger    {iout feedback vdd vdd}
    finger    {source feedback vdd vdd}
    finger    {iout feedback vdd vdd}
    finger    {iout feedback vdd vdd}
    finger    {source feedback vdd vdd}
    finger    {iout feedback vdd vdd}
}
set device_y 0.0
set x 2.0
set devices {}
set lowest 0.0
foreach {name nets_of} $row {
    set cell [set $name]
    lassign [dict get $outlines $cell bbox] left bottom right -
    set x [expr {$x - $left + 1.2}]
    lappend devices [list $cell $x $device_y $nets_of]
    place $cell $x $device_y
    set x [expr {$x + $right + 1.2}]
    set lowest [expr {min($lowest, $bottom)}]
}
set row_end $x

set nets {vss vdd vg vbp en drive feedback iout source}
set tracks [channel_tracks $nets [expr {$device_y + $lowest - 1.0}]]
set reach [dict create]
route_row $devices $tracks

# degeneration resistor on its side under the channel; its ends, which the
# generator brings up to metal2, and its guard ring rise to their tracks
set half_length [lindex $resistor_ring 3]
set head [expr {$half_length - 0.71}]
set resistor_y [expr {$device_y + $lowest - 1.0 - 0.8 * [llength $nets] - 2.0}]
set resistor_x [expr {$half_length + 1.0}]
box values 0 0 0 0
box position [um $resistor_x] [um $resistor_y]
getcell $degeneration 90 child 0 0
foreach end {-1 1} net {vss source} {
    set end_x [expr {$resistor_x + $end * $head}]
    set track [dict get $tracks $net]
    rect m2 [expr {$end_x - 0.15}] [expr {$resistor_y - 0.2}] [expr {$end_x + 0.15}] [expr {$track + 0.25}]
    square via2 $end_x $track 0.2
    track_reach $net $end_x
}
set tie_x [expr {$resistor_x - $head + 3.0}]
set ring_y [expr {$resistor_y + 0.81}]
rect m1 [expr {$tie_x - 0.3}] [expr {$ring_y - 0.15}] [expr {$tie_x + 0.3}] [expr {$ring_y + 0.15}]
square via1 $tie_x $ring_y 0.2
rect m2 [expr {$tie_x - 0.15}] [expr {$ring_y - 0.15}] [expr {$tie_x + 0.15}] [expr {[dict get $tracks vss] + 0.25}]
square via2 $tie_x [dict get $tracks vss] 0.2
track_reach vss $tie_x

# Magic writes no EXTBlock over an rppd, so it comes in as a read-only GDS
# cell, whose layers Magic copies unchanged
set folder [pwd]
set block_half [expr {$half_length - 0.3}]
exec $env(PYTHON_EXE) [file join [file dirname [info script]] marker.py] [file join $folder extblock.gds] \
    vi_stage_extblock 111 0 [expr {$resistor_x - $block_half}] [expr {$resistor_y - 0.43}] \
    [expr {$resistor_x + $block_half}] [expr {$resistor_y + 0.43}]
gds readonly true
gds read [file join $folder extblock.gds]
load vi_stage -silent
place vi_stage_extblock 0 0

# ports, in the schematic's order, at the left end of each track
foreach net $nets {track_reach $net 0.0}
draw_tracks $tracks
set n 1
foreach net {vg vbp en drive feedback iout vdd vss} {
    set y [dict get $tracks $net]
    pin $net m3 -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}] $n
    incr n
}

save_cell
