# Row-stack layout procedures for Magic (sky130A), sourced by the cell scripts in designs/scia/mag/.
#
# Devices come from Magic's own device generator, each in its guard ring, and rows stacked in y
# share the horizontal sides of their rings (FIXED_BBOX edges abut). Every device terminal is
# brought out on a metal2 bar that runs sideways to the metal3 trunk of its net; the trunks stand
# side by side in a bus. Units: Magic internal units (magscale 1 2 in sky130A: 1 unit = 0.005 um);
# procedures that take um say so in their names.
#
# Geometry of a generated device is read back from the .mag file Magic writes for it (its viali
# contacts): the source/drain strips and the top and bottom gate contacts.

namespace eval rows {
    variable dev_dir ""        ;# folder for the generated device cells' .mag files
    variable bars {}           ;# list of {net y x_lo x_hi}: metal2 bars waiting for their trunk
    variable ends              ;# array net -> list of y its trunk must also reach (pins, rails)
    array set ends {}
    variable trunk_x           ;# array net -> x centre of its metal3 trunk
    array set trunk_x {}
    variable ring_net          ;# array ntype -> net of that kind's guard rings (VSS, VDD)
    array set ring_net {}

    # Metal sizes (units of 0.005 um)
    variable half_bar 30       ;# metal2 bar: 0.30 um tall
    variable half_v1 26        ;# via1 (m2c): 0.26 um square, Magic's minimum with surround
    variable half_v2 28        ;# via2 (m3c): 0.28 um square
    variable half_trunk 40     ;# metal3 trunk: 0.40 um wide
    variable bar_off 55        ;# source bar 0.275 um above, drain bar 0.275 um below the centre
    variable space_m2 28       ;# metal2 spacing, 0.14 um
    variable half_rail 48      ;# metal1 rail: 0.48 um tall
}

proc rows::u {x_um} { return [expr {int(round($x_um * 200.0))}] }

proc rows::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# viali rectangles of a saved cell, as a list of {x0 y0 x1 y1} in the cell's own units.
proc rows::read_viali {magfile} {
    set f [open $magfile r]
    set text [read $f]
    close $f
    set out {}
    set in 0
    foreach line [split $text "\n"] {
        if {[string match "<< *" $line]} {
            set in [expr {$line eq "<< viali >>"}]
            continue
        }
        if {$in && [lindex $line 0] eq "rect"} {
            set r [lrange $line 1 end]
            if {[llength $r] != 4 || [llength [lsearch -all -not -regexp $r {^-?[0-9]+$}]] > 0} {
                error "rows: unreadable rect line in $magfile: $line"
            }
            lappend out $r
        }
    }
    if {[llength $out] == 0} { error "rows: no viali contacts in $magfile" }
    return $out
}

