# Layout of the cell `ota` (fully differential folded cascode), drawn in Magic batch mode:
#   SIZING=designs/scia/sizing.json GDS=build/gds/ota.gds LEF=build/lef/ota.lef WORK=build/mag/ota \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc designs/scia/mag/ota.tcl
# Device sizes come from sizing.json (total W, L, nf per device, as in the schematic). Each
# device is one generated instance, or two halves of nf/2 fingers for the matched pairs, which
# stand in the order A B B A down the column (common centroid in y): the input pair M1/M2, the
# PMOS sources M3/M4 and the NMOS sinks M9/M10.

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

# Rows from top to bottom: {instance device halves}; halves 2 = this row holds nf/2 fingers.
set pmos_rows {
    {xMB3 MB3 1} {xM3a M3 2} {xM4a M4 2} {xM4b M4 2} {xM3b M3 2} {xMB6 MB6 1} {xMB5 MB5 1}
    {xM5 M5 1} {xM6 M6 1}
}
set nmos_rows {
    {xM7 M7 1} {xM8 M8 1} {xM1a M1 2} {xM2a M2 2} {xM2b M2 2} {xM1b M1 2} {xMTAIL MTAIL 1}
    {xM9a M9 2} {xM10a M10 2} {xM10b M10 2} {xM9b M9 2} {xMB1 MB1 1} {xMB2 MB2 1} {xMB4 MB4 1}
    {xMB7 MB7 1}
}

# Trunk order in the bus, left to right, and the port order of the schematic.
set trunk_order {VDD vbp vbpc x1 x2 VOUTN VOUTP vbnc y1 y2 VINP VINN tail IBIAS VCMFB VSS}
set ports {VDD VSS IBIAS VINP VINN VOUTP VOUTN VCMFB}
set pitch [rows::u 0.8]
set x_col [expr {[llength $trunk_order] * $pitch + [rows::u 1.5]}]
set i 0
foreach net $trunk_order {
    set rows::trunk_x($net) [expr {$i * $pitch + [rows::u 0.5]}]
    incr i
}

set gds_path [file normalize $::env(GDS)]
set lef_path [file normalize $::env(LEF)]
file mkdir [file dirname $gds_path] [file dirname $lef_path]
file mkdir $::env(WORK)
set rows::dev_dir [file normalize $::env(WORK)]
cd $rows::dev_dir
load ota -force
snap internal
tech unlock *

# Stack from the top (y decreasing); a row's height is that of its device's FIXED_BBOX.
proc stack {rowlist y_top} {
    global devices conn x_col
    set y $y_top
    foreach row $rowlist {
        lassign $row inst name halves
        set d [dict get $devices $name]
        set nf [dict get $d nf]
        if {$nf % $halves != 0} { error "ota.tcl: $name nf $nf does not split in $halves" }
        set nf_row [expr {$nf / $halves}]
        set w_f [expr {[dict get $d w_um] / double($nf)}]
        set type [dict get $d type]
        # place once at y=0 to learn the height, then move: simpler to place at a guess and shift
        set dev [rows::place_dev $inst $type $w_f [dict get $d l_um] $nf_row $x_col 0]
        lassign [dict get $dev bbox] bx0 by0 bx1 by1
        set h [expr {$by1 - $by0}]
        select cell $inst
        delete
        set y [expr {$y - $h}]
        set dev [rows::place_dev $inst $type $w_f [dict get $d l_um] $nf_row $x_col $y]
        lassign $conn($name) dn gn sn bn
        rows::wire_dev $dev $dn $gn $sn $bn
    }
    return $y
}

set y_p [stack $pmos_rows 0]
# a gap between the NMOS and PMOS rows for the well edges
set y_n [stack $nmos_rows [expr {$y_p - [rows::u 1.6]}]]

set hi [rows::trunks]
# labels at the upper end of each port's trunk
set n 1
foreach p $ports {
    rows::pin $p $n [expr {[dict get $hi $p] + 20}]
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
