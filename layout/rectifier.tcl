# Rectifier layout

load rectifier

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a box and its mirror image about x = 0. The left half carries RFP
# and the A nets, the right half RFN and the B nets.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc tag {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# move the box to a point, where the next generator puts its lower left corner
proc at {x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

# Generator geometry at w 5, l 0.15 (um): finger pitch, guard ring centre
# beyond the outer stripe and above the centre, lower edge of the top gate
# contacts. Gate contacts alternate between top and bottom at this length.
set pitch 0.48
set half_w 2.5
set ring_gap 0.57
array set ring_y {n 3.285 p 3.33}
array set pad {n 2.66 p 2.705}

# Column centre, and trunks set off from the guard ring of the widest
# device (nf 6), shared by both stages
set column 3.6
set reach 2.01
set gate_trunk [list [expr {-$column + $reach + 0.45}] [expr {-$column + $reach + 1.05}]]
set drain_trunk [list [expr {-$column - $reach - 1.05}] [expr {-$column - $reach - 0.45}]]
set mid_trunk [list [expr {-$column - $reach - 2.25}] [expr {-$column - $reach - 1.65}]]

# Row centres: stage 1 PMOS, stage 1 NMOS, stage 2 NMOS, stage 2 PMOS
set y1p 0.0
set y1n 7.6
set y2n 16.9
set y2p 24.5

# Place a left device and its flipped twin on the right, with metal on the
# guard ring side that faces the centre
proc device {kind model name nf cy} {
    global pitch half_w ring_gap ring_y column
    set ring_x [expr {$nf * $pitch / 2 + $ring_gap}]
    foreach {side x} [list A [expr {-$column - $ring_x}] B [expr {$column - $ring_x}]] {
        at $x [expr {$cy - $ring_y($kind)}]
        magic::gencell sky130::$model $name$side w [expr {2 * $half_w}] l 0.15 nf $nf viagr 100
    }
    select cell ${name}B
    sideways
    select clear
}

# Strap one mirrored pair: drains to the outer trunk, sources and the tap
# ring to a bar across the centre, gates to the inner trunk.
proc wire {kind nf cy source_x} {
    global pitch half_w ring_gap pad column gate_trunk drain_trunk
    set cx [expr {-$column}]
    set ring_x [expr {$nf * $pitch / 2 + $ring_gap}]
    set p $pad($kind)

    # widen the stripes and drop vias on drains (odd) and sources (even)
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        both metal1 [expr {$x - 0.13}] [expr {$cy - $half_w}] [expr {$x + 0.13}] [expr {$cy + $half_w}]
        if {$k % 2} {
            both via1 [expr {$x - 0.13}] [expr {$cy + 0.4}] [expr {$x + 0.13}] [expr {$cy + 2.1}]
        } else {
            both via1 [expr {$x - 0.13}] [expr {$cy - 2.1}] [expr {$x + 0.13}] [expr {$cy - 0.4}]
        }
    }

    # drain strap out to the drain trunk
    set x_last [expr {$cx + $nf * $pitch / 2.0}]
    both metal2 [lindex $drain_trunk 0] [expr {$cy + 0.3}] [expr {$x_last + 0.2}] [expr {$cy + 2.2}]
    both via2 [expr {[lindex $drain_trunk 0] + 0.1}] [expr {$cy + 0.4}] \
        [expr {[lindex $drain_trunk 1] - 0.1}] [expr {$cy + 2.1}]

    # source bar across the centre, tapping the guard ring on the way
    set x_tap [expr {$cx + $ring_x}]
    rect metal2 [expr {-$source_x}] [expr {$cy - 2.2}] $source_x [expr {$cy - 0.3}]
    both metal1 [expr {$x_tap - 0.16}] [expr {$cy - 2.2}] [expr {$x_tap + 0.16}] [expr {$cy - 0.3}]
    both via1 [expr {$x_tap - 0.13}] [expr {$cy - 2.1}] [expr {$x_tap + 0.13}] [expr {$cy - 0.4}]

    # gate bars over the alternating contacts, up to m2, over to the gate trunk
    set x0 [expr {$cx - ($nf - 1) * $pitch / 2.0 - 0.145}]
    set x1 [expr {$cx + ($nf - 1) * $pitch / 2.0 + 0.145}]
    foreach side {1 -1} {
        set ya [expr {$cy + $side * $p}]
        set yb [expr {$cy + $side * ($p + 0.4)}]
        set y0 [expr {min($ya, $yb)}]
        set y1 [expr {max($ya, $yb)}]
        both metal1 $x0 $y0 $x1 $y1
        both via1 [expr {$x0 + 0.03}] [expr {$y0 + 0.07}] [expr {$x1 - 0.03}] [expr {$y1 - 0.07}]
        both metal2 $x0 $y0 [lindex $gate_trunk 1] $y1
        both via2 [expr {[lindex $gate_trunk 0] + 0.1}] [expr {$y0 + 0.06}] \
            [expr {[lindex $gate_trunk 1] - 0.1}] [expr {$y1 - 0.06}]
    }
}

