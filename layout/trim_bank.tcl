source [file join [file dirname [info script]] draw.tcl]

set bits 6
set unit 1.16
set rows 4
# columns by bit, symmetric about the array's centre; m holds bits 0 and 1
set order {5 4 5 3 5 4 5 2 m 5 4 5 3 5 4 5}
set mixed {0 1 1}
set pitch_x 3.36
# units of one bit share a metal5 plate at the MIM spacing, which keeps plate
# edges from under the vg strip; plates of two bits keep the metal5 spacing
set pitch_same 1.76
set pitch_apart 2.61

# unit cells: the contact fills the whole MIM, which is near its minimum size
set cap [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit cap_surround 0]
set bare {viagate 0 set_y_to_guard 0.7}
set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.45 guard 1 {*}$bare]
set hv_nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 guard 1 {*}$bare]
set lv_pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.6 l 0.13 guard 1 {*}$bare]
set lv_nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 guard 1 {*}$bare]
set hv_pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.3 l 1 guard 1 {*}$bare]
set outlines [dict create]
foreach cell [list $switch $hv_nmos $lv_pmos $lv_nmos $hv_pmos] {
    dict set outlines $cell [outline $cell]
}

load trim_bank -silent
set bottom [expr {$unit / 2.0 + 0.6}]
set plate 0.82
set count [dict create]
set exits {}
set strips {}

# capacitor array: each column's bottom plates on one metal5 plate a bit, its
# top plates on one metal6 strip up to a bar on top; the vias to metal4 lie
# below the array, because via4 under a MIM is illegal
set exit_y [expr {-$unit / 2.0 - 0.92}]
set top 0.0
set c 0
foreach bit $order {
    set x [expr {$c * $pitch_x}]
    incr c
    set units [expr {$bit eq "m" ? $mixed : [lrepeat $rows $bit]}]
    set y 0.0
    set previous ""
    set plates {}
    foreach this $units {
        if {$previous ne ""} {
            set y [expr {$y + ($this eq $previous ? $pitch_same : $pitch_apart)}]
        }
        place $cap $x $y
        dict incr count $this
        if {$this eq $previous} {
            lset plates end 2 $y
        } else {
            lappend plates [list $this $y $y]
        }
        set previous $this
    }
    set top [expr {max($top, $y)}]
    foreach plate_of $plates {
        lassign $plate_of this low high
        rect m5 [expr {$x - $bottom}] [expr {$low - $bottom}] [expr {$x + $bottom}] [expr {$high + $bottom}]
    }
    lappend strips $x
    rect m5 [expr {$x - 0.2}] [expr {$exit_y - 0.2}] [expr {$x + 0.2}] [expr {-$bottom}]
    square via4 $x $exit_y 0.2
    lappend exits [list $x [lindex $units 0] $exit_y]
    if {$bit eq "m"} {
        # the upper bit leaves in the right gap
        lassign [lindex $plates 1] this low
        set wire [expr {$x + $bottom + 0.5}]
        rect m5 [expr {$x + $bottom}] [expr {$low - 0.15}] [expr {$wire + 0.15}] [expr {$low + 0.15}]
        rect m5 [expr {$wire - 0.15}] [expr {$exit_y - 0.2}] [expr {$wire + 0.15}] [expr {$low + 0.15}]
        square via4 $wire $exit_y 0.2
        lappend exits [list $wire $this $exit_y]
    }
}
foreach x $strips {
    rect m6 [expr {$x - $plate}] [expr {-$plate}] [expr {$x + $plate}] [expr {$top + $bottom + 0.3}]
}
for {set bit 0} {$bit < $bits} {incr bit} {
    if {[dict get $count $bit] != 1 << $bit} {
        error "bit $bit holds [dict get $count $bit] units"
    }
}
set right [expr {([llength $order] - 1) * $pitch_x}]
set bar [expr {$top + $bottom + 0.3}]
rect m6 [expr {-$plate}] $bar [expr {$right + $plate}] [expr {$bar + 1.64}]

# one slice a bit under the array: level shifter and the two switches in a
# row over their own channel; the shared nets meet metal4 buses on the right
set nets {vss vdd vddpix col trim in_b to_col to_vss plate}
set buses {vss vdd vddpix col}
set bus_x [expr {$right + 4.0}]
set slice_pitch [expr {5.5 + 0.8 * [llength $nets]}]
set device_y [expr {$exit_y - 4.5}]
set row {
    lv_nmos {in_b trim vss vss}
    lv_pmos {in_b trim vdd vdd}
    hv_nmos {to_vss trim vss vss}
    hv_pmos {to_vss to_col vddpix vddpix}
    hv_pmos {to_col to_vss vddpix vddpix}
    hv_nmos {to_col in_b vss vss}
    switch  {col to_col plate vss}
    switch  {plate to_vss vss vss}
}
for {set bit 0} {$bit < $bits} {incr bit} {
    set y [expr {$device_y - $bit * $slice_pitch}]
    set tracks [dict create]
    set track_y [expr {$y - 3.0}]
    foreach net $nets {
        dict set tracks $net $track_y
        set track_y [expr {$track_y - 0.8}]
    }
    set reach [dict create]
    set x 2.0
    set devices {}
    foreach {name nets_of} $row {
        set cell [set $name]
        lassign [dict get $outlines $cell bbox] left - far -
        set x [expr {$x - $left + 1.2}]
        set named {}
        foreach net $nets_of {
            lappend named [expr {$net in $buses ? $net : "$net$bit"}]
        }
        lappend devices [list $cell $x $y $named]
        place $cell $x $y
        set x [expr {$x + $far + 1.2}]
    }
    set named [dict create]
    dict for {net track} $tracks {
        dict set named [expr {$net in $buses ? $net : "$net$bit"}] $track
    }
    route_row $devices $named
    foreach exit $exits {
        lassign $exit x lead
        if {$lead != $bit} continue
        set track [dict get $named plate$bit]
        rect m4 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$exit_y + 0.2}]
        square via3 $x $track 0.3
        track_reach plate$bit $x
    }
    foreach net $buses {
        set x [expr {$bus_x + [lsearch $buses $net] * 1.2}]
        square via3 $x [dict get $named $net] 0.3
        track_reach $net $x
    }
    track_reach trim$bit 0.0
    draw_tracks $named
    pin trim$bit m3 -0.2 [expr {[dict get $named trim$bit] - 0.2}] 0.2 [expr {[dict get $named trim$bit] + 0.2}] [expr {$bit + 3}]
    set last [dict get $named plate$bit]
}

# buses and ports, in the schematic's order
set low [expr {$last - 0.5}]
foreach net $buses {
    set x [expr {$bus_x + [lsearch $buses $net] * 1.2}]
    rect m4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {$device_y - 2.0}]
}
set x [expr {$bus_x + 3 * 1.2}]
pin col m4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {$low + 0.6}] 1
pin vg m6 [expr {-$plate}] $bar [expr {$right + $plate}] [expr {$bar + 1.64}] 2
foreach net {vdd vddpix vss} index {9 10 11} {
    set x [expr {$bus_x + [lsearch $buses $net] * 1.2}]
    pin $net m4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {$low + 0.6}] $index
}

save_cell
