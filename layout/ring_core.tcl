source [file join [file dirname [info script]] draw.tcl]

# device sizes as in the schematic: type, width, length and the side of the
# generator's gate contact; the others get straight poly drawn here
set sizes {
    inverter_p {pmos 1 0.13 none}
    inverter_n {nmos 0.5 0.13 none}
    starve_p   {pmos 4 1 top}
    starve_n   {nmos 2 1 bottom}
    reset      {nmos 0.3 0.13 bottom}
    buffer_p   {pmos 1.2 0.13 none}
    buffer_n   {nmos 0.6 0.13 none}
    output_p   {pmos 1 0.13 none}
    output_n   {nmos 0.5 0.13 none}
    pdiode     {pmos 2 1 top}
    copy       {nmos 1 1 bottom}
    diode      {nmos 2 1 bottom}
    disable_p  {pmos 0.5 0.13 none}
    disable_n  {nmos 0.3 0.13 none}
}
set stages 5

# generated devices without guard rings; the ring shares tap strips
set cells [dict create]
dict for {name size} $sizes {
    lassign $size type width length contact
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $width l $length \
        guard 0 viagate 0 viasrc 0 viadrn 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]]
    load $cell -silent
    box values 0 0 0 0
    findlabel D
    lassign [box values] drain_x centre_y
    findlabel S
    set source_x [lindex [box values] 0]
    dict set cells $name [list $cell [expr {($drain_x + $source_x) / 2.0}] $centre_y]
}

load ring_core -silent

# rows: the n row hangs below y = 0 and the p row stands on the channel
set channel 2.55
set gap 0.25
set tracks {0.4 1.0 1.6 2.2}
set local_y 0.35
set iout_y -2.55
set ptap_y -3.4
set vbpr_y [expr {$channel + 4.55}]
set ntap_y [expr {$channel + 5.2}]

proc size_of {name part} {
    global sizes
    lassign [dict get $sizes $name] type width length contact
    return [dict get [dict create type $type width $width length $length contact $contact] $part]
}

# places a device with its diffusion at x, against the channel, and returns
# the x of its left and right contacts
proc device {name x} {
    global cells channel
    lassign [dict get $cells $name] cell offset_x offset_y
    set width [size_of $name width]
    if {[size_of $name type] eq "nmos"} {
        set y [expr {-$width / 2.0}]
    } else {
        set y [expr {$channel + $width / 2.0}]
    }
    place $cell [expr {$x - $offset_x}] [expr {$y - $offset_y}]
    set reach [expr {[size_of $name length] / 2.0 + 0.19}]
    return [list [expr {$x - $reach}] [expr {$x + $reach}]]
}

# metal1 over a contact, and the contact's span in y
proc contact_span {name} {
    global channel
    set width [size_of $name width]
    if {[size_of $name type] eq "nmos"} {
        return [list [expr {-$width + 0.07}] -0.07]
    }
    return [list [expr {$channel + 0.07}] [expr {$channel + $width - 0.07}]]
}

proc contact_metal {name x} {
    lassign [contact_span $name] low high
    rect m1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# a supply drop from a contact to its tap strip; beside a gate contact of a
# long device it keeps to the outer edge of the diffusion
proc drop {name x {side 0}} {
    global ptap_y ntap_y
    lassign [contact_span $name] low high
    contact_metal $name $x
    if {$side == 0} {
        set left [expr {$x - 0.1}]
        set right [expr {$x + 0.1}]
    } else {
        set left [expr {$side > 0 ? $x - 0.01 : $x - 0.17}]
        set right [expr {$left + 0.18}]
    }
    if {[size_of $name type] eq "nmos"} {
        rect m1 $left $ptap_y $right $high
    } else {
        rect m1 $left $low $right $ntap_y
    }
}

# metal1 between two neighbouring contacts of one net
proc bridge {left_name left_x right_name right_x} {
    lassign [contact_span $left_name] low_a high_a
    lassign [contact_span $right_name] low_b high_b
    rect m1 $left_x [expr {max($low_a, $low_b)}] $right_x [expr {min($high_a, $high_b)}]
    contact_metal $left_name $left_x
    contact_metal $right_name $right_x
}

# straight poly from the n gate to the p gate
proc gate_strip {x length} {
    global channel
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] 0 [expr {$x + $half}] $channel
}

