# bgr_res: the core's res_high_po units in one matched row

set pitch 3.33
set ring_gap 1.0
set track_pitch 1.0

# row, left to right, mirrored about the centre but for r0 and one r3
set row {
    dummy dummy
    r1a r1b r1a r3 r1b r1a r1b r1a r1b r3 r1a r1b
    r0 r3
    r1b r1a r3 r1b r1a r1b r1a r1b r3 r1a r1b r1a
    dummy dummy
}

# series chains, top node first
set chains [dict create \
    r1a {va va_t r1a_2 r1a_3 r1a_4 r1a_5 r1a_6 r1a_7 r1a_8 r1a_9 vss} \
    r1b {vb vb_t r1b_2 r1b_3 r1b_4 r1b_5 r1b_6 r1b_7 r1b_8 r1b_9 vss} \
    r0 {vb vx} \
    r3 {vr r3_1 r3_2 r3_3 r3_4 vss}]
set prefixes [dict create r1a XR1a_ r1b XR1b_ r0 XR0_ r3 XR3_ dummy XRD]

# channel tracks, from the ring outwards
set tracks(top) {r1a_8 r1b_8 r1a_6 r1b_6 r3_4 r1a_4 r1b_4 r3_2 r1a_2 r1b_2 vr vb va}
set tracks(bottom) {r1a_9 r1b_9 r1a_7 r1b_7 r1a_5 r1b_5 r1a_3 r1b_3 r3_3 r3_1 vx vb_t va_t}
set ports {va vb vx vr va_t vb_t vss}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc cut {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# unit cells
set long_unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 w 2.85 l 345 guard 0]
set short_unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 w 2.85 l 335.8 guard 0]

cellname create bgr_res
load bgr_res
units microns

# units and the nets at their ends
set count [dict create r1a 0 r1b 0 r0 0 r3 0 dummy 0]
set slot 0
foreach kind $row {
    dict incr count $kind
    set index [dict get $count $kind]
    set x [expr {$slot * $pitch}]
    if {$kind eq "r3"} {set cell $short_unit} else {set cell $long_unit}
    getcell $cell child 0 0 parent [um $x] 0um
    set instance [format %s%02d [dict get $prefixes $kind] $index]
    identify $instance
    select cell $instance
    lassign [box values] unit_left unit_bottom unit_right unit_top
    select clear

    if {$kind eq "dummy"} {
        set top vss
        set bottom vss
    } else {
        set nodes [dict get $chains $kind]
        set upper [lindex $nodes [expr {$index - 1}]]
        set lower [lindex $nodes $index]
        if {$index % 2} {
            set top $upper
            set bottom $lower
        } else {
            set top $lower
            set bottom $upper
        }
    }

    # the generator's contact heads are 2.16 um long
    lappend ends(top) [list $x [expr {$unit_top - 1.08}] $top]
    lappend ends(bottom) [list $x [expr {$unit_bottom + 1.08}] $bottom]
    if {$slot == 0} {set left [expr {$unit_left - $ring_gap - 0.085}]}
    set right [expr {$unit_right + $ring_gap + 0.085}]
    set ring_top [expr {max($unit_top, -$unit_bottom) + $ring_gap + 0.085}]
    incr slot
}

# substrate ring on vss, with first metal all round
units internal
box values [um $left] [um -$ring_top] [um $right] [um $ring_top]
sky130::subconn_guard_draw
units microns

foreach y [list $ring_top -$ring_top] {
    rect m1 [expr {$left - 0.25}] [expr {$y - 0.25}] [expr {$right + 0.25}] [expr {$y + 0.25}]
    rect mcon [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
}
foreach x [list $left $right] {
    rect m1 [expr {$x - 0.25}] [expr {-$ring_top - 0.25}] [expr {$x + 0.25}] [expr {$ring_top + 0.25}]
    rect mcon [expr {$x - 0.085}] [expr {-$ring_top + 0.6}] [expr {$x + 0.085}] [expr {$ring_top - 0.6}]
}

# straps: metal2 up from each head, metal3 along the channel
foreach side {top bottom} sign {1 -1} {
    set ring_y [expr {$sign * $ring_top}]
    set level 1
    foreach net $tracks($side) {
        set track($net) [expr {$sign * ($ring_top + $level * $track_pitch)}]
        incr level
    }

    foreach end $ends($side) {
        lassign $end x y net
        if {$net eq "vss"} {
            rect m1 [expr {$x - 0.3}] [expr {min($y, $ring_y)}] [expr {$x + 0.3}] [expr {max($y, $ring_y)}]
            continue
        }
        set y_track $track($net)
        rect m2 [expr {$x - 0.25}] [expr {min($y, $y_track) - 0.25}] [expr {$x + 0.25}] [expr {max($y, $y_track) + 0.25}]
        cut via1 $x $y 0.13
        cut via2 $x $y_track 0.14
        lappend span($net) $x
    }
}

# ports run the whole width, so the core can reach them from either side
foreach net [array names span] {
    if {$net in $ports} {
        set x1 [expr {$left - 0.25}]
        set x2 [expr {$right + 0.25}]
    } else {
        set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.25}]
    }
    set y $track($net)
    rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    box values [um $x1] [um [expr {$y - 0.25}]] [um [expr {$x1 + 0.5}]] [um [expr {$y + 0.25}]]
    label $net c m3
}

box values [um [expr {$left - 0.25}]] [um [expr {$ring_top - 0.25}]] [um [expr {$left + 0.25}]] [um [expr {$ring_top + 0.25}]]
label vss c m1

# ports in the schematic's order
set number 1
foreach port $ports {
    findlabel $port
    port make $number
    incr number
}

select top cell
writeall force bgr_res $long_unit $short_unit
gds write bgr_res
quit -noprompt
