# bp_dec4to16: the decoder strip, bp_predec under 16 bp_wldrv, joined by a bus zone at its left.
# Run from the project root after bp_wldrv and bp_predec (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bp_dec4to16.tcl
# Coordinates in um, the strip's origin at the lower left corner of row 0.
#
# Bus zone, x 0 .. 7.80: vertical metal2 lines 0.30 wide on a 0.70 pitch, VSS, VDD, EN, P0..P3,
# G0..G3 from x 0.20. Row k's bp_wldrv at x 7.80, y kH (odd rows upside down); its EN, P and G
# pins (metal1 on its left edge) joined by metal1 jumpers to EN, P(k mod 4) and G(k div 4) with
# a via1 on the line. Rails: metal1 across the bus zone at every rail, a via1 to VSS or VDD.
# bp_predec below the rows (y -12.00 .. -0.60) brings P0..P3, G0..G3, VDD and VSS up to the
# lines at their x; EN runs from the bottom edge to row 15. Each line ends at its last via.

drc off
if {![info exists gds_out]} {set gds_out build/gds/bp_dec4to16.gds}
if {![info exists gds_dir]} {set gds_dir build/gds}

set H 3.08
set XB 7.80                              ;# the bus zone's width: bp_wldrv's left edge
set ytop -0.60                           ;# bp_predec's top edge
proc xline {i} {return [expr {0.35 + 0.70*$i}]}   ;# centre of bus line i

source layout/draw.tcl

gds read $gds_dir/bp_wldrv.gds
gds read $gds_dir/bp_predec.gds
# a cell's bounding box in um (the GDS read may change the internal grid)
proc bbox_um {cell} {
    load $cell
    box values 1um 1um 1um 1um
    set u [lindex [box values] 0]
    select top cell
    return [lmap v [box values] {expr {double($v)/$u}}]
}
lassign [bbox_um bp_wldrv] wx1 wy1 wx2 wy2
# bp_wldrv's width WD: its WL bar (metal2, 0.30 wide) ends 0.10 inside the right edge
load bp_wldrv
box values 1um 1um 1um 1um
set u [lindex [box values] 0]
findlabel WL
lassign [lmap v [box values] {expr {double($v)/$u}}] lx1 ly1 lx2 ly2
if {abs($lx2 - $lx1 - 0.30) > 0.001} {error "bp_wldrv: WL's label is not on its 0.30 um bar"}
set WD [expr {$lx2 + 0.10}]
lassign [bbox_um bp_predec] px1 py1 px2 py2

load bp_dec4to16
# a cell placed with its origin at x y (ud: upside down about its own origin)
proc place {cell id x y ud bb} {
    lassign $bb x1 y1 x2 y2
    box values 0 0 0 0
    getcell $cell
    identify $id
    if {$ud} {
        upsidedown
        move to [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y - $y2}]]
    } else {
        move to [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]]
    }
    select clear
}
# bp_predec keeps its own origin: it is drawn at the strip's coordinates
place bp_predec xpre 0 0 0 [list $px1 $py1 $px2 $py2]

for {set k 0} {$k < 16} {incr k} {
    if {$k % 2} {set y [expr {($k+1)*$H}]} else {set y [expr {$k*$H}]}
    place bp_wldrv xwd$k $XB $y [expr {$k % 2}] [list $wx1 $wy1 $wx2 $wy2]
}

# rails and their vias: VSS on even multiples of H, VDD on odd
for {set k 0} {$k <= 16} {incr k} {
    set y [expr {$k*$H}]
    rect m1 0 [expr {$y-0.17}] $XB [expr {$y+0.17}]
    via1 [xline [expr {$k % 2}]] $y x y
}
rect m2 0.20 [expr {$ytop-0.30}] 0.50 [expr {16*$H+0.16}]          ;# VSS
rect m2 0.90 [expr {$ytop-0.30}] 1.20 [expr {15*$H+0.16}]          ;# VDD

# jumpers: row k's EN, P and G pins (y from the row's base; odd rows mirrored)
set top [dict create]
for {set k 0} {$k < 16} {incr k} {
    foreach {name yp i} [list EN 0.80 2 P 1.54 [expr {3 + $k % 4}] G 2.28 [expr {7 + $k / 4}]] {
        set y [expr {$k % 2 ? ($k+1)*$H - $yp : $k*$H + $yp}]
        set x [xline $i]
        via1 $x $y x y
        rect m1 [expr {$x-0.16}] [expr {$y-0.115}] $XB [expr {$y+0.115}]
        dict set top $i $y
    }
}
# EN from the bottom edge, P and G from bp_predec, each to its last via
rect m2 [expr {[xline 2]-0.15}] -12.00 [expr {[xline 2]+0.15}] [expr {[dict get $top 2]+0.16}]
for {set i 3} {$i <= 10} {incr i} {
    rect m2 [expr {[xline $i]-0.15}] [expr {$ytop-0.30}] [expr {[xline $i]+0.15}] [expr {[dict get $top $i]+0.16}]
}

# ports, in cells/bp_dec4to16.spice's order
set n 1
foreach {name x} {A0 11.05 A1 11.75 A2 12.70 A3 13.40} {
    pin $name m2 [expr {$x-0.15}] -12.00 [expr {$x+0.15}] -11.70 $n; incr n
}
pin EN m2 [expr {[xline 2]-0.15}] -12.00 [expr {[xline 2]+0.15}] -11.70 $n; incr n
for {set k 0} {$k < 16} {incr k} {
    if {$k % 2} {set y1 [expr {($k+1)*$H - 1.79}]; set y2 [expr {($k+1)*$H - 0.25}]} \
    else {set y1 [expr {$k*$H + 0.25}]; set y2 [expr {$k*$H + 1.79}]}
    pin WL$k m2 [expr {$XB+$WD-0.40}] $y1 [expr {$XB+$WD-0.10}] $y2 $n; incr n
}
pin VDD m2 0.90 [expr {15*$H-0.16}] 1.20 [expr {15*$H+0.16}] $n; incr n
pin VSS m2 0.20 [expr {16*$H-0.16}] 0.50 [expr {16*$H+0.16}] $n; incr n

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