# poly contact at x y, joined to the gate strip at gate_x
proc gate_contact {gate_x x y} {
    rect poly [expr {min($gate_x, $x)}] [expr {$y - 0.15}] [expr {max($gate_x, $x)}] [expr {$y + 0.15}]
    square poly $x $y 0.3
    square pc $x $y 0.16
    square m1 $x $y 0.3
}

proc via1_at {x y} {
    square m1 $x $y 0.3
    square via1 $x $y 0.2
    square m2 $x $y 0.3
}

proc via2_at {x y} {
    square m2 $x $y 0.38
    square via2 $x $y 0.2
    square m3 $x $y 0.38
}

# output drains: metal2 from the n drain to the p drain, under the ring
# nodes' metal3, with the port on metal3 over the p drain
proc output_rail {n_name p_name x} {
    global channel
    set n_y [expr {-[size_of $n_name width] / 2.0}]
    set p_y [expr {$channel + [size_of $p_name width] / 2.0}]
    contact_metal $n_name $x
    contact_metal $p_name $x
    via1_at $x $n_y
    via1_at $x $p_y
    rect m2 [expr {$x - 0.15}] $n_y [expr {$x + 0.15}] $p_y
    via2_at $x $p_y
    return [list $x $p_y]
}

proc long_contact_via {name x y} {
    # gate contact of a long device, taken to a bus on metal2
    set contact_y [expr {[size_of $name type] eq "nmos" ? -[size_of $name width] - 0.22 : $::channel + [size_of $name width] + 0.22}]
    rect m1 [expr {$x - 0.15}] [expr {min($y, $contact_y)}] [expr {$x + 0.15}] [expr {max($y, $contact_y)}]
    via1_at $x $y
}

set step [expr {0.81 + $gap}]
set pins [dict create]

# bias: two diode units, the copy under the pmos diode, the enable inverter
set x 0.8
foreach unit {0 1} {
    set x [expr {$x + 0.84}]
    lassign [device diode $x] left right
    rect m1 [expr {$left - 0.17}] -2.3 [expr {$left + 0.01}] -0.07
    rect m1 [expr {$left - 0.17}] -2.3 [expr {$x - 0.3}] -2.14
    contact_metal diode $left
    long_contact_via diode $x $iout_y
    drop diode $right 1
    set x [expr {$x + 0.84 + $gap + 0.05}]
}
set x [expr {$x + 0.84}]
set copy_x $x
lassign [device copy $x] left right
device pdiode $x
contact_metal copy $left
contact_metal pdiode $left
rect m1 [expr {$left - 0.1}] [expr {-1 + 0.07}] [expr {$left + 0.1}] [expr {$channel + 1.93}]
long_contact_via copy $x $iout_y
drop copy $right 1
drop pdiode $right 1
rect m1 [expr {$left - 0.17}] $channel [expr {$left + 0.01}] [expr {$channel + 2.3}]
rect m1 [expr {$left - 0.17}] [expr {$channel + 2.14}] [expr {$x - 0.3}] [expr {$channel + 2.3}]
long_contact_via pdiode $x $vbpr_y
set x [expr {$x + 0.84 + $gap + 0.405}]

set disable_x $x
lassign [device disable_n $x] left right
device disable_p $x
gate_strip $x 0.13
gate_contact $x [expr {$x + 0.2}] [lindex $tracks 2]
via1_at [expr {$x + 0.2}] [lindex $tracks 2]
contact_metal disable_n $left
contact_metal disable_p $left
rect m1 [expr {$left - 0.1}] -0.23 [expr {$left + 0.1}] [expr {$channel + 0.43}]
via1_at $left [lindex $tracks 1]
via2_at $left [lindex $tracks 1]
set enable_b_x $left
drop disable_n $right
drop disable_p $right
set x [expr {$x + 0.405 + $gap}]
set ring_left $x

