# bgr_bjt: Q1 in the middle, Q8 around it, 16 dummies outside, on a 5x5 grid

drc off
file delete -force bgr_bjt.mag bgr_bjt.gds
load bgr_bjt -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# grid
# The kit's step is 6.44 um against a 6.70 um cell, so neighbours share the
# collector ring and their base wells sit at exactly the n-well spacing.
set pitch 6.44
set size 6.70
set mid 3.35
set strap 0.5
set cut 0.3

proc centre {index} {
    global pitch mid
    return [expr {$index * $pitch + $mid}]
}

proc role {col row} {
    if {$col == 2 && $row == 2} {return q1}
    if {$col >= 1 && $col <= 3 && $row >= 1 && $row <= 3} {return q8}
    return dummy
}

# units
set dummy 0
set ring 0
foreach row {0 1 2 3 4} {
    foreach col {0 1 2 3 4} {
        switch [role $col $row] {
            q1 {set name XQ1}
            q8 {set name XQ8[string index abcdefgh $ring]; incr ring}
            dummy {incr dummy; set name [format XQD%02d $dummy]}
        }
        box [expr {$col * $pitch}]um [expr {$row * $pitch}]um \
            [expr {$col * $pitch}]um [expr {$row * $pitch}]um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
    }
}

# base to collector on local interconnect
# The generator leaves both rings bare on li, 0.32 um apart, so each unit gets
# four short li bridges across that gap, one per side.
foreach row {0 1 2 3 4} {
    foreach col {0 1 2 3 4} {
        set x0 [expr {$col * $pitch}]
        set y0 [expr {$row * $pitch}]
        set cx [centre $col]
        set cy [centre $row]
        rect locali [expr {$x0 + 0.50}] [expr {$cy - 0.3}] [expr {$x0 + 1.10}] [expr {$cy + 0.3}]
        rect locali [expr {$x0 + 5.60}] [expr {$cy - 0.3}] [expr {$x0 + 6.20}] [expr {$cy + 0.3}]
        rect locali [expr {$cx - 0.3}] [expr {$y0 + 0.50}] [expr {$cx + 0.3}] [expr {$y0 + 1.10}]
        rect locali [expr {$cx - 0.3}] [expr {$y0 + 5.60}] [expr {$cx + 0.3}] [expr {$y0 + 6.20}]
    }
}

# emitter straps on metal1
# Neighbours of the same role are joined centre to centre, which closes one
# ring for e8 and an outer ring for the dummies.
foreach row {0 1 2 3 4} {
    foreach col {0 1 2 3 4} {
        set cx [centre $col]
        set cy [centre $row]
        set here [role $col $row]
        if {$here eq "q1"} continue
        if {$col < 4 && [role [expr {$col + 1}] $row] eq $here} {
            rect metal1 $cx [expr {$cy - $strap}] [centre [expr {$col + 1}]] [expr {$cy + $strap}]
        }
        if {$row < 4 && [role $col [expr {$row + 1}]] eq $here} {
            rect metal1 [expr {$cx - $strap}] $cy [expr {$cx + $strap}] [centre [expr {$row + 1}]]
        }
    }
}

# dummy emitters to the collector grid
# Each dummy strap crosses one shared collector strip, and an mcon there ties
# the dummy ring to vss.
set seam [expr {$size - 0.13}]
foreach index {0 1 2 3} {
    set strip [expr {$index * $pitch + $seam}]
    foreach line {0 4} {
        set c [centre $line]
        rect mcon [expr {$strip - $cut}] [expr {$c - $cut}] [expr {$strip + $cut}] [expr {$c + $cut}]
        rect mcon [expr {$c - $cut}] [expr {$strip - $cut}] [expr {$c + $cut}] [expr {$strip + $cut}]
    }
}

# e1 leaves north and e8 south on metal2
set axis [centre 2]
set top [expr {4 * $pitch + $size}]
rect via1 [expr {$axis - 0.4}] [expr {$axis - 0.4}] [expr {$axis + 0.4}] [expr {$axis + 0.4}]
rect metal2 [expr {$axis - $strap}] [expr {$axis - $strap}] [expr {$axis + $strap}] $top
set south [centre 1]
rect via1 [expr {$axis - 0.4}] [expr {$south - 0.4}] [expr {$axis + 0.4}] [expr {$south + 0.4}]
rect metal2 [expr {$axis - $strap}] 0 [expr {$axis + $strap}] [expr {$south + $strap}]

# ports
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
pin e1 metal2 [expr {$axis - $strap}] [expr {$top - 1.0}] [expr {$axis + $strap}] $top 1
pin e8 metal2 [expr {$axis - $strap}] 0 [expr {$axis + $strap}] 1.0 2
set west [centre 0]
pin vss metal1 [expr {$west - $strap}] [expr {$west + 2.0}] [expr {$west + $strap}] [expr {$west + 3.0}] 3

save bgr_bjt.mag
gds write bgr_bjt.gds
quit -noprompt