# Place a generated device with the lower-left corner of its FIXED_BBOX at (x, y).
# Returns a dict: strips (x centre, y0, y1 of each source/drain strip, left to right),
# gates (x0 y0 x1 y1 of each top gate contact), bgates (bottom), ring and ring_r (x of the left
# and right rings' centre lines, the FIXED_BBOX edges), bbox (absolute FIXED_BBOX). The rings have contacts on their
# left and right sides only, so that abutting rows share their top and bottom tap strips.
proc rows::place_dev {inst type w_f_um l_um nf x y} {
    variable dev_dir
    if {$w_f_um < 1.0} { error "rows: $inst finger width $w_f_um um is below the 1.0 um the bars need" }
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$type $inst w $w_f_um l $l_um nf $nf guard 1 gtc 0 gbc 0
    set cd [instance list celldef $inst]
    if {$cd eq ""} { error "rows: the generator made no cell for $inst" }
    set fb [cellname property $cd FIXED_BBOX]
    set here [pwd]
    cd $dev_dir
    writeall force $cd
    cd $here
    set rects [rows::read_viali [file join $dev_dir $cd.mag]]
    set dx [expr {$x - [lindex $fb 0]}]
    set dy [expr {$y - [lindex $fb 1]}]
    set ringx [lindex $fb 0]
    set strips {}
    set gates {}
    set bgates {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set w [expr {$x1 - $x0}]
        set h [expr {$y1 - $y0}]
        set xc [expr {($x0 + $x1) / 2}]
        set yc [expr {($y0 + $y1) / 2}]
        if {abs($xc - $ringx) < 5} {
            error "rows: $inst has a via on its guard ring"
        } elseif {$h > $w && abs($yc) < 5} {
            lappend strips [list [expr {$xc + $dx}] [expr {$y0 + $dy}] [expr {$y1 + $dy}]]
        } elseif {$w >= $h && $yc > 0} {
            lappend gates [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        } elseif {$w >= $h && $yc < 0} {
            lappend bgates [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        } else {
            error "rows: $inst has a contact that fits no class: $r"
        }
    }
    set strips [lsort -integer -index 0 $strips]
    set gates [lsort -integer -index 0 $gates]
    set bgates [lsort -integer -index 0 $bgates]
    if {[llength $strips] != $nf + 1} { error "rows: $inst has [llength $strips] strips for nf $nf" }
    if {[llength $gates] != $nf} { error "rows: $inst has [llength $gates] top gate contacts for nf $nf" }
    set ring [expr {$ringx + $dx}]
    set bbox [list $x $y [expr {[lindex $fb 2] + $dx}] [expr {[lindex $fb 3] + $dy}]]
    return [dict create strips $strips gates $gates bgates $bgates ring $ring \
                ring_r [lindex $bbox 2] bbox $bbox]
}

# A metal2 bar of a net at height y over [x_lo, x_hi]; trunks extends it to the net's trunk.
proc rows::bar {net y x_lo x_hi} {
    variable bars
    lappend bars [list $net $y $x_lo $x_hi]
}

proc rows::xt {net} {
    variable trunk_x
    if {![info exists trunk_x($net)]} { error "rows: net $net has no trunk" }
    return $trunk_x($net)
}

# Index of the x value in a list nearest to x
proc rows::nearest {xs x} {
    set best 0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {abs([lindex $xs $i] - $x) < abs([lindex $xs $best] - $x)} { set best $i }
    }
    return $best
}

proc rows::span {xs} {
    set xs [lsort -integer $xs]
    return [list [expr {[lindex $xs 0] - 40}] [expr {[lindex $xs end] + 40}]]
}

# via1 with metal1 0.03 um past it in y (dir v) or in x (dir h): the rule is directional.
proc rows::via1 {xc yc {dir v}} {
    variable half_v1
    set ex [expr {$dir eq "h" ? $half_v1 + 6 : $half_v1}]
    set ey [expr {$dir eq "v" ? $half_v1 + 6 : $half_v1}]
    rows::rect m1 [expr {$xc - $ex}] [expr {$yc - $ey}] [expr {$xc + $ex}] [expr {$yc + $ey}]
    rows::rect m2c [expr {$xc - $half_v1}] [expr {$yc - $half_v1}] [expr {$xc + $half_v1}] [expr {$yc + $half_v1}]
}

# li to metal1 contact (mcon, 0.17 um) under a via1 on a guard ring's left side.
proc rows::ring_via {xc yc} {
    rows::rect mcon [expr {$xc - 17}] [expr {$yc - 17}] [expr {$xc + 17}] [expr {$yc + 17}]
    rows::via1 $xc $yc v
}

# Wire one placed device: sources on even strips, drains on odd strips (so the outer strips of an
# even-finger device are sources), gate by its top contacts with one via1 on the contact nearest
# the gate's trunk, body by the ring strip on the trunk's side.
proc rows::wire_dev {dev d_net g_net s_net b_net} {
    variable bar_off
    set strips [dict get $dev strips]
    set gates [dict get $dev gates]
    set bgates [dict get $dev bgates]
    lassign [dict get $dev bbox] bx0 by0 bx1 by1
    set yc [expr {($by0 + $by1) / 2}]
    set y_s [expr {$yc + $bar_off}]
    set y_d [expr {$yc - $bar_off}]
    set i 0
    set xs {}
    set xd {}
    foreach s $strips {
        lassign $s xc sy0 sy1
        if {$i % 2 == 0} {
            rows::via1 $xc $y_s
            lappend xs $xc
        } else {
            rows::via1 $xc $y_d
            lappend xd $xc
        }
        incr i
    }
    rows::bar $s_net $y_s {*}[rows::span $xs]
    rows::bar $d_net $y_d {*}[rows::span $xd]

    # gate
    lassign [lindex $gates 0] gx0 gy0 gx1 gy1
    set glast [lindex $gates end]
    rows::rect m1 [expr {$gx0 - 12}] [expr {$gy0 - 6}] [expr {[lindex $glast 2] + 12}] [expr {$gy1 + 6}]
    set centres {}
    foreach g $gates { lappend centres [expr {([lindex $g 0] + [lindex $g 2]) / 2}] }
    lassign [lindex $gates [rows::nearest $centres [rows::xt $g_net]]] gx0 gy0 gx1 gy1
    set gxc [expr {($gx0 + $gx1) / 2}]
    set gyc [expr {($gy0 + $gy1) / 2}]
    rows::via1 $gxc $gyc h
    rows::bar $g_net $gyc {*}[rows::span $gxc]

    # body, at the height of the bottom gate contacts
    lassign [lindex $bgates 0] bgx0 bgy0 bgx1 bgy1
    set byc [expr {($bgy0 + $bgy1) / 2}]
    set rings [list [dict get $dev ring] [dict get $dev ring_r]]
    set rx [lindex $rings [rows::nearest $rings [rows::xt $b_net]]]
    rows::ring_via $rx $byc
    rows::bar $b_net $byc {*}[rows::span $rx]
}

# Wire an interdigitated pair drawn as one device. pattern names each finger from left to right:
# A, B or D (dummy). A and B come in units of two fingers around their drain strip, between
# source strips; a dummy sits at each end. Four bars cross the strips: A's drains, the sources
# with the dummies' outer strips, B's drains, and the body. A's gates join on their top contacts,
# B's on their bottom ones. A dummy's gate is tied on metal1 to its outer strip, so the dummy has
# gate, drain and source on the source net.
proc rows::wire_pair {dev pattern a_d a_g b_d b_g s_net b_net} {
    variable bars
    set strips [dict get $dev strips]
    set gates [dict get $dev gates]
    set bgates [dict get $dev bgates]
    set nf [llength $pattern]
    if {[llength $strips] != $nf + 1} { error "rows: the pair has [llength $strips] strips for $nf fingers" }
    if {[lindex $pattern 0] ne "D" || [lindex $pattern end] ne "D"} { error "rows: the pair's pattern must start and end with a dummy" }
    if {[llength [dict get $dev bgates]] != $nf} { error "rows: the pair has [llength $bgates] bottom gate contacts for $nf fingers" }

    # four bar heights, evenly spread over the strips
    lassign [lindex $strips 0] - sy0 sy1
    set p [expr {($sy1 - $sy0) / 5}]
    if {$p < 90} { error "rows: the pair's fingers are too short for four bars" }
    set y_a [expr {$sy1 - $p}]
    set y_s [expr {$sy1 - 2 * $p}]
    set y_b [expr {$sy1 - 3 * $p}]
    set y_body [expr {$sy1 - 4 * $p}]

    # strip k lies between fingers k-1 and k; a drain strip has one device's unit on both sides
    set xa {}
    set xb {}
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [lindex $strips $k 0]
        set left [expr {$k > 0 ? [lindex $pattern [expr {$k - 1}]] : "-"}]
        set right [expr {$k < $nf ? [lindex $pattern $k] : "-"}]
        if {$left eq $right && $left ne "D" && ($k % 2) == 0} {
            if {$left eq "A"} { rows::via1 $xc $y_a; lappend xa $xc } else { rows::via1 $xc $y_b; lappend xb $xc }
        } elseif {($k % 2) == 1 || $left eq "-" || $right eq "-"} {
            rows::via1 $xc $y_s
            lappend xs $xc
        } else {
            error "rows: strip $k of the pair lies between $left and $right"
        }
    }
    rows::bar $a_d $y_a {*}[rows::span $xa]
    rows::bar $s_net $y_s {*}[rows::span $xs]
    rows::bar $b_d $y_b {*}[rows::span $xb]

    # gates
    set ga {}
    set gb {}
    for {set f 0} {$f < $nf} {incr f} {
        set kind [lindex $pattern $f]
        if {$kind eq "A"} {
            lassign [lindex $gates $f] x0 y0 x1 y1
            set gyc [expr {($y0 + $y1) / 2}]
            rows::via1 [expr {($x0 + $x1) / 2}] $gyc h
            lappend ga [expr {($x0 + $x1) / 2}]
        } elseif {$kind eq "B"} {
            lassign [lindex $bgates $f] x0 y0 x1 y1
            set bgyc [expr {($y0 + $y1) / 2}]
            rows::via1 [expr {($x0 + $x1) / 2}] $bgyc h
            lappend gb [expr {($x0 + $x1) / 2}]
        } elseif {$kind eq "D"} {
            # metal1 from the top contact over to the outer strip and down onto it
            lassign [lindex $gates $f] x0 y0 x1 y1
            set k [expr {$f == 0 ? 0 : $nf}]
            lassign [lindex $strips $k] sx - ssy1
            set gxc [expr {($x0 + $x1) / 2}]
            rows::rect m1 [expr {min($sx - 23, $gxc)}] [expr {$y0 - 6}] [expr {max($sx + 23, $gxc)}] [expr {$y1 + 6}]
            rows::rect m1 [expr {$sx - 23}] [expr {$ssy1 - 12}] [expr {$sx + 23}] [expr {$y1 + 6}]
        } else {
            error "rows: finger $f of the pair is '$kind', not A, B or D"
        }
    }
    rows::bar $a_g $gyc {*}[rows::span $ga]
    rows::bar $b_g $bgyc {*}[rows::span $gb]

    # body
    set rings [list [dict get $dev ring] [dict get $dev ring_r]]
    set rx [lindex $rings [rows::nearest $rings [rows::xt $b_net]]]
    rows::ring_via $rx $y_body
    rows::bar $b_net $y_body {*}[rows::span $rx]
}