# Draw the trunks of one stage and its cross-coupling. The A link joins the
# left drains to the right gates, the B link the right drains to the left
# gates, at two heights and with equal length.
proc stage {bottom top name_a name_b mim_x} {
    global gate_trunk drain_trunk
    lassign $gate_trunk g0 g1
    lassign $drain_trunk d0 d1
    both metal3 $g0 [expr {$bottom - 3.2}] $g1 [expr {$top + 3.2}]
    both metal3 $d0 [expr {$bottom + 0.3}] $d1 [expr {$top + 2.2}]

    set c [expr {($bottom + $top) / 2.0}]
    set far [expr {max(-$d0, $mim_x + 1.0)}]
    set link_a [list [expr {-$far}] [expr {$c + 0.2}] [expr {-$g0}] [expr {$c + 1.8}]]
    set link_b [list $g0 [expr {$c - 1.8}] $far [expr {$c - 0.2}]]
    rect metal4 {*}$link_a
    rect metal4 {*}$link_b
    tag $name_a metal4 {*}$link_a
    tag $name_b metal4 {*}$link_b

    # via3 from each link onto its two trunks
    foreach {x0 x1 y} [list $d0 $d1 [expr {$c + 1.0}] [expr {-$g1}] [expr {-$g0}] [expr {$c + 1.0}] \
            [expr {-$d1}] [expr {-$d0}] [expr {$c - 1.0}] $g0 $g1 [expr {$c - 1.0}]] {
        rect via3 [expr {$x0 + 0.1}] [expr {$y - 0.6}] [expr {$x1 - 0.1}] [expr {$y + 0.6}]
    }
}

# Transistors
device p sky130_fd_pr__pfet_01v8 M1P 4 $y1p
device n sky130_fd_pr__nfet_01v8_lvt M1N 2 $y1n
device n sky130_fd_pr__nfet_01v8_lvt M2N 2 $y2n
device p sky130_fd_pr__pfet_01v8 M2P 6 $y2p

# Straps, with the MID bars reaching out to their own trunks
set mid_x [expr {-[lindex $mid_trunk 0]}]
set bar_x 7.0
wire p 4 $y1p $mid_x
wire n 2 $y1n $bar_x
wire n 2 $y2n $mid_x
wire p 6 $y2p $bar_x

# MID trunks join the stage 1 PMOS sources to the stage 2 NMOS sources
lassign $mid_trunk m0 m1
both metal3 $m0 [expr {$y1p - 2.2}] $m1 [expr {$y2n - 0.3}]
foreach y [list $y1p $y2n] {
    both via2 [expr {$m0 + 0.1}] [expr {$y - 2.1}] [expr {$m1 - 0.1}] [expr {$y - 0.4}]
}

