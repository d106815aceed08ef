# bgr_amp: chopped two-stage Miller amplifier over the kit's device generators

# axis of the input pair, the loads and their cascodes
set axis 20.0

# row centres
set y_load 10.0
set y_casc 22.0
set y_out 28.8
set y_pair 38.0
set y_in 48.7
set y_bank 46.8
set y_bias 52.4
set y_rb 60.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stacks, each with its landing pads
proc via {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13}
            2 {square m2 $x $y 0.185; square m3 $x $y 0.165; square via2 $x $y 0.14}
            3 {square m3 $x $y 0.19; square m4 $x $y 0.165; square via3 $x $y 0.16}
        }
    }
}

proc tag {net layer x y {port 0}} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net c $layer
    if {$port} {port make}
}

# device placement, with the geometry the wiring needs
# Gate contacts are drawn on top only unless botc is given. That moves the
# device down inside its ring by 0.155 um (NMOS) or 0.18 um (PMOS). The
# offsets below were read from the generator's output.
proc mos {name type w l nf x y args} {
    global dev
    if {![dict exists $args botc]} {dict set args botc 0}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8_lvt \
        w $w l $l nf $nf {*}$args]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    switch $type[dict get $args botc] {
        nfet0 {lassign {-0.155 0.275 0.63} shift pad_gap ring_gap}
        pfet0 {lassign {-0.18 0.32 0.655} shift pad_gap ring_gap}
        pfet1 {lassign {0.0 0.32 0.83} shift pad_gap ring_gap}
    }
    set pitch [expr {$l + 0.29}]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        bottom [expr {$y + $shift - $w / 2.0}] top [expr {$y + $shift + $w / 2.0}] \
        pad [expr {$y + $shift + $w / 2.0 + $pad_gap}] \
        ring [expr {$w / 2.0 + $ring_gap}] \
        side [expr {$nf * $pitch / 2.0 + 0.57}]]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# x of source/drain stripe i, and of finger i
proc sd {name i} {
    expr {[get $name x] + ($i - [get $name nf] / 2.0) * [get $name pitch]}
}

proc finger {name i} {
    expr {[get $name x] + ($i + 0.5 - [get $name nf] / 2.0) * [get $name pitch]}
}

# top gate pads of fingers first..last joined by one metal1 strap
proc gate_strap {name first last} {
    set half [expr {[get $name l] / 2.0 - 0.02}]
    set y [get $name pad]
    rect m1 [expr {[finger $name $first] - $half}] [expr {$y - 0.115}] \
        [expr {[finger $name $last] + $half}] [expr {$y + 0.115}]
}

# end dummy: its gate pad tied to its outer stripe
proc dummy_tie {name finger stripe} {
    set half [expr {[get $name l] / 2.0 - 0.02}]
    set y [get $name pad]
    set xs [sd $name $stripe]
    set xg [finger $name $finger]
    rect m1 [expr {$xs - 0.115}] [expr {[get $name top] - 0.2}] [expr {$xs + 0.115}] [expr {$y + 0.115}]
    if {$xg > $xs} {
        rect m1 [expr {$xs - 0.115}] [expr {$y - 0.115}] [expr {$xg + $half}] [expr {$y + 0.115}]
    } else {
        rect m1 [expr {$xg - $half}] [expr {$y - 0.115}] [expr {$xs + 0.115}] [expr {$y + 0.115}]
    }
}

# stripe run down to the NMOS ring's metal1
proc to_ring {name stripes} {
    set ring [expr {[get $name y] - [get $name ring]}]
    foreach i $stripes {
        vwire m1 [sd $name $i] $ring [expr {[get $name bottom] + 0.1}] 0.23
    }
}

