# Limiter layout

drc off
snap internal
load limiter -silent
box 0 0 0 0

# Draw one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Stack a via between two metals on a square pad
proc via {cut lower upper x y {size 0.32} {pad 0.4}} {
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$size / 2.0}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a kit device with its center at x y
proc place {name device x y args} {
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$device $name $args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent ${x}um ${y}um
    select clear
}

# Nets, each with one vertical trunk on metal3 at the left edge
# VREF sits at the edge beside VSS, and IBIAS between VSS and PBIAS, because
# trunks side by side coupled the REFOK edge into IBIAS and VREF (12 fF each).
set nets {VREF VSS IBIAS PBIAS VREC VSENSE TAIL MIR GATE FLOOR ONSET REFOK REFOKB TAP BOOST BOOSTN BOOSTL RAMP RAMPS PDR}
set trunk_pitch 1.2
set index 0
foreach net $nets {
    set trunk($net) [expr {1.0 + $index * $trunk_pitch}]
    incr index
}
set left [expr {$trunk([lindex $nets end]) + 3.0}]
set track_pitch 0.8

# Run a metal2 track from the trunk to xmax, with its via to the trunk
proc track {net y xmax} {
    global trunk span
    if {[info exists span($net)]} {
        lassign $span($net) y0 y1
        set span($net) [list [expr {min($y0, $y)}] [expr {max($y1, $y)}]]
    } else {
        set span($net) [list $y $y]
    }
    rect metal2 [expr {$trunk($net) - 0.2}] [expr {$y - 0.15}] $xmax [expr {$y + 0.15}]
    via via2 metal2 metal3 $trunk($net) $y 0.32 0.6
}

# Drop a metal1 stub from y0 to a track and land it with a via
proc stub {x y0 y} {
    if {$y < $y0} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $y0
    } else {
        rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] [expr {$y + 0.16}]
    }
    via via1 metal1 metal2 $x $y 0.26 0.32
}

