# Row-stack layout procedures for Magic (sky130A), sourced by the cell scripts in designs/scia/mag/.
#
# A cell is one column of MOS devices from Magic's own device generator, each in its guard ring,
# stacked so that neighbouring rings share their horizontal side (FIXED_BBOX edges abut).
# Every device terminal is brought out on a metal2 bar that runs left to a metal3 trunk of its
# net; the trunks stand side by side in a bus left of the column. Units: Magic internal units
# (magscale 1 2 in sky130A: 1 unit = 0.005 um); procedures that take um say so in their names.
#
# Geometry of a generated device is read back from the .mag file Magic writes for it (its viali
# contacts): the source/drain strips and the top and bottom gate contacts.

namespace eval rows {
    variable dev_dir ""        ;# folder for the generated device cells' .mag files
    variable bars {}           ;# list of {net y x_end}: metal2 bar ends waiting for their trunk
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
# gates (x0 y0 x1 y1 of each top gate contact), bgates (bottom), ring (x of the left ring's
# centre line, the FIXED_BBOX edge), bbox (absolute FIXED_BBOX). The rings have contacts on their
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
    return [dict create strips $strips gates $gates bgates $bgates ring $ring bbox $bbox]
}

# A metal2 bar from the left (its trunk, joined later) to x_end at height y.
proc rows::bar {net y x_end} {
    variable bars
    lappend bars [list $net $y $x_end]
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
# even-finger device are sources), gate by its top contacts, body by the left ring strip.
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
    set xs_end 0
    set xd_end 0
    foreach s $strips {
        lassign $s xc sy0 sy1
        if {$i % 2 == 0} {
            rows::via1 $xc $y_s
            set xs_end $xc
        } else {
            rows::via1 $xc $y_d
            set xd_end $xc
        }
        incr i
    }
    rows::bar $s_net $y_s [expr {$xs_end + 40}]
    rows::bar $d_net $y_d [expr {$xd_end + 40}]
    # gate: metal1 across the top contacts, one via1 on the leftmost
    lassign [lindex $gates 0] gx0 gy0 gx1 gy1
    set glast [lindex $gates end]
    rows::rect m1 [expr {$gx0 - 12}] [expr {$gy0 - 6}] [expr {[lindex $glast 2] + 12}] [expr {$gy1 + 6}]
    set gxc [expr {($gx0 + $gx1) / 2}]
    set gyc [expr {($gy0 + $gy1) / 2}]
    rows::via1 $gxc $gyc h
    rows::bar $g_net $gyc [expr {$gxc + 40}]
    # body: via1 on the left ring strip at the height of the bottom gate contacts (no bar there)
    lassign [lindex $bgates 0] bgx0 bgy0 bgx1 bgy1
    set byc [expr {($bgy0 + $bgy1) / 2}]
    set rx [dict get $dev ring]
    rows::ring_via $rx $byc
    rows::bar $b_net $byc [expr {$rx + 40}]
}

# Metal3 trunks at the given x centres, joined to every bar of their net by a via2, and the bars
# painted from the trunk to their ends.
proc rows::trunks {} {
    variable bars
    variable trunk_x
    variable half_bar
    variable half_v2
    variable half_trunk
    array set lo {}
    array set hi {}
    foreach b $bars {
        lassign $b net y x_end
        if {![info exists trunk_x($net)]} { error "rows: net $net has no trunk" }
        set xt $trunk_x($net)
        rows::rect m2 [expr {$xt - $half_trunk}] [expr {$y - $half_bar}] $x_end [expr {$y + $half_bar}]
        rows::rect m3c [expr {$xt - $half_v2}] [expr {$y - $half_v2}] [expr {$xt + $half_v2}] [expr {$y + $half_v2}]
        if {![info exists lo($net)] || $y < $lo($net)} { set lo($net) $y }
        if {![info exists hi($net)] || $y > $hi($net)} { set hi($net) $y }
    }
    foreach net [array names lo] {
        set xt $trunk_x($net)
        rows::rect m3 [expr {$xt - $half_trunk}] [expr {$lo($net) - 60}] [expr {$xt + $half_trunk}] [expr {$hi($net) + 60}]
    }
    return [array get hi]
}

# A port label on the top end of a net's trunk (metal3), numbered in the schematic's port order.
proc rows::pin {net index top_y} {
    variable trunk_x
    variable half_trunk
    set xt $trunk_x($net)
    box values [expr {$xt - $half_trunk}] [expr {$top_y - 40}] [expr {$xt + $half_trunk}] [expr {$top_y + 40}]
    label $net c metal3
    port make $index
}