# horizontal metal2 track over a device, with a via on each listed stripe
proc track {name y stripes {x1 {}} {x2 {}}} {
    set xs {}
    foreach i $stripes {
        set x [sd $name $i]
        via $x $y 1 2
        lappend xs $x
    }
    if {$x1 ne ""} {lappend xs $x1}
    if {$x2 ne ""} {lappend xs $x2}
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# chopper switch: a stripe run down to a track (side 0 left, 1 right)
proc switch_leg {name side y} {
    set x [sd $name $side]
    vwire m1 $x $y [expr {[get $name bottom] + 0.1}] 0.23
    via $x $y 1 2
}

# chopper switch: gate pad run up to a clock track
proc switch_gate {name y} {
    set x [get $name x]
    vwire m1 $x [expr {[get $name pad] - 0.1}] $y 0.23
    via $x $y 1 2
}

# top cell

cellname create bgr_amp
load bgr_amp
snap internal

# second-stage pull-down and first-stage load, w = 16 um fingers
# Each row has a grounded dummy finger at both ends.
set x_pull [expr {$axis + 34.2}]
mos XML nfet 16 2 10 $axis $y_load viagb 100
mos XMN2 nfet 16 2 18 $x_pull $y_load viagb 100

# cascodes, their rings sharing one side on the axis
set x_d1 [expr {$axis - 1.86}]
set x_d2 [expr {$axis + 1.86}]
mos XMC1 nfet 4 1 2 $x_d1 $y_casc viagb 100
mos XMC2 nfet 4 1 2 $x_d2 $y_casc viagb 100
mos XMC3 nfet 4 1 8 $x_pull $y_casc viagb 100

# output chopper, mirrored about the axis
set pitch_sw 1.58
foreach {name slot} {XSO3 -1.5 XSO2 -0.5 XSO4 0.5 XSO1 1.5} {
    mos $name nfet 1 0.15 1 [expr {$axis + $slot * $pitch_sw}] $y_out viagl 100 viagr 100
}

# input pair: ABBA, two fingers of 10.5 um per slot, a dummy at each end
mos XM12 pfet 10.5 0.35 10 $axis $y_pair viagl 100 viagr 100

# tail and second-stage load share one row: vg cs vg
set x_load $x_pull
set y_load2 [expr {$y_pair + 3.5}]
mos XMTP pfet 4 8 6 $x_load $y_load2 botc 1 viagl 100
set x_diode [expr {$x_load + 30.2}]
mos XMPD pfet 2 4 1 $x_diode [expr {$y_pair + 4.5}] botc 1 viagr 100

# input chopper and its half-size dummies, mirrored about the axis
# The dummies' shorter rings must not overlap the switches' rings, so they
# stand 0.3 um apart.
foreach {name slot} {XSI4 -1.5 XSI1 -0.5 XSI2 0.5 XSI3 1.5} {
    mos $name nfet 1 0.15 1 [expr {$axis + $slot * $pitch_sw}] $y_in viagl 100 viagr 100
}
foreach {name slot} {XDI4 -3.8 XDI1 -2.8 XDI2 2.8 XDI3 3.8} {
    mos $name nfet 0.5 0.15 1 [expr {$axis + $slot * $pitch_sw}] $y_in viagl 100 viagr 100
}

# bias diode bank and vbp feed in one row: M D D M M D D M M
set x_bank [expr {$axis + 45.4}]
mos XMNB nfet 0.5 8 9 $x_bank $y_bank viagb 100

# bias unit in its own n-well at sb, drain on the left stripe
set x_bias [expr {$axis + 56.1}]
mos XMPB pfet 5 10 1 $x_bias $y_bias botc 1 viagr 100

# bias resistors: six half units folded along the top edge
set x_rb [expr {$axis + 30.0}]
set rb [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 78.75 nx 6 viagl 100 viagr 100]
getcell $rb 90 child 0 0 parent [um $x_rb] [um $y_rb]
identify XRB

# Miller capacitor and nulling resistor beside the second stage
set x_cap [expr {$axis + 69.0}]
set y_cap 13.0
set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
getcell $cc child 0 0 parent [um $x_cap] [um $y_cap]
identify XCC
set x_rz [expr {$axis + 83.3}]
set rz [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 20 viagl 100 viagr 100]
getcell $rz child 0 0 parent [um $x_rz] [um $y_cap]
identify XRZ

# load row wiring

# XML: vss c0 c1 c3 c5 c7 c9 c10, m1 on c2 c8, m2 on c4 c6, gates nl
to_ring XML {0 1 3 5 7 9 10}
gate_strap XML 1 8
dummy_tie XML 0 0
dummy_tie XML 9 10
track XML [expr {$y_load + 2.0}] {2 8}
track XML [expr {$y_load - 2.0}] {4 6}

# XMN2: vss on odd stripes and the ends, m3 on even stripes, gates n2
set odd {0 18}
set even {}
for {set i 1} {$i < 18} {incr i 2} {lappend odd $i}
for {set i 2} {$i < 17} {incr i 2} {lappend even $i}
to_ring XMN2 $odd
gate_strap XMN2 1 16
dummy_tie XMN2 0 0
dummy_tie XMN2 17 18
track XMN2 [expr {$y_load + 3.0}] $even

# ground rings of the load row and the nulling resistor
set y_ring [expr {$y_load - [get XML ring]}]
hwire m1 $y_ring [expr {$axis + 11.9}] [expr {$x_rz - 0.6}] 0.23

# cascode row wiring

# sources to the load drains, drains from the pair, gates nb
foreach {name net_y} [list XMC1 [expr {$y_load + 2.0}] XMC2 [expr {$y_load - 2.0}]] {
    set x [get $name x]
    track $name [expr {$y_casc - 1.0}] {0 2}
    via $x [expr {$y_casc - 1.0}] 2 3
    vwire m3 $x [expr {$y_casc - 1.0}] $net_y
    via $x $net_y 2 3
    via $x [expr {$y_casc + 1.0}] 1 3
}

# XMC3: m3 on even stripes, vg on odd stripes
track XMC3 [expr {$y_casc + 0.8}] {0 2 4 6 8}
via $x_pull [expr {$y_casc + 0.8}] 2 3
vwire m3 $x_pull [expr {$y_load + 3.0}] [expr {$y_casc + 0.8}]
via $x_pull [expr {$y_load + 3.0}] 2 3

# vg keeps 1.34 um from the capacitor's plate
set x_vg [expr {$axis + 55.5}]
track XMC3 [expr {$y_casc - 1.0}] {1 3 5 7} {} $x_vg
via $x_vg [expr {$y_casc - 1.0}] 2 3

# nb gate line across all three cascodes
set y_nb [get XMC1 pad]
hwire m1 $y_nb [expr {[finger XMC1 0] - 0.48}] [expr {[finger XMC3 7] + 0.48}] 0.23

# cascode rings to ground
set y_cring [expr {$y_casc - [get XMC1 ring]}]
hwire m1 $y_cring [expr {$axis - 12.0}] [expr {$x_pull + 5.7}] 0.23

# output chopper wiring
set y_n2 [expr {$y_out - 1.9}]
set y_d1 [expr {$y_out - 2.5}]
set y_d2 [expr {$y_out - 3.1}]
set y_nl [expr {$y_out - 3.7}]
set y_phi2 [expr {$y_out + 1.9}]
set y_phi1 [expr {$y_out + 2.5}]

switch_leg XSO3 0 $y_nl
switch_leg XSO3 1 $y_d1
switch_leg XSO2 0 $y_d1
switch_leg XSO2 1 $y_n2
switch_leg XSO4 0 $y_n2
switch_leg XSO4 1 $y_d2
switch_leg XSO1 0 $y_d2
switch_leg XSO1 1 $y_nl
switch_gate XSO3 $y_phi2
switch_gate XSO4 $y_phi2
switch_gate XSO2 $y_phi1
switch_gate XSO1 $y_phi1

set x_nl [finger XML 2]
hwire m2 $y_nl $x_nl [sd XSO1 1]
via $x_nl $y_nl 2 3
vwire m3 $x_nl [get XML pad] $y_nl
via $x_nl [get XML pad] 1 3

hwire m2 $y_d1 $x_d1 [sd XSO2 0]
hwire m2 $y_d2 [sd XSO4 1] $x_d2
via $x_d1 $y_d1 2 3
via $x_d2 $y_d2 2 3

set x_n2 [finger XMN2 2]
hwire m2 $y_n2 [sd XSO2 1] $x_rz
via $x_n2 $y_n2 2 3
vwire m3 $x_n2 [get XMN2 pad] $y_n2
via $x_n2 [get XMN2 pad] 1 3

set x_phi1 [expr {$axis - 7.0}]
set x_phi2 [expr {$axis - 7.8}]
hwire m2 $y_phi2 $x_phi2 [get XSO4 x]
hwire m2 $y_phi1 $x_phi1 [get XSO1 x]
via $x_phi2 $y_phi2 2 3
via $x_phi1 $y_phi1 2 3

# chopper rings to ground
hwire m1 $y_out [expr {$axis - 12.0}] [expr {[get XSO3 x] - 0.79}] 0.23

# pair wiring
set y_cs [expr {$y_pair + 3.5}]
set y_pd1 $y_pair
set y_pd2 [expr {$y_pair - 3.5}]
track XM12 $y_cs {0 1 3 5 7 9 10} {} [sd XMTP 3]
via [sd XMTP 3] $y_cs 1 2
track XM12 $y_pd1 {2 8} [expr {$axis - 2.185}] [expr {$axis + 2.185}]
track XM12 $y_pd2 {4 6} {} [expr {$axis + 2.185}]
via $x_d1 $y_pd1 2 3
via $x_d2 $y_pd2 2 3
vwire m3 $x_d1 [expr {$y_casc + 1.0}] $y_pd1
vwire m3 $x_d2 [expr {$y_casc + 1.0}] $y_pd2

# end dummies and the well ring at cs
dummy_tie XM12 0 0
dummy_tie XM12 9 10
foreach {stripe side} {0 -1 10 1} {
    set x [sd XM12 $stripe]
    set ring_x [expr {$axis + $side * [get XM12 side]}]
    rect m1 $ring_x [expr {$y_pair + 1.0}] $x [expr {$y_pair + 1.4}]
}

# gates: g2 on the middle fingers, g1 on the outer ones, both lifted over the ring
set y_g2 [expr {$y_pair + 7.0}]
set y_g1 [expr {$y_pair + 7.6}]
gate_strap XM12 3 6
gate_strap XM12 1 2
gate_strap XM12 7 8
vwire m1 $axis [get XM12 pad] [expr {$y_g2 + 0.1}] 0.23
via $axis $y_g2 1 2
foreach f {2 7} {
    set x [finger XM12 $f]
    vwire m1 $x [get XM12 pad] [expr {$y_g1 + 0.1}] 0.23
    via $x $y_g1 1 2
}

# input chopper wiring
set y_inp [expr {$y_pair + 8.8}]
set y_inn [expr {$y_pair + 8.2}]
switch_leg XSI1 0 $y_inp
switch_leg XSI1 1 $y_g1
switch_leg XSI4 0 $y_inn
switch_leg XSI4 1 $y_g1
switch_leg XSI2 0 $y_g2
switch_leg XSI2 1 $y_inn
switch_leg XSI3 0 $y_g2
switch_leg XSI3 1 $y_inp

# dummies: both stripes on the pair side net
foreach {name net_y} [list XDI1 $y_g1 XDI4 $y_g1 XDI2 $y_g2 XDI3 $y_g2] {
    rect m1 [expr {[sd $name 0] - 0.115}] [get $name bottom] [expr {[sd $name 1] + 0.115}] [get $name top]
    switch_leg $name 0 $net_y
}

hwire m2 $y_inp [sd XSI1 0] [sd XSI3 1]
hwire m2 $y_inn [sd XSI4 0] [sd XSI2 1]
hwire m2 $y_g1 [sd XDI4 0] [finger XM12 7]
hwire m2 $y_g2 $axis [sd XDI3 0]

set y_iphi1 [expr {$y_in + 1.9}]
set y_iphi2 [expr {$y_in + 2.5}]
set y_iphi1b [expr {$y_in + 3.1}]
set y_iphi2b [expr {$y_in + 3.7}]
foreach {name y} [list XSI1 $y_iphi1 XSI2 $y_iphi1 XSI4 $y_iphi2 XSI3 $y_iphi2 \
    XDI1 $y_iphi1b XDI2 $y_iphi1b XDI4 $y_iphi2b XDI3 $y_iphi2b] {
    switch_gate $name $y
}
hwire m2 $y_iphi1 $x_phi1 [get XSI2 x]
hwire m2 $y_iphi2 $x_phi2 [get XSI3 x]
hwire m2 $y_iphi1b [expr {$axis - 9.0}] [get XDI2 x]
hwire m2 $y_iphi2b [expr {$axis - 9.0}] [get XDI3 x]
via $x_phi1 $y_iphi1 2 3
via $x_phi2 $y_iphi2 2 3
vwire m3 $x_phi1 $y_phi1 $y_iphi1
vwire m3 $x_phi2 $y_phi2 $y_iphi2

hwire m1 $y_in [expr {$axis - 12.0}] [expr {[get XDI4 x] - 0.79}] 0.23
hwire m1 $y_in [expr {[get XDI1 x] + 0.79}] [expr {[get XSI4 x] - 0.79}] 0.23
hwire m1 $y_in [expr {[get XSI3 x] + 0.79}] [expr {[get XDI2 x] - 0.79}] 0.23

# tail, second-stage load and vbp diode
# XMTP stripes: vdd c0 c2 c4 c6, vg c1 c5, cs c3
set y_vdd [expr {$y_load2 + 1.2}]
set y_vgp [expr {$y_load2 - 1.2}]
track XMTP $y_vdd {0 2 4 6} {} [expr {$axis + 73.6}]
via [sd XMPD 0] $y_vdd 1 2
via [expr {$x_diode + [get XMPD side]}] $y_vdd 1 2
track XMTP $y_vgp {1 5} {} $x_vg
via $x_vg $y_vgp 2 3

# ring at the first vdd stripe
set x [expr {$x_load - [get XMTP side]}]
rect m1 [expr {$x - 0.115}] [expr {$y_load2 - 0.7}] [expr {[sd XMTP 0] + 0.115}] [expr {$y_load2 - 0.3}]

# vbp: every load gate, the diode's gate and drain
set y_vbp [get XMTP pad]
rect m1 [expr {[finger XMTP 0] - 3.98}] [expr {$y_vbp - 0.115}] [expr {[sd XMPD 1] + 0.115}] [expr {$y_vbp + 0.115}]
vwire m1 [sd XMPD 1] [expr {[get XMPD top] - 0.2}] [expr {$y_vbp + 0.115}] 0.23

# bias bank: M D D M M D D M M on stripes c0 to c9
# nb diode drains c2 c6 go up to the gate strap, vbp drains c0 c4 c8 down to a
# track above the ring, sources to the ring.
gate_strap XMNB 0 8
foreach i {2 6} {
    vwire m1 [sd XMNB $i] [expr {[get XMNB top] - 0.2}] [get XMNB pad] 0.23
}
to_ring XMNB {1 3 5 7 9}
set y_bvbp [expr {[get XMNB bottom] - 0.05}]
track XMNB $y_bvbp {0 4 8}
set x_vbp [finger XMTP 2]
via $x_vbp $y_bvbp 2 3
vwire m3 $x_vbp $y_vbp $y_bvbp
via $x_vbp $y_vbp 1 3

# nb from the bank down to the cascode gates
set x_nb [expr {$axis + 9.0}]
via $x_nb [get XMNB pad] 1 3
vwire m3 $x_nb $y_nb [get XMNB pad]
via $x_nb $y_nb 1 3

# bank ring up to the resistor ring
set x_bring [expr {$x_bank - [get XMNB side]}]
vwire m1 $x_bring [expr {$y_bank - [get XMNB ring]}] [expr {$y_rb - 2.815}] 0.23

# bias unit: source and well sb, drain nb, gate vg
set x_well [expr {$x_bias + [get XMPB side]}]
rect m1 [expr {[sd XMPB 1] - 0.115}] [expr {$y_bias - 0.2}] [expr {$x_well + 0.115}] [expr {$y_bias + 0.2}]
via [sd XMPB 0] $y_bias 1 3
vwire m3 [sd XMPB 0] [get XMNB pad] $y_bias
via [sd XMPB 0] [get XMNB pad] 1 3
set y_gb [expr {$y_bias - 2.5 - 0.32}]
vwire m3 $x_vg [expr {$y_cap - 0.2}] $y_gb
via $x_vg $y_gb 1 3

# vg onto the capacitor's bottom plate
hwire m3 $y_cap [expr {$x_vg - 0.15}] [expr {$x_cap - 11.8}] 0.4

# bias resistors: vdd, x, sb1, x, sb2, x, sb from the top unit down
set x_right [expr {$x_rb + 40.37}]
set x_left [expr {$x_rb - 40.37}]
proc unit_y {k} {
    global y_rb
    expr {$y_rb + 2.075 - 0.83 * $k}
}
foreach {k1 k2 x} [list 1 2 $x_right 3 4 $x_right 0 1 $x_left 2 3 $x_left 4 5 $x_left] {
    rect m1 [expr {$x - 0.45}] [expr {[unit_y $k2] - 0.125}] [expr {$x + 0.45}] [expr {[unit_y $k1] + 0.125}]
}
set x_out [expr {$x_rb + 42.8}]
hwire m1 [unit_y 5] [expr {$x_rb + 41.0}] [expr {$x_out + 0.115}] 0.25
vwire m1 $x_out [expr {$y_bias + 2.0}] [unit_y 5] 0.23
hwire m1 [expr {$y_bias + 2.0}] $x_well [expr {$x_out + 0.115}] 0.23
set x_vdd [expr {$axis + 73.6}]
hwire m1 [unit_y 0] [expr {$x_rb + 41.0}] [expr {$x_vdd + 0.16}] 0.25
via $x_vdd [unit_y 0] 1 3
vwire m3 $x_vdd $y_vdd [unit_y 0]
via $x_vdd $y_vdd 2 3

# nulling resistor: n2 at the top, nz at the bottom onto the top plate
set y_rz_top [expr {$y_cap + 11.0}]
set y_rz_bot [expr {$y_cap - 11.7}]
vwire m2 $x_rz $y_rz_top $y_n2
via $x_rz $y_rz_top 1 2
via $x_rz $y_rz_bot 1 4
square m3 $x_rz $y_rz_bot 0.3
hwire m4 $y_rz_bot [expr {$x_cap + 0.8}] $x_rz 0.4
vwire m4 [expr {$x_cap + 1.0}] [expr {$y_rz_bot - 0.2}] [expr {$y_cap - 9.0}] 0.4

# ground spine along the left edge
vwire m1 [expr {$axis - 12.02}] $y_ring [expr {$y_rb - 2.815}] 0.5

# ports
tag vdd m2 [expr {$axis + 70.0}] $y_vdd 1
tag vss m1 [expr {$axis - 12.02}] $y_out 1
tag inp m2 [sd XSI1 0] $y_inp 1
tag inn m2 [sd XSI4 0] $y_inn 1
tag vg m3 $x_vg [expr {$y_casc + 5.0}] 1
tag vbp m2 [sd XMNB 4] $y_bvbp 1
tag phi1 m2 [expr {$x_phi1 + 1.0}] $y_iphi1 1
tag phi1b m2 [expr {$axis - 8.5}] $y_iphi1b 1
tag phi2 m2 [expr {$x_phi2 + 1.0}] $y_iphi2 1
tag phi2b m2 [expr {$axis - 8.5}] $y_iphi2b 1

# inner nets
tag sb1 m1 $x_right [expr {([unit_y 1] + [unit_y 2]) / 2.0}]
tag sb2 m1 $x_right [expr {([unit_y 3] + [unit_y 4]) / 2.0}]
tag sb m1 $x_out [expr {$y_bias + 3.0}]
tag nb m1 [expr {$axis + 10.0}] $y_nb
tag cs m2 [expr {$axis + 6.0}] $y_cs
tag g1 m2 [expr {$axis - 4.0}] $y_g1
tag g2 m2 [expr {$axis + 3.0}] $y_g2
tag d1 m2 [expr {$axis - 1.5}] $y_d1
tag d2 m2 [expr {$axis + 1.5}] $y_d2
tag m1 m2 $axis [expr {$y_load + 2.0}]
tag m2 m2 $axis [expr {$y_load - 2.0}]
tag nl m1 $axis [get XML pad]
tag n2 m2 [expr {$axis + 10.0}] $y_n2
tag m3 m2 [expr {$x_pull + 1.0}] [expr {$y_load + 3.0}]
tag nz m4 [expr {$x_cap + 5.0}] $y_rz_bot

select top cell
writeall force
gds write bgr_amp.gds
quit -noprompt
