proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values 0 0 0 0
    box position [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
}

# terminal positions and outline of a generated cell, in its own coordinates
proc outline {cell} {
    load $cell -silent
    box values 0 0 0 0
    set result [dict create]
    foreach terminal {D S G B} {
        findlabel $terminal
        dict set result $terminal [lrange [box values] 0 1]
    }
    select top cell
    dict set result bbox [box values]
    dict set result ring [property FIXED_BBOX]
    return $result
}

# via stack from metal n up to metal m, centred on x y
proc stack {x y from to} {
    set vias {0 0.2 0.2 0.3 0.3 0.9 2.0}
    set metals {0 0.4 0.4 0.6 0.6 0.6 1.7 2.2}
    for {set layer $from} {$layer < $to} {incr layer} {
        square via$layer $x $y [lindex $vias $layer]
        square m[expr {$layer + 1}] $x $y [lindex $metals [expr {$layer + 1}]]
    }
}

# a transistor row above a channel of metal3 tracks: each terminal drops on
# metal2 to the track of its net, drain to the left of the device and source
# to the right, so that no drop passes the gate; metal1 patches bring the
# generator's contacts to the minimum area
proc route_row {devices tracks} {
    foreach device $devices {
        lassign $device cell x y nets
        set shape [outline_of $cell]
        lassign [dict get $shape bbox] left - right -
        lassign [dict get $shape ring] ring_left ring_bottom
        set gate_y [expr {-abs([lindex [dict get $shape G] 1])}]
        set via_y [expr {$ring_bottom + 0.39}]
        set low [expr {$via_y - 0.13}]
        set high [expr {$gate_y + 0.08}]
        rect m1 [expr {$x - 0.15}] [expr {$y + $low}] [expr {$x + 0.15}] [expr {$y + $high}]
        rect m1 [expr {$x - 0.15}] [expr {$y - $high}] [expr {$x + 0.15}] [expr {$y - $low}]
        square via1 $x [expr {$y + $via_y}] 0.2
        foreach terminal {D S} side {-1 1} {
            set pad_x [expr {$x + [lindex [dict get $shape $terminal] 0]}]
            rect m1 [expr {$pad_x - 0.15}] [expr {$y - 0.105}] [expr {$pad_x + 0.15}] [expr {$y + 0.105}]
            rect m1 [expr {$pad_x + $side * 0.075}] [expr {$y - 0.3}] [expr {$pad_x + $side * 0.25}] [expr {$y + 0.3}]
        }
        set drops [list \
            D [expr {$x + $left - 0.3}] $y \
            G $x [expr {$y + $via_y + 0.05}] \
            S [expr {$x + $right + 0.3}] $y \
            B [expr {$x + $left - 0.9}] $y]
        foreach {terminal drop_x drop_y} $drops net $nets {
            set track_y [dict get $tracks $net]
            switch $terminal {
                D { rect m2 [expr {$drop_x - 0.15}] [expr {$y - 0.1}] [expr {$x + [lindex [dict get $shape D] 0]}] [expr {$y + 0.1}] }
                S { rect m2 [expr {$x + [lindex [dict get $shape S] 0]}] [expr {$y - 0.1}] [expr {$drop_x + 0.15}] [expr {$y + 0.1}] }
                B {
                    rect m1 [expr {$drop_x - 0.15}] [expr {$y - 0.15}] [expr {$x + $ring_left + 0.08}] [expr {$y + 0.15}]
                    square via1 $drop_x $y 0.2
                }
            }
            set half [expr {$terminal eq "G" ? 0.1 : 0.15}]
            rect m2 [expr {$drop_x - $half}] [expr {$track_y - 0.25}] [expr {$drop_x + $half}] [expr {$drop_y + 0.1}]
            square via2 $drop_x $track_y 0.2
            track_reach $net $drop_x
        }
    }
}

proc outline_of {cell} {
    global outlines
    return [dict get $outlines $cell]
}

proc track_reach {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}

proc draw_tracks {tracks} {
    global reach
    dict for {net y} $tracks {
        lassign [dict get $reach $net] low high
        rect m3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
    }
}

# one channel track a net, 0.8 um apart, from the given height down
proc channel_tracks {nets top} {
    set tracks [dict create]
    set track_y $top
    foreach net $nets {
        dict set tracks $net $track_y
        set track_y [expr {$track_y - 0.8}]
    }
    return $tracks
}

proc save_cell {} {
    cellname delete (UNNAMED)
    select top cell
    writeall force
    quit -noprompt
}
