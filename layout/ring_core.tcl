source [file join [file dirname [info script]] draw.tcl]

# device sizes as in the schematic: type, finger width, length, fingers
set sizes {
    diode    {nmos 2 1 2}
    copy     {nmos 1 1 1}
    pdiode   {pmos 2 1 1}
    disable  {pmos 0.5 0.13 1}
    disablen {nmos 0.3 0.13 1}
    sp       {pmos 4 1 1}
    p        {pmos 1 0.13 1}
    n        {nmos 0.5 0.13 1}
    sn       {nmos 2 1 1}
    reset    {nmos 0.3 0.13 1}
    bufp     {pmos 1.2 0.13 1}
    bufn     {nmos 0.6 0.13 1}
    outp     {pmos 1 0.13 1}
    outn     {nmos 0.5 0.13 1}
    clkp     {pmos 1 0.13 1}
    clkn     {nmos 0.5 0.13 1}
}
set stages 5

set bare {viagate 0 set_y_to_guard 0.7}
set cells [dict create]
set outlines [dict create]
dict for {name size} $sizes {
    lassign $size type width length
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $width l $length guard 1 {*}$bare]
    dict set cells $name $cell
    if {![dict exists $outlines $cell]} {
        dict set outlines $cell [outline $cell]
    }
}

load ring_core -silent

# two columns of slices facing a channel of metal4 buses, each row ordered
# from the buses outwards; the stages run up the left column from the bias
# slice and down the right one, so that no ring node crosses more than a
# pitch, and the right column sits half a pitch higher, so that the tracks
# of the two columns never share a height where they reach their buses
set ports {iout en ring0 ring1 ring2 ring3 ring4 ring_clk vdd vss}
set buses {en_b vbpr node4 node0 node1 node2 node3 iout vdd vss}
set bus_places [dict create]
set bus_place 0.0
foreach net $buses {
    dict set bus_places $net $bus_place
    set bus_place [expr {$bus_place + ([string match node* $net] ? 2.4 : 1.2)}]
}
set bus_low [dict create]
set bus_high [dict create]

set stage_row {p sp n sn reset bufp bufn outp outn clkp clkn}
set width 1.0
foreach name $stage_row {
    lassign [dict get $outlines [dict get $cells $name] bbox] left - right -
    set width [expr {$width + $right - $left + 2.4}]
}
set bus_left [expr {$width + 1.5}]
set bus_x [expr {$bus_left + 1.5}]
set bus_right [expr {$bus_x + $bus_place + 1.5}]
set outer [dict create left 0.0 right [expr {$bus_right + $width}]]

# one row of devices over its own channel, placed from the buses outwards
# on the given side; each device is a list of its name in the size table
# and its drain, gate, source and bulk nets, and a device of several fingers
# repeats once a finger
proc slice {side y devices nets} {
    global sizes cells outlines reach buses bus_x bus_left bus_right bus_places bus_low bus_high ports outer bottom
    set x [expr {$side eq "left" ? $bus_left : $bus_right}]
    set placed {}
    foreach device $devices {
        lassign $device name terminals
        set cell [dict get $cells $name]
        lassign [dict get $outlines $cell bbox] left - right -
        for {set finger 0} {$finger < [lindex [dict get $sizes $name] 3]} {incr finger} {
            if {$side eq "left"} {
                set x [expr {$x - $right - 1.2}]
                lappend placed [list $cell $x $y $terminals]
                place $cell $x $y
                set x [expr {$x + $left - 1.2}]
            } else {
                set x [expr {$x - $left + 1.2}]
                lappend placed [list $cell $x $y $terminals]
                place $cell $x $y
                set x [expr {$x + $right + 1.2}]
            }
        }
    }

    # every channel starts below the tallest device of all, so that channels
    # keep their heights in both columns
    set tracks [channel_tracks $nets [expr {$y + $bottom - 1.0}]]
    set reach [dict create]
    route_row $placed $tracks
    foreach net $nets {
        if {$net in $ports} {
            track_reach $net [dict get $outer $side]
        }
        if {$net ni $buses} continue
        set bus [expr {$bus_x + [dict get $bus_places $net]}]
        set track [dict get $tracks $net]
        square via3 $bus $track 0.3
        track_reach $net $bus
        if {![dict exists $bus_low $net]} {
            dict set bus_low $net $track
            dict set bus_high $net $track
        }
        dict set bus_low $net [expr {min([dict get $bus_low $net], $track)}]
        dict set bus_high $net [expr {max([dict get $bus_high $net], $track)}]
    }
    draw_tracks $tracks
    return $tracks
}

