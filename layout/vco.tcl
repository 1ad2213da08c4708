source [file join [file dirname [info script]] draw.tcl]

# the stage and the ring as drawn by their own scripts
addpath ../vi_stage
addpath ../ring_core

proc ports_of {cell names} {
    load $cell -silent
    box values 0 0 0 0
    set result [dict create]
    foreach name $names {
        findlabel $name
        lassign [box values] x0 y0 x1 y1
        dict set result $name [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    select top cell
    dict set result bbox [box values]
    return $result
}

set stage [ports_of vi_stage {vg vbp en drive feedback iout vdd vss}]
set ring [ports_of ring_core {iout en ring0 ring1 ring2 ring3 ring4 ring_clk vdd vss}]

# the ring above the stage; the pins that join lie on their left edges
load vco -silent
set ring_bottom [lindex [dict get $ring bbox] 1]
set stage_top [lindex [dict get $stage bbox] 3]
set stage_y [expr {$ring_bottom - $stage_top - 3.0}]
place ring_core 0 0
place vi_stage 0 $stage_y

proc pin_y {ports name offset} {
    return [expr {[lindex [dict get $ports $name] 1] + $offset}]
}

# joins on metal4 left of both cells, each on its own column; metal3 stubs
# reach from the pins to their column
set column -1.0
foreach {from to} {drive feedback iout iout en en vdd vdd vss vss} {
    set low [pin_y $stage $from $stage_y]
    set high [expr {$from eq "drive" ? [pin_y $stage $to $stage_y] : [pin_y $ring $to 0.0]}]
    foreach y [list $low $high] {
        rect m3 [expr {$column - 0.3}] [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]
        square via3 $column $y 0.3
    }
    rect m4 [expr {$column - 0.3}] [expr {min($low, $high) - 0.3}] [expr {$column + 0.3}] [expr {max($low, $high) + 0.3}]
    set column [expr {$column - 1.2}]
}

# ports, in the schematic's order, over the cells' own pins
set n 1
foreach net {vg vbp en ring0 ring1 ring2 ring3 ring4 ring_clk vdd vss} {
    if {$net in {vg vbp}} {
        set x [lindex [dict get $stage $net] 0]
        set y [pin_y $stage $net $stage_y]
    } else {
        set x [lindex [dict get $ring $net] 0]
        set y [pin_y $ring $net 0.0]
    }
    pin $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $n
    incr n
}

# only the top cell is written, because writing the cells below again
# changed their scale
cellname delete (UNNAMED)
select top cell
save vco
quit -noprompt