# enable input on metal2 to the left edge
rect m2 0 [expr {[lindex $tracks 2] - 0.1}] [expr {$disable_x + 0.2}] [expr {[lindex $tracks 2] + 0.1}]
dict set pins en [list 0 [lindex $tracks 2]]

# stages folded into one row, so that every ring node reaches the next
# stage within two slices: the slices hold stages 0 4 1 3 2
set order {0 4 1 3 2}
set pitch [expr {0.51 + 3 * $step + 0.81 + $gap + 1.68 + $gap}]
set inverter_x [dict create]
for {set place 0} {$place < $stages} {incr place} {
    set stage [lindex $order $place]
    set x0 [expr {$ring_left + $place * $pitch}]
    set output_x [expr {$x0 + 0.405}]
    set clock_x [expr {$output_x + 0.51}]
    set buffer_x [expr {$clock_x + $step}]
    set reset_x [expr {$buffer_x + $step}]
    set invert_x [expr {$reset_x + $step}]
    set starve_x [expr {$invert_x + 0.405 + $gap + 0.84}]
    dict set inverter_x $stage $invert_x

    # output and clock stages on one diffusion around their supply
    # contact, gates joined by a poly bar
    lassign [device output_n $output_x] ring_x output_supply
    device output_p $output_x
    lassign [device output_n $clock_x] - clock_drain
    device output_p $clock_x
    gate_strip $output_x 0.13
    gate_strip $clock_x 0.13
    rect poly $output_x [expr {$local_y - 0.15}] $clock_x [expr {$local_y + 0.15}]
    set bar_x [expr {($output_x + $clock_x) / 2.0}]
    gate_contact $bar_x $bar_x $local_y
    foreach name {output_n output_p} {
        drop $name $output_supply
    }
    set ring_pin [output_rail output_n output_p $ring_x]
    set clock_pin [output_rail output_n output_p $clock_drain]
    dict set pins ring$stage $ring_pin
    if {$stage == 0} {
        dict set pins ring_clk $clock_pin
    }

    # buffer: drain on the left, supply on the right
    lassign [device buffer_n $buffer_x] buffer_drain buffer_supply
    device buffer_p $buffer_x
    gate_strip $buffer_x 0.13
    gate_contact $buffer_x [expr {$buffer_x + 0.2}] $local_y
    contact_metal buffer_n $buffer_drain
    contact_metal buffer_p $buffer_drain
    rect m1 [expr {$buffer_drain - 0.1}] -0.53 [expr {$buffer_drain + 0.1}] [expr {$channel + 1.13}]
    rect m1 [expr {$bar_x - 0.15}] [expr {$local_y - 0.1}] $buffer_drain [expr {$local_y + 0.1}]
    drop buffer_n $buffer_supply
    drop buffer_p $buffer_supply

    # reset, sharing the buffer's ground
    lassign [device reset $reset_x] reset_ground reset_node
    bridge buffer_n $buffer_supply reset $reset_ground
    if {$stage == 0} {
        rect m1 [expr {$reset_x - 0.13}] -0.95 [expr {$reset_x + 0.13}] -0.44
        via1_at $reset_x -0.8
        rect m2 [expr {$reset_x - 0.15}] -0.8 [expr {$reset_x + 0.15}] [lindex $tracks 1]
        via2_at $reset_x [lindex $tracks 1]
        rect m3 [expr {$enable_b_x - 0.15}] [expr {[lindex $tracks 1] - 0.1}] [expr {$reset_x + 0.15}] [expr {[lindex $tracks 1] + 0.1}]
    } else {
        rect m1 [expr {$buffer_supply - 0.1}] -0.6 [expr {$reset_x + 0.13}] -0.44
    }

    # inverter and starvers; the ring node leaves on the drain's metal1
    lassign [device inverter_n $invert_x] node_x side_x
    device inverter_p $invert_x
    gate_strip $invert_x 0.13
    bridge reset $reset_node inverter_n $node_x
    contact_metal inverter_p $node_x
    rect m1 [expr {$node_x - 0.1}] -0.43 [expr {$node_x + 0.1}] [expr {$channel + 0.93}]
    rect m1 [expr {$buffer_x + 0.05}] [expr {$local_y - 0.1}] [expr {$node_x + 0.1}] [expr {$local_y + 0.1}]
    lassign [device starve_n $starve_x] starve_side starve_supply
    device starve_p $starve_x
    bridge inverter_n $side_x starve_n $starve_side
    bridge inverter_p $side_x starve_p $starve_side
    long_contact_via starve_n $starve_x $iout_y
    long_contact_via starve_p $starve_x $vbpr_y
    drop starve_n $starve_supply 1
    drop starve_p $starve_supply 1
}
set ring_right [expr {$ring_left + $stages * $pitch}]