# Deep n-well under the stage 2 NMOS. The n-well ring overlaps the deep
# n-well by 0.4 um outside and 1.03 um inside, and merges with the stage 2
# PMOS well, whose guard rings tie it to VREC.
set hole_x 5.135
set hole_y 3.77
rect dnwell [expr {-$hole_x - 1.03}] [expr {$y2n - $hole_y - 1.03}] [expr {$hole_x + 1.03}] [expr {$y2n + $hole_y + 1.03}]
rect nwell [expr {-$hole_x - 1.43}] [expr {$y2n - $hole_y - 1.43}] [expr {$hole_x + 1.43}] [expr {$y2p + 3.595}]
rect pwell [expr {-$hole_x}] [expr {$y2n - $hole_y}] $hole_x [expr {$y2n + $hole_y}]

# MIM cells (um): half width and height of the bottom plate, and the top
# plate's centre left of the cell origin, because the generator adds the
# bottom plate contact on the right. The cells sit 2 um apart.
set mim_gap 2.0
set mim_offset 0.73
array set mim_half {21 11.43 24 12.93}
array set mim_height {21 21.4 24 24.4}
set c1_origin [expr {-$mim_gap / 2 - $mim_half(21)}]
set c2_origin [expr {$c1_origin - $mim_half(21) - $mim_gap - $mim_half(24)}]
set c1_x [expr {$c1_origin - $mim_offset}]
set c2_x [expr {$c2_origin - $mim_offset}]
set y_mim 32.6

# Cross-coupled stages, each link running out to its MIM
stage $y2n $y2p A2 B2 [expr {-$c2_x}]
stage $y1p $y1n A1 B1 [expr {-$c1_x}]

# MIMs side by side, the right pair flipped, bottom plates on the RF pins
foreach {name w origin} [list C1A 21 $c1_origin C2A 24 $c2_origin] {
    at [expr {$origin - $mim_half($w)}] $y_mim
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    set mirror [string map {A B} $name]
    at [expr {-$origin - $mim_half($w)}] $y_mim
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $mirror w $w l $w
    select cell $mirror
    sideways
    select clear
}

# RF pins join the two bottom plates of each side
set rf_x0 [expr {$c2_origin + $mim_half(24)}]
set rf_x1 [expr {$c1_origin - $mim_half(21)}]
set rf_y1 [expr {$y_mim + $mim_height(21)}]
both metal3 $rf_x0 $y_mim $rf_x1 $rf_y1
tag RFP metal3 $rf_x0 $y_mim $rf_x1 $rf_y1
tag RFN metal3 [expr {-$rf_x1}] $y_mim [expr {-$rf_x0}] $rf_y1

# Top plates drop onto their links. Both drops of a stage start at the lower
# link, so the A and B routes keep the same length. Stage 1 drops on met5
# to cross the stage 2 links.
set c2 [expr {($y2n + $y2p) / 2.0}]
set c1 [expr {($y1p + $y1n) / 2.0}]
both metal4 [expr {$c2_x - 1.0}] [expr {$c2 - 1.8}] [expr {$c2_x + 1.0}] [expr {$y_mim + 2.0}]
both metal4 [expr {$c1_x - 1.0}] [expr {$y_mim - 2.6}] [expr {$c1_x + 1.0}] [expr {$y_mim + 2.0}]
both via4 [expr {$c1_x - 0.7}] [expr {$y_mim - 2.4}] [expr {$c1_x + 0.7}] [expr {$y_mim - 1.0}]
both metal5 [expr {$c1_x - 1.0}] [expr {$c1 - 1.8}] [expr {$c1_x + 1.0}] [expr {$y_mim - 0.8}]
rect via4 [expr {$c1_x - 0.7}] [expr {$c1 + 0.3}] [expr {$c1_x + 0.7}] [expr {$c1 + 1.7}]
rect via4 [expr {-$c1_x - 0.7}] [expr {$c1 - 1.7}] [expr {-$c1_x + 0.7}] [expr {$c1 - 0.3}]

# Ports and inner nets
tag VSS metal2 -0.5 [expr {$y1n - 2.2}] 0.5 [expr {$y1n - 0.3}]
tag VREC metal2 -0.5 [expr {$y2p - 2.2}] 0.5 [expr {$y2p - 0.3}]
tag MID metal2 -0.5 [expr {$y2n - 2.2}] 0.5 [expr {$y2n - 0.3}]

select top cell
gds write rectifier.gds
quit -noprompt