# Draw one row of transistors with a channel of tracks below (sources and
# drains) and above (gates)
# Each entry: device w l nf even_net gate_net odd_net, where the even
# stripes (0, 2, ...) go to even_net.
proc row {y type tapnet entries {gap 1.0} {columns 0}} {
    global left track_pitch trunk
    if {$type eq "n"} {set dy 0.155; set pad 0.16} else {set dy 0.18; set pad 0.205}
    set x $left
    set low 1e9
    set high -1e9
    set places {}
    set gaps {}
    foreach entry $entries {
        lassign $entry device w l nf even gate odd
        set pitch [expr {$l + 0.29}]
        set width [expr {$nf * $pitch + 0.29}]
        set cx [expr {$x + $width / 2.0}]
        lappend places [list $cx $entry]
        set low [expr {min($low, $y - $w / 2.0 - $dy)}]
        set high [expr {max($high, $y + $w / 2.0 - $dy + $pad + 0.23)}]
        lappend gaps [expr {$x + $width + $gap / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    set xmax $x

    # Collect the nets of each channel, in order of first use
    set below {}
    set above {}
    foreach place $places {
        lassign [lindex $place 1] device w l nf even gate odd
        foreach net [list $even $odd] {
            if {[lsearch $below $net] < 0} {lappend below $net}
        }
        if {[lsearch $above $gate] < 0} {lappend above $gate}
    }
    set i 0
    foreach net $below {
        set ybelow($net) [expr {$low - 1.2 - $i * $track_pitch}]
        track $net $ybelow($net) $xmax
        incr i
    }
    set bottom [expr {$low - 1.2 - $i * $track_pitch}]
    set i 0
    foreach net $above {
        set yabove($net) [expr {$high + 1.0 + $i * $track_pitch}]
        track $net $yabove($net) $xmax
        incr i
    }
    set top [expr {$high + 1.0 + $i * $track_pitch}]

    # Tap strip under the row on local interconnect, tied at its left end
    # Stubs cross it on metal1 without contacts.
    if {$type eq "n"} {
        set diff psubdiff; set cont psubdiffcont
    } else {
        set diff nsubdiff; set cont nsubdiffcont
        rect nwell [expr {$left - 2.2}] [expr {$low - 1.2}] [expr {$xmax + 0.6}] [expr {$high + 0.1}]
    }
    set yt [expr {$low - 0.6}]
    set x0 [expr {$left - 1.6}]
    rect $diff $x0 [expr {$yt - 0.25}] [expr {$xmax - 0.4}] [expr {$yt + 0.25}]
    rect $cont [expr {$x0 + 0.15}] [expr {$yt - 0.085}] [expr {$xmax - 0.55}] [expr {$yt + 0.085}]
    rect locali [expr {$x0 + 0.07}] [expr {$yt - 0.17}] [expr {$xmax - 0.47}] [expr {$yt + 0.17}]
    rect viali [expr {$x0 + 0.2}] [expr {$yt - 0.085}] [expr {$x0 + 0.8}] [expr {$yt + 0.085}]
    rect metal1 [expr {$x0 + 0.14}] [expr {$yt - 0.145}] [expr {$x0 + 0.86}] [expr {$yt + 0.145}]
    stub [expr {$x0 + 0.5}] $yt $ybelow($tapnet)

    # Tap columns between the devices of a tall row, joined to the strip
    if {$columns} {
        foreach xc [lrange $gaps 0 end-1] {
            rect $diff [expr {$xc - 0.25}] $yt [expr {$xc + 0.25}] [expr {$high - 0.5}]
            rect $cont [expr {$xc - 0.085}] [expr {$yt + 0.3}] [expr {$xc + 0.085}] [expr {$high - 0.65}]
            rect locali [expr {$xc - 0.17}] $yt [expr {$xc + 0.17}] [expr {$high - 0.57}]
        }
    }

    # Place each device and wire its stripes down and its gates up
    set count 0
    foreach place $places {
        lassign $place cx entry
        lassign $entry device w l nf even gate odd
        incr count
        set name [string toupper [string index $device 0]]_[expr {int($y)}]_$count
        place $name $device $cx $y w $w l $l nf $nf guard 0 topc 1 botc 0
        set pitch [expr {$l + 0.29}]
        set ybot [expr {$y - $w / 2.0 - $dy}]
        set ytop [expr {$y + $w / 2.0 - $dy}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            if {$k % 2 == 0} {set net $even} else {set net $odd}
            stub $sx $ybot $ybelow($net)
        }
        set g0 [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
        set g1 [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $pitch}]
        set half [expr {max(0.145, ($l - 0.04) / 2.0)}]
        rect metal1 [expr {$g0 - $half}] [expr {$ytop + $pad}] [expr {$g1 + $half}] [expr {$ytop + $pad + 0.23}]
        stub [expr {($g0 + $g1) / 2.0}] [expr {$ytop + $pad + 0.23}] $yabove($gate)
    }
    return [list $bottom $top $xmax]
}

# Bias mirrors, OTA sink, REFOK logic and boost ramp, with MB split around MN and M3, M4
# common-centroid between dummies
set rowa 0
lassign [row $rowa n VSS {
    {nfet_01v8 0.5 4 1 VSS VSS VSS}
    {nfet_01v8 0.5 4 1 VSS IBIAS IBIAS}
    {nfet_01v8 0.5 4 1 VSS IBIAS PBIAS}
    {nfet_01v8 0.5 4 1 VSS IBIAS IBIAS}
    {nfet_01v8 0.5 4 1 VSS VSS VSS}
    {nfet_01v8_lvt 4 2 1 VSS VSS VSS}
    {nfet_01v8_lvt 4 2 1 FLOOR MIR MIR}
    {nfet_01v8_lvt 4 2 1 FLOOR MIR GATE}
    {nfet_01v8_lvt 4 2 1 FLOOR MIR GATE}
    {nfet_01v8_lvt 4 2 1 FLOOR MIR MIR}
    {nfet_01v8_lvt 4 2 1 VSS VSS VSS}
    {nfet_01v8_lvt 10 0.25 1 VSS REFOKB PDR}
    {nfet_01v8 0.42 0.15 1 VSS REFOK REFOKB}
    {nfet_01v8 0.84 0.7 1 VSS GATE BOOSTL}
    {nfet_01v8 5 4 4 BOOSTL IBIAS BOOSTN}
    {nfet_01v8 0.42 0.15 1 BOOSTN RAMP BOOST}
    {nfet_01v8 0.42 0.15 1 VSS REFOKB RAMP}
    {nfet_01v8 5 2.5 1 VSS RAMP VSS}
}] bottom_a top_a right_a

# Floor and shunt, interdigitated as F F F S F F F F F F S F F F between dummies
set rowb [expr {$top_a + 32.0}]
set entries {{nfet_01v8 50 0.35 1 VSS VSS VSS}}
foreach unit {F F F S F F F F F F S F F F} {
    if {$unit eq "F"} {
        lappend entries {nfet_01v8 50 0.35 2 VSS FLOOR FLOOR}
    } else {
        lappend entries {nfet_01v8 50 0.35 2 VSS GATE VREC}
    }
}
lappend entries {nfet_01v8 50 0.35 1 VSS VSS VSS}
lassign [row $rowb n VSS $entries 1.6 1] bottom_b top_b right_b

# Bias, onset and boost PMOS in one well on VREC, MT split around MZ
# The row sits 11 um up, so its ten source and drain tracks clear the
# shunt row's gate tracks.
set rowc [expr {$top_b + 11.0}]
lassign [row $rowc p VREC {
    {pfet_01v8 1 2 1 VREC VREC VREC}
    {pfet_01v8 1 2 1 VREC PBIAS TAIL}
    {pfet_01v8 1 2 1 VREC PBIAS PBIAS}
    {pfet_01v8 1 2 1 VREC PBIAS TAIL}
    {pfet_01v8 1 2 1 VREC VREC VREC}
    {pfet_01v8 1 0.15 1 VREC REFOK REFOKB}
    {pfet_01v8 4 0.15 1 VREC REFOK ONSET}
    {pfet_01v8 4 0.23 1 ONSET GATE GATE}
    {pfet_01v8 4 0.23 1 ONSET GATE GATE}
    {pfet_01v8 2 2 2 VREC BOOST BOOST}
    {pfet_01v8 2 2 2 VREC BOOST TAIL}
    {pfet_01v8 2 20 1 VREC BOOST MIR}
    {pfet_01v8 1 2 1 VREC PBIAS RAMPS}
    {pfet_01v8 0.42 0.15 1 RAMPS REFOKB RAMP}
}] bottom_c top_c right_c

# Input pair in its own well on TAIL, common-centroid between dummies
set rowd [expr {$top_c + 8.0}]
lassign [row $rowd p TAIL {
    {pfet_01v8_lvt 4 2 1 TAIL TAIL TAIL}
    {pfet_01v8_lvt 4 2 1 TAIL TAP MIR}
    {pfet_01v8_lvt 4 2 1 TAIL VREF GATE}
    {pfet_01v8_lvt 4 2 1 TAIL VREF GATE}
    {pfet_01v8_lvt 4 2 1 TAIL TAP MIR}
    {pfet_01v8_lvt 4 2 1 TAIL TAIL TAIL}
}] bottom_d top_d right_d

# Channel under the divider and the capacitors
set channel {VSENSE TAP VSS VREC GATE REFOKB}
set ychannel [expr {$top_d + 1.5}]
set i 0
foreach net $channel {
    set ytrack($net) [expr {$ychannel + $i * $track_pitch}]
    incr i
}
set ybase [expr {$ychannel + $i * $track_pitch + 1.5}]

# Divider of 35 equal units in one array, 23 above the tap and 12 below,
# joined at alternate ends
set units 35
set unit_pitch 0.83
set rx [expr {$left + 1.0 + $units * $unit_pitch / 2.0}]
set ry [expr {$ybase + 39.55}]
place RDIV res_xhigh_po_0p35 $rx $ry l 75 nx $units guard 0
for {set k 0} {$k < $units - 1} {incr k} {
    set xa [expr {$rx + ($k - ($units - 1) / 2.0) * $unit_pitch - 0.125}]
    set xb [expr {$xa + $unit_pitch + 0.25}]
    if {$k % 2 == 0} {
        rect metal1 $xa [expr {$ry + 38.3}] $xb [expr {$ry + 38.7}]
    } else {
        rect metal1 $xa [expr {$ry - 38.7}] $xb [expr {$ry - 38.3}]
    }
}
set ux0 [expr {$rx - ($units - 1) / 2.0 * $unit_pitch}]
set uxtap [expr {$ux0 + 22.5 * $unit_pitch}]
set uxend [expr {$ux0 + ($units - 1) * $unit_pitch}]
set right_r [expr {$uxend + 2.0}]
stub $ux0 [expr {$ry - 37.5}] $ytrack(VSENSE)
set yres [expr {$ry + 39.55 + 1.5}]
track TAP $yres [expr {$uxtap + 0.5}]
stub $uxtap [expr {$ry + 38.7}] $yres
track VSS [expr {$yres + $track_pitch}] [expr {$uxend + 0.5}]
stub $uxend [expr {$ry + 39.4}] [expr {$yres + $track_pitch}]

# Gate pull-down resistor, with its lower end on a channel track and its
# upper end on a track of its own back to the trunk
set xres [expr {$right_r + 1.5}]
set ytop [expr {$ybase + 79.0 + 3.0}]
foreach {name length lower upper} {RPD 8.75 GATE PDR} {
    set half [expr {$length / 2.0}]
    set yc [expr {$ybase + 0.5 + $half}]
    place $name res_xhigh_po_0p35 $xres $yc l $length guard 0
    stub $xres [expr {$yc - $half}] $ytrack($lower)
    set yup [expr {max($ytop, $yc + $half + 2.5)}]
    stub $xres [expr {$yc + $half + 1.2}] $yup
    track $upper $yup [expr {$xres + 0.5}]
    set ytop [expr {$yup + $track_pitch}]
    set xres [expr {$xres + 2.5}]
}
set right_r [expr {$xres - 0.5}]

# MIM capacitors, each with a metal3 tab from its bottom plate and a metal4
# tab from its top plate down to the channel
set cx [expr {$right_r + 2.0}]
set right_cap $cx
foreach {name side top bottom} {CM1 24.75 GATE VREC CM2 24.75 GATE VREC CM3 24.75 GATE VREC CFF 15.5 TAP VSENSE CBOT 21 TAP VSS CRB 10 REFOKB VREC} {
    set cx [expr {$cx + $side / 2.0 + 1.0}]
    set cy [expr {$ybase + $side / 2.0 + 0.2}]
    place $name cap_mim_m3_1 $cx $cy w $side l $side
    set xb [expr {$cx + $side / 2.0 + 0.4}]
    rect metal3 [expr {$xb - 0.3}] $ytrack($bottom) [expr {$xb + 0.3}] [expr {$cy - $side / 2.0}]
    via via2 metal2 metal3 $xb $ytrack($bottom) 0.32 0.6
    set xt [expr {$cx - $side / 2.0}]
    rect metal4 [expr {$xt - 0.3}] [expr {$ytrack($top) - 0.2}] [expr {$xt + 0.3}] [expr {$cy - $side / 2.0 + 1.0}]
    via via3 metal3 metal4 $xt $ytrack($top) 0.32 0.6
    via via2 metal2 metal3 $xt $ytrack($top) 0.32 0.6
    set cx [expr {$cx + $side / 2.0 + 3.5}]
    set right_cap $cx
}
foreach net $channel {
    track $net $ytrack($net) $right_cap
}

# Run each trunk only between its own lowest and highest track
# A trunk over the whole height coupled every net to its neighbours.
foreach net $nets {
    lassign $span($net) y0 y1
    set y1 [expr {max($y1, $y0 + 1.0)}]
    set span($net) [list $y0 $y1]
    rect metal3 [expr {$trunk($net) - 0.2}] [expr {$y0 - 0.3}] [expr {$trunk($net) + 0.2}] [expr {$y1 + 0.3}]
}

# Label every net on its trunk, and make the cell's ports in their old order
set ports {VSS VREC VSENSE VREF IBIAS REFOK}
foreach net $nets {
    lassign $span($net) y0 y1
    set ylabel [expr {($y0 + $y1) / 2.0}]
    box [expr {$trunk($net) - 0.2}]um [expr {$ylabel - 0.2}]um [expr {$trunk($net) + 0.2}]um [expr {$ylabel + 0.2}]um
    label $net c metal3
    set number [lsearch $ports $net]
    if {$number >= 0} {
        port make [expr {$number + 1}]
    }
}

select top cell
gds write limiter.gds
quit -noprompt