# ring nodes on metal3 tracks, each from its drain to the next gate; two
# nodes pass every slice, and their tracks are chosen two track pitches or more
# apart, because coupling to the other node was a third of a node's load
set node_tracks {0 0 1 1 2 3 3 3 4 3}
set taken [dict create]
for {set stage 0} {$stage < $stages} {incr stage} {
    set next [expr {($stage + 1) % $stages}]
    set from [expr {[dict get $inverter_x $stage] - 0.255}]
    set to [expr {[dict get $inverter_x $next] + 0.4}]
    set low [expr {min($from, $to) - 0.19}]
    set high [expr {max($from, $to) + 0.19}]
    set track [lindex $tracks [dict get $node_tracks $stage]]
    foreach span [dict get [dict merge [dict create $track {}] $taken] $track] {
        lassign $span other_low other_high
        if {$low < $other_high + 0.21 && $other_low < $high + 0.21} {
            error "node$stage overlaps another node on its track"
        }
    }
    dict lappend taken $track [list $low $high]
    via1_at $from $track
    via2_at $from $track
    gate_contact [dict get $inverter_x $next] $to $track
    via1_at $to $track
    via2_at $to $track
    rect m3 $low [expr {$track - 0.1}] $high [expr {$track + 0.1}]
}

# supply and bias rails across the whole ring
set right_end [expr {$ring_right + 0.2}]
rect m2 0 [expr {$iout_y - 0.15}] [expr {$ring_right - $gap - 0.84}] [expr {$iout_y + 0.15}]
rect m2 [expr {$copy_x - 0.15}] [expr {$vbpr_y - 0.15}] [expr {$ring_right - $gap - 0.84}] [expr {$vbpr_y + 0.15}]
foreach {kind y} [list psd $ptap_y nsd $ntap_y] {
    rect $kind 0.6 [expr {$y - 0.15}] $right_end [expr {$y + 0.15}]
    rect [expr {$kind eq "psd" ? "psc" : "nsc"}] 0.67 [expr {$y - 0.08}] [expr {$right_end - 0.07}] [expr {$y + 0.08}]
    rect m1 0 [expr {$y - 0.15}] $right_end [expr {$y + 0.15}]
}
rect nwell 0.3 [expr {$channel - 0.31}] [expr {$right_end + 0.3}] [expr {$ntap_y + 0.45}]

foreach {net y from to} [list vss $ptap_y 1 3 vdd $ntap_y 1 3 iout $iout_y 2 3 en [lindex $tracks 2] 2 3] {
    stack 0.2 $y $from $to
    dict set pins $net [list 0 $y]
}

# ports, in the schematic's order
set n 1
foreach net {iout en ring0 ring1 ring2 ring3 ring4 ring_clk vdd vss} {
    lassign [dict get $pins $net] x y
    pin $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $n
    incr n
}

save_cell