# A height that the net's trunk must reach beyond its bars (a pin or a rail).
proc rows::reach {net y} {
    variable ends
    lappend ends($net) $y
}

# Metal3 trunks at the given x centres, joined to every bar of their net by a via2, and the bars
# painted from their ends to the trunk. Two bars of different nets closer than the metal2 spacing
# stop the build.
proc rows::trunks {} {
    variable bars
    variable ends
    variable half_bar
    variable half_v2
    variable half_trunk
    variable space_m2
    set painted {}
    foreach b $bars {
        lassign $b net y x_lo x_hi
        set xt [rows::xt $net]
        lappend painted [list $net $y [expr {min($x_lo, $xt - $half_trunk)}] [expr {max($x_hi, $xt + $half_trunk)}]]
    }
    set n [llength $painted]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $painted $i] na ya a0 a1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $painted $j] nb yb b0 b1
            if {$na ne $nb && abs($ya - $yb) < 2 * $half_bar + $space_m2
                && $a0 < $b1 + $space_m2 && $b0 < $a1 + $space_m2} {
                error "rows: the bars of $na and $nb overlap at y $ya and $yb"
            }
        }
    }

    array set lo {}
    array set hi {}
    foreach b $painted {
        lassign $b net y x0 x1
        set xt [rows::xt $net]
        rows::rect m2 $x0 [expr {$y - $half_bar}] $x1 [expr {$y + $half_bar}]
        rows::rect m3c [expr {$xt - $half_v2}] [expr {$y - $half_v2}] [expr {$xt + $half_v2}] [expr {$y + $half_v2}]
        if {![info exists lo($net)] || $y < $lo($net)} { set lo($net) $y }
        if {![info exists hi($net)] || $y > $hi($net)} { set hi($net) $y }
    }
    foreach net [array names ends] {
        foreach y $ends($net) {
            if {![info exists lo($net)] || $y < $lo($net)} { set lo($net) $y }
            if {![info exists hi($net)] || $y > $hi($net)} { set hi($net) $y }
        }
    }
    foreach net [array names lo] {
        set xt [rows::xt $net]
        rows::rect m3 [expr {$xt - $half_trunk}] [expr {$lo($net) - 60}] [expr {$xt + $half_trunk}] [expr {$hi($net) + 60}]
    }
    return [array get hi]
}

# A supply rail on metal1 from x0 to x1 at height y, joined to the net's trunk by a via1 and a
# via2, and labelled as a port in the schematic's order. Call before trunks.
proc rows::rail {net index y x0 x1} {
    variable half_rail
    set xt [rows::xt $net]
    rows::rect m1 $x0 [expr {$y - $half_rail}] $x1 [expr {$y + $half_rail}]
    rows::via1 $xt $y h
    rows::bar $net $y $xt $xt
    box values $x0 [expr {$y - $half_rail}] $x1 [expr {$y + $half_rail}]
    label $net c metal1
    port make $index
}

# A port label on a net's trunk at height y (metal3), numbered in the schematic's port order.
# Call after trunks, for a y the trunk reaches (rows::reach).
proc rows::pin {net index y} {
    variable half_trunk
    set xt [rows::xt $net]
    box values [expr {$xt - $half_trunk}] [expr {$y - 40}] [expr {$xt + $half_trunk}] [expr {$y + 40}]
    label $net c metal3
    port make $index
}
