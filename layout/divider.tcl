source [file join [file dirname [info script]] draw.tcl]

set input_units 22
set ground_units 52
set columns 10
set rows 8
set unit 2.85
set pitch 4.65

# unit cells
set bare {viagate 0 set_y_to_guard 0.7}
set cap [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
set hv_nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 guard 1 {*}$bare]
set lv_pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.6 l 0.13 guard 1 {*}$bare]
set lv_nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 guard 1 {*}$bare]
set hv_pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.3 l 1 guard 1 {*}$bare]
set outlines [dict create]
foreach cell [list $hv_nmos $lv_pmos $lv_nmos $hv_pmos] {
    dict set outlines $cell [outline $cell]
}

load divider -silent
set plate [expr {$unit / 2.0 - 0.2}]
set bottom [expr {$unit / 2.0 + 0.6}]

# common-centroid map, point-symmetric about the array's centre: the spare
# places end the middle row beside the ring and are dummies too
set places [expr {$columns * $rows}]
set spares [expr {$places - $input_units - $ground_units}]
set half [expr {$places / 2}]
set kind [dict create]
set spare_row [expr {($rows - 1) / 2}]
set k 0
set used [expr {$half - $spares / 2}]
for {set n 0} {$n < $half} {incr n} {
    set r [expr {$n / $columns}]
    set c [expr {$n % $columns}]
    if {$r == $spare_row && $c < $spares / 2} {
        set type d
    } else {
        set type [expr {($k + 1) * $input_units / 2 / $used > $k * $input_units / 2 / $used ? "i" : "g"}]
        incr k
    }
    dict set kind [expr {$c + 1}],[expr {$r + 1}] $type
    dict set kind [expr {$columns - $c}],[expr {$rows - $r}] $type
}
# dummies on col in the bottom and top rows and on vss at the sides, so that
# the edge units' coupling to them splits as the coupling inside the array
# does and the ratio keeps to the schematic's
for {set c 0} {$c <= $columns + 1} {incr c} {
    for {set r 0} {$r <= $rows + 1} {incr r} {
        if {![dict exists $kind $c,$r]} {
            dict set kind $c,$r [expr {$r == 0 || $r == $rows + 1 ? "c" : "d"}]
        }
    }
}
set counts [dict create i 0 g 0 d 0 c 0]
dict for {place type} $kind {dict incr counts $type}
if {[dict get $counts i] != $input_units || [dict get $counts g] != $ground_units} {
    error "map holds [dict get $counts i] input and [dict get $counts g] ground units"
}

# capacitor array: rows of units with a channel between rows for the bottom
# plates' metal5 wires, the col wire of each row above it and the vss wire
# below it, so that no tab crosses a wire; vias to metal4 only beyond the
# array, because via4 under a MIM is illegal
set row_pitch [expr {$pitch + 0.9}]
set right [expr {($columns + 1) * $pitch}]
set top [expr {($rows + 1) * $row_pitch}]
set input_bus [expr {-$bottom - 1.5}]
set ground_bus [expr {$right + $bottom + 1.5}]
dict for {place type} $kind {
    lassign [split $place ,] c r
    set x [expr {$c * $pitch}]
    set y [expr {$r * $row_pitch}]
    place $cap $x $y
    if {$type in {i c}} {
        rect m5 [expr {$x - 0.5}] [expr {$y + $bottom}] [expr {$x + 0.5}] [expr {$y + $bottom + 0.3}]
    } else {
        rect m5 [expr {$x - 0.5}] [expr {$y - $bottom - 0.3}] [expr {$x + 0.5}] [expr {$y - $bottom}]
    }
    if {$type in {i g}} {
        square via6 $x $y 2.0
        continue
    }
    # dummies join their neighbours' top plates
    foreach {dc dr} {1 0 0 1} {
        set neighbour [expr {$c + $dc}],[expr {$r + $dr}]
        if {[dict exists $kind $neighbour] && [dict get $kind $neighbour] eq $type} {
            rect m6 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $dc * $pitch + $plate}] [expr {$y + $dr * $row_pitch + $plate}]
        }
    }
}
for {set r 0} {$r <= $rows + 1} {incr r} {
    set y [expr {$r * $row_pitch + $bottom + 0.3}]
    rect m5 [expr {$input_bus - 0.25}] $y [expr {$right + 0.5}] [expr {$y + 0.3}]
    square via4 $input_bus [expr {$y + 0.15}] 0.2
    if {$r >= 1 && $r <= $rows} {
        set y [expr {$r * $row_pitch - $bottom - 0.3}]
        rect m5 [expr {-$bottom}] [expr {$y - 0.3}] [expr {$ground_bus + 0.25}] $y
        square via4 $ground_bus [expr {$y - 0.15}] 0.2
    }
}

