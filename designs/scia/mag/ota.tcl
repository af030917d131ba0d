# Layout of the cell `ota` (fully differential folded cascode), drawn in Magic batch mode:
#   SIZING=designs/scia/sizing.json GDS=build/gds/ota.gds LEF=build/lef/ota.lef WORK=build/mag/ota \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc designs/scia/mag/ota.tcl
# Two columns mirrored about a bus of metal3 trunks: the side of M1 (x1, y1, VOUTN) on the left,
# the side of M2 on the right. The input pair is one device in the middle, its fingers in units
# A B B A B A A B with a dummy at each end, the tail sits below it and the NMOS cascodes above it,
# so that no output trunk passes over the pair. Sizes come from
# sizing.json; a device listed in k rows has its fingers spread over them.

package require json
foreach v {SIZING GDS LEF WORK} {
    if {![info exists ::env($v)]} { puts stderr "ota.tcl: environment variable $v is not set"; exit 1 }
}
source [file join [file dirname [info script]] lib rows.tcl]

# Any error below ends Magic with exit code 1 (Magic itself exits 0 after a script error).
if {[catch {

set f [open $::env(SIZING) r]
set sizing [::json::json2dict [read $f]]
close $f
set devices [dict get $sizing ota devices]

# Terminals: D G S B, as in designs/scia/xschem/ota.sch
array set conn {
    MTAIL {tail IBIAS VSS VSS}
    M1    {x1 VINP tail VSS}
    M2    {x2 VINN tail VSS}
    M3    {x1 vbp VDD VDD}
    M4    {x2 vbp VDD VDD}
    M5    {VOUTN vbpc x1 VDD}
    M6    {VOUTP vbpc x2 VDD}
    M7    {VOUTN vbnc y1 VSS}
    M8    {VOUTP vbnc y2 VSS}
    M9    {y1 VCMFB VSS VSS}
    M10   {y2 VCMFB VSS VSS}
    MB1   {IBIAS IBIAS VSS VSS}
    MB2   {vbp IBIAS VSS VSS}
    MB3   {vbp vbp VDD VDD}
    MB4   {vbpc IBIAS VSS VSS}
    MB5   {vbpc vbpc VDD VDD}
    MB6   {vbnc vbp VDD VDD}
    MB7   {vbnc vbnc VSS VSS}
}
if {[lsort [dict keys $devices]] ne [lsort [array names conn]]} {
    puts stderr "ota.tcl: sizing.json devices [lsort [dict keys $devices]] differ from the layout's [lsort [array names conn]]"
    exit 1
}

# Rows from the top. A row holds a left and a right device, or one centred device; each entry is
# {column instance device}, and the pair is {C xM12 M1 M2}. The groups are separated by the gap
# that the well edges need.
set groups {
    pmos {
        {{L xM3a M3} {R xM4a M4}}
        {{L xM3b M3} {R xM4b M4}}
        {{L xM5 M5} {R xM6 M6}}
    }
    nmos {
        {{L xM7a M7} {R xM8a M8}}
        {{L xM7b M7} {R xM8b M8}}
        {{C xM12 M1 M2}}
        {{C xMTAIL MTAIL}}
        {{L xM9a M9} {R xM10a M10}}
        {{L xM9b M9} {R xM10b M10}}
        {{L xM9c M9} {R xM10c M10}}
        {{L xM9d M9} {R xM10d M10}}
        {{L xMB1 MB1} {R xMB2 MB2}}
        {{L xMB4 MB4} {R xMB7 MB7}}
    }
    bias_pmos {
        {{L xMB5 MB5} {R xMB3 MB3}}
        {{R xMB6 MB6}}
    }
}

# Trunks from left to right, the two sides mirrored about the centre. The inputs stand between
# trunks that run the cell's whole height (VDD, vbp, VSS), which keep the outputs off them.
set trunk_order {x1 VOUTN y1 vbpc IBIAS VDD VINP tail vbp VINN VSS VCMFB vbnc y2 VOUTP x2}
set ports {VDD VSS IBIAS VINP VINN VOUTP VOUTN VCMFB}
set top_pins {VINP VINN VOUTP VOUTN VCMFB}
set bottom_pins {IBIAS}
set pitch [rows::u 0.8]
set n_trunks [llength $trunk_order]
set i 0
foreach net $trunk_order {
    set rows::trunk_x($net) [expr {int(round(($i - ($n_trunks - 1) / 2.0) * $pitch))}]
    incr i
}
# the columns stand this far either side of the centre line
set x_col [expr {$n_trunks * $pitch / 2 + [rows::u 0.4]}]

# fingers of each row: a device's nf spread over the rows that list it, the first rows taking
# the extra fingers
array set rows_of {}
foreach {group rowlist} $groups {
    foreach row $rowlist {
        foreach entry $row {
            foreach name [lrange $entry 2 end] { lappend rows_of($name) [lindex $entry 1] }
        }
    }
}
array set fingers {}
foreach name [array names rows_of] {
    set nf [dict get $devices $name nf]
    set k [llength $rows_of($name)]
    if {$nf < $k} { error "ota.tcl: $name has $nf fingers for $k rows" }
    set j 0
    foreach inst $rows_of($name) {
        set fingers($inst) [expr {$nf / $k + ($j < $nf % $k ? 1 : 0)}]
        incr j
    }
}

# the pair: equal devices in units of two fingers, A B B A down the left half and its mirror with
# A and B swapped down the right half, so that both have their centroid on the centre line and
# the mirror of every A finger is a B finger; a dummy at each end
set pa [dict get $devices M1]
set pb [dict get $devices M2]
foreach key {type w_um l_um nf} {
    if {[dict get $pa $key] ne [dict get $pb $key]} { error "ota.tcl: M1 and M2 differ in $key" }
}
set nf_pair [dict get $pa nf]
if {$nf_pair % 8 != 0} {
    error "ota.tcl: the pair's nf $nf_pair is not a multiple of 8, which A B B A units on each half need"
}
set half {}
for {set u 0} {$u < $nf_pair / 2} {incr u} {
    lappend half [expr {($u % 4 == 0 || $u % 4 == 3) ? "A" : "B"}]
}
set units $half
foreach unit [lreverse $half] { lappend units [expr {$unit eq "A" ? "B" : "A"}] }
set pattern D
foreach unit $units { lappend pattern $unit $unit }
lappend pattern D
set fingers(xM12) [llength $pattern]

set gds_path [file normalize $::env(GDS)]
set lef_path [file normalize $::env(LEF)]
file mkdir [file dirname $gds_path] [file dirname $lef_path]
file mkdir $::env(WORK)
set rows::dev_dir [file normalize $::env(WORK)]
cd $rows::dev_dir
load ota -force
snap internal
tech unlock *

# Place a device of height h with its FIXED_BBOX's lower-left corner at x, centred on y_mid
proc place {inst name x y_mid h} {
    global devices fingers
    set d [dict get $devices $name]
    set w_f [expr {[dict get $d w_um] / double([dict get $d nf])}]
    return [rows::place_dev $inst [dict get $d type] $w_f [dict get $d l_um] $fingers($inst) \
                $x [expr {$y_mid - $h / 2}]]
}

# Size of a device as generated, from a trial placement
proc measure {inst name} {
    global devices fingers
    set d [dict get $devices $name]
    set w_f [expr {[dict get $d w_um] / double([dict get $d nf])}]
    set dev [rows::place_dev $inst [dict get $d type] $w_f [dict get $d l_um] $fingers($inst) 0 0]
    lassign [dict get $dev bbox] bx0 by0 bx1 by1
    select cell $inst
    delete
    return [list [expr {$bx1 - $bx0}] [expr {$by1 - $by0}]]
}

# Stack a group's rows down from y_top; returns the group's lower edge and its x extent
proc stack {rowlist y_top} {
    global conn x_col pattern
    set y $y_top
    set x_lo 0
    set x_hi 0
    foreach row $rowlist {
        set h 0
        foreach entry $row {
            lassign [measure [lindex $entry 1] [lindex $entry 2]] w_e h_e
            dict set size [lindex $entry 1] [list $w_e $h_e]
            set h [expr {max($h, $h_e)}]
        }
        # even heights keep the centre on the grid
        set h [expr {$h + $h % 2}]
        set y_mid [expr {$y - $h / 2}]
        foreach entry $row {
            lassign $entry column inst name
            lassign [dict get $size $inst] w_e h_e
            switch $column {
                L { set x [expr {-$x_col - $w_e}] }
                R { set x $x_col }
                C { set x [expr {-$w_e / 2}] }
                default { error "ota.tcl: column $column of $inst is not L, R or C" }
            }
            set dev [place $inst $name $x $y_mid $h_e]
            if {$inst eq "xM12"} {
                lassign $conn(M1) da ga sa ba
                lassign $conn(M2) db gb sb bb
                rows::wire_pair $dev $pattern $da $ga $db $gb $sa $ba
            } else {
                lassign $conn($name) dn gn sn bn
                rows::wire_dev $dev $dn $gn $sn $bn
            }
            lassign [dict get $dev bbox] bx0 by0 bx1 by1
            set x_lo [expr {min($x_lo, $bx0)}]
            set x_hi [expr {max($x_hi, $bx1)}]
        }
        set y [expr {$y - $h}]
    }
    return [list $y $x_lo $x_hi]
}

set gap [rows::u 1.6]
set y 0
set x_lo 0
set x_hi 0
foreach {group rowlist} $groups {
    lassign [stack $rowlist $y] y_end g_lo g_hi
    set x_lo [expr {min($x_lo, $g_lo)}]
    set x_hi [expr {max($x_hi, $g_hi)}]
    set y [expr {$y_end - $gap}]
}
set y_bottom [expr {$y + $gap}]

# rails above and below the rows, pins at the cell's upper and lower edges
set rail_off [rows::u 0.8]
set y_vdd [expr {$rail_off}]
set y_vss [expr {$y_bottom - $rail_off}]
set n 1
foreach p $ports {
    switch $p {
        VDD { rows::rail VDD $n $y_vdd $x_lo $x_hi }
        VSS { rows::rail VSS $n $y_vss $x_lo $x_hi }
    }
    incr n
}
set y_pin_top [expr {$y_vdd + [rows::u 1.0]}]
set y_pin_bottom [expr {$y_vss - [rows::u 1.0]}]
foreach p $top_pins { rows::reach $p $y_pin_top }
foreach p $bottom_pins { rows::reach $p $y_pin_bottom }
rows::trunks
set n 1
foreach p $ports {
    if {$p in $top_pins} { rows::pin $p $n $y_pin_top }
    if {$p in $bottom_pins} { rows::pin $p $n $y_pin_bottom }
    incr n
}

select top cell
puts "ota.tcl: bounding box [box values]"
drc catchup
set nerr [drc list count total]
puts "ota.tcl: magic drc errors: $nerr"
gds write $gds_path
lef write $lef_path
save ota
} err]} {
    puts stderr "ota.tcl: error: $err"
    exit 1
}
quit -noprompt