set top 0.0
set bottom 0.0
dict for {name cell} $cells {
    lassign [dict get $outlines $cell bbox] - low - high
    set top [expr {max($top, $high)}]
    set bottom [expr {min($bottom, $low)}]
}
# the right column's channels lie between the left column's, so a pitch
# holds two channels of twelve tracks at least
set channel [expr {12 * 0.8}]
set pitch [expr {max($top - $bottom + 1.0 + $channel, 2 * ($channel + 0.8))}]

# bias slice: mirror references and the enable inverter
set bias_tracks [slice left 0.0 {
    {pdiode {vbpr vbpr vdd vdd}}
    {copy {vbpr iout vss vss}}
    {diode {iout iout vss vss}}
    {disablen {en_b en vss vss}}
    {disable {en_b en vdd vdd}}
} {vss vdd iout vbpr en en_b}]
set pins [dict create]
foreach net {iout en vdd vss} {
    dict set pins $net [list [dict get $outer left] [dict get $bias_tracks $net]]
}

# stages; stage 0 drives ring_clk and takes the enable at its reset device,
# the others drive spares
set places {{left 1} {left 2} {right 2} {right 1} {right 0}}
for {set stage 0} {$stage < $stages} {incr stage} {
    lassign [lindex $places $stage] side row
    set y [expr {($row + ($side eq "right" ? 0.5 : 0.0)) * $pitch}]
    set previous node[expr {($stage + $stages - 1) % $stages}]
    set node node$stage
    set clock [expr {$stage == 0 ? "ring_clk" : "spare$stage"}]
    set hold [expr {$stage == 0 ? "en_b" : "vss"}]
    set nets [list $previous $node pside$stage nside$stage buffer$stage ring$stage $clock vbpr iout vss vdd]
    if {$stage == 0} {
        lappend nets en_b
    }
    set tracks [slice $side $y [list \
        [list p [list $node $previous pside$stage vdd]] \
        [list sp [list pside$stage vbpr vdd vdd]] \
        [list n [list $node $previous nside$stage vss]] \
        [list sn [list nside$stage iout vss vss]] \
        [list reset [list $node $hold vss vss]] \
        [list bufp [list buffer$stage $node vdd vdd]] \
        [list bufn [list buffer$stage $node vss vss]] \
        [list outp [list ring$stage buffer$stage vdd vdd]] \
        [list outn [list ring$stage buffer$stage vss vss]] \
        [list clkp [list $clock buffer$stage vdd vdd]] \
        [list clkn [list $clock buffer$stage vss vss]] \
    ] $nets]
    dict set pins ring$stage [list [dict get $outer $side] [dict get $tracks ring$stage]]
    if {$stage == 0} {
        dict set pins ring_clk [list [dict get $outer $side] [dict get $tracks ring_clk]]
    }
}

# every node bus spans at least a pitch, for equal loads on the ring
for {set stage 0} {$stage < $stages} {incr stage} {
    set net node$stage
    set low [dict get $bus_low $net]
    if {[dict get $bus_high $net] - $low < 0.5 * $pitch} {
        dict set bus_low $net [expr {[dict get $bus_high $net] - $pitch}]
    }
}

foreach net $buses {
    set bus [expr {$bus_x + [dict get $bus_places $net]}]
    rect m4 [expr {$bus - 0.3}] [expr {[dict get $bus_low $net] - 0.3}] [expr {$bus + 0.3}] [expr {[dict get $bus_high $net] + 0.3}]
}

# ports, in the schematic's order, at the outer ends of their tracks
set n 1
foreach net $ports {
    lassign [dict get $pins $net] x y
    pin $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $n
    incr n
}

save_cell