# each group of dummies ties its top plates to its bottom plates outside
foreach {c r side} [list 0 0 -1 0 [expr {$rows + 1}] -1 0 1 -1 [expr {$columns + 1}] 1 1] {
    set x [expr {$c * $pitch + $side * $bottom}]
    set y [expr {$r * $row_pitch}]
    rect m5 $x [expr {$y - 1.0}] [expr {$x + $side * 1.7}] [expr {$y + 1.0}]
    rect m6 [expr {$x - $side * ($bottom - $plate)}] [expr {$y - $plate}] [expr {$x + $side * 1.7}] [expr {$y + $plate}]
    square via5 [expr {$x + $side * 0.9}] $y 0.9
}

# top plates: vg rows on metal7 and a spine down to the channel
for {set r 1} {$r <= $rows} {incr r} {
    set y [expr {$r * $row_pitch}]
    rect m7 [expr {$pitch - $plate}] [expr {$y - $plate}] [expr {$columns * $pitch + $plate}] [expr {$y + $plate}]
}

# switch and level shifter in one row under the array, over a channel of tracks
set device_y [expr {-$bottom - 5.0}]
set nets {vss vdd vddpix drst in_b gate gate_b vbias vg}
set tracks [dict create]
set track_y [expr {$device_y - 3.0}]
foreach net $nets {
    dict set tracks $net $track_y
    set track_y [expr {$track_y - 0.8}]
}
set reach [dict create]
set row {
    lv_nmos {in_b drst vss vss}
    lv_pmos {in_b drst vdd vdd}
    hv_nmos {gate_b drst vss vss}
    hv_pmos {gate_b gate vddpix vddpix}
    hv_pmos {gate gate_b vddpix vddpix}
    hv_nmos {gate in_b vss vss}
    hv_nmos {vbias gate vg vss}
}
set x 2.0
set devices {}
foreach {name nets_of} $row {
    set cell [set $name]
    lassign [dict get $outlines $cell bbox] left - right -
    set x [expr {$x - $left + 1.2}]
    lappend devices [list $cell $x $device_y $nets_of]
    place $cell $x $device_y
    set x [expr {$x + $right + 1.2}]
}
route_row $devices $tracks

set spine [expr {$pitch * ($columns / 2)}]
set vg_y [dict get $tracks vg]
rect m7 [expr {$spine - $plate}] [expr {$vg_y - 1.0}] [expr {$spine + $plate}] [expr {$rows * $row_pitch}]
stack $spine $vg_y 3 7
track_reach vg $spine
track_reach vss $ground_bus
set vss_y [dict get $tracks vss]
rect m4 [expr {$input_bus - 0.3}] [expr {$vg_y - 1.5}] [expr {$input_bus + 0.3}] [expr {$top + $bottom + 0.6}]
rect m4 [expr {$ground_bus - 0.3}] [expr {$vss_y - 0.3}] [expr {$ground_bus + 0.3}] [expr {($rows + 1) * $row_pitch - $bottom - 0.3}]
stack $input_bus [expr {$vg_y - 1.2}] 3 4
stack $ground_bus $vss_y 3 4
foreach net {vdd vddpix drst vbias} {track_reach $net 0.0}
draw_tracks $tracks

# ports, in the schematic's order
set low [expr {$vg_y - 1.5}]
pin col m3 [expr {$input_bus - 0.3}] $low [expr {$input_bus + 0.3}] [expr {$low + 0.6}] 1
pin vg m3 [expr {$spine - 0.2}] [expr {$vg_y - 0.2}] [expr {$spine + 0.2}] [expr {$vg_y + 0.2}] 2
set n 3
foreach net {vbias drst vdd vddpix vss} {
    set y [dict get $tracks $net]
    set x [expr {$net eq "vss" ? $ground_bus : 0.0}]
    pin $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $n
    incr n
}

save_cell
