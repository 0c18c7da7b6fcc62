# bp_core: 16 bp_column abutted between the write decoder strip (left) and the read decoder
# strip (right, mirrored left-right), both bp_dec4to16, from their GDS (make layout draws them
# first). Row k of the strips on row k of the array; in each 1.50 um gap the rails' metal1 and
# each row's via2 on the strip's WL bar with a metal3 stub to the row's WWL (left) or RWL
# (right) track. Column k's SCWWL and SCVSL go up to WWLk and VSLk on metal4. Coordinates in
# um, origin at column 0's lower left corner (row 0's base), as the floorplan gives them.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bp_core.tcl

drc off
if {![info exists gds_out]} {set gds_out build/gds/bp_core.gds}

set W 7.20   ;# column pitch
set H 3.08   ;# row pitch
set G 1.50   ;# gap between the array and a strip
set N 16
set xA [expr {$N*$W}]   ;# the array's right edge

source layout/draw.tcl
# via3 (0.32 area) on a horizontal metal3 line: metal3 0.03 more along x (via3.5)
proc via3 {x y} {
    rect m3 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# centre of a metal3 track of row k at y0 from an upright row's base (odd rows upside down)
proc track {k y0} {
    global H
    if {$k % 2} {return [expr {($k+1)*$H - $y0}]}
    return [expr {$k*$H + $y0}]
}
# a child's bounding box in um
proc bbox {cell} {
    load $cell
    select top cell
    set b {}
    foreach v [box values] {lappend b [expr {$v/200.0}]}
    return $b
}
# a label's box in a child, in um
proc labelbox {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    if {[box values] eq {0 0 0 0}} {puts "bp_core: no label $name in $cell"; quit -noprompt}
    set b {}
    foreach v [box values] {lappend b [expr {$v/200.0}]}
    return $b
}

foreach c {bp_column bp_dec4to16} {
    if {![file exists build/gds/$c.gds]} {puts "bp_core: no build/gds/$c.gds"; quit -noprompt}
    gds read build/gds/$c.gds
}
lassign [bbox bp_column] cx1 cy1
lassign [bbox bp_dec4to16] sx1 sy1 sx2
# the strip's width: its WL bar ends 0.10 inside its right edge
set WS [expr {[lindex [labelbox bp_dec4to16 WL0] 2] + 0.10}]
foreach p {A0 A1 A2 A3 EN} {set spin($p) [labelbox bp_dec4to16 $p]}
set xW [expr {-$G - $WS}]      ;# write strip's left edge
set xR [expr {$xA + $G}]       ;# read strip's left edge (mirrored)

load bp_core
# ---------------------------------------------------------------- placement
for {set k 0} {$k < $N} {incr k} {
    box values 0 0 0 0
    getcell bp_column
    identify xcol$k
    move to [format %.3fum [expr {$k*$W + $cx1}]] [format %.3fum $cy1]
    select clear
}
box values 0 0 0 0
getcell bp_dec4to16
identify xdecw
move to [format %.3fum [expr {$xW + $sx1}]] [format %.3fum $sy1]
select clear
box values 0 0 0 0
getcell bp_dec4to16
identify xdecr
sideways
move to [format %.3fum [expr {$xR + $WS - $sx2}]] [format %.3fum $sy1]
select clear

# bp_cell's ptap li stops 0.04 short of its side edges: 0.08 between abutted columns is
# under li.3's 0.17, so the core closes it on every VSS rail
for {set k 1} {$k < $N} {incr k} {
    for {set j 0} {$j <= $N} {incr j 2} {
        set y [expr {$j*$H}]
        rect li [expr {$k*$W-0.04}] [expr {$y-0.085}] [expr {$k*$W+0.04}] [expr {$y+0.085}]
    }
}

# ---------------------------------------------------------------- gaps
# rails: VSS on even multiples of H, VDD on odd
for {set j 0} {$j <= $N} {incr j} {
    set y [expr {$j*$H}]
    rect m1 -$G [expr {$y-0.17}] 0 [expr {$y+0.17}]
    rect m1 $xA [expr {$y-0.17}] [expr {$xA+$G}] [expr {$y+0.17}]
}
# write word lines: via2 on the WL bar (0.25 inside the strip's right edge), stub to WWLk
set xbw [expr {-$G - 0.25}]
for {set k 0} {$k < $N} {incr k} {
    set y [track $k 0.50]
    via2 $xbw $y
    rect m3 [expr {$xbw-0.165}] [expr {$y-0.20}] 0 [expr {$y+0.20}]
}
# read word lines: the mirrored strip's bar 0.25 inside its left edge, stub to RWLk
set xbr [expr {$xR + 0.25}]
for {set k 0} {$k < $N} {incr k} {
    set y [track $k 1.54]
    via2 $xbr $y
    rect m3 $xA [expr {$y-0.20}] [expr {$xbr+0.165}] [expr {$y+0.20}]
}

# ---------------------------------------------------------------- source control joins
# column k's SCWWL to WWLk over its VSS line, its SCVSL to VSLk over its VDD line (metal4)
for {set k 0} {$k < $N} {incr k} {
    set x0 [expr {$k*$W}]
    set yw [track $k 0.50]
    set yv [track $k 2.58]
    via3 [expr {$x0+3.60}] -2.65
    via3 [expr {$x0+3.60}] $yw
    rect m4 [expr {$x0+3.40}] -2.85 [expr {$x0+3.80}] [expr {$yw+0.20}]
    via3 [expr {$x0+0.60}] -3.305
    via3 [expr {$x0+0.60}] $yv
    rect m4 [expr {$x0+0.40}] -3.505 [expr {$x0+0.80}] [expr {$yv+0.20}]
}

# ---------------------------------------------------------------- ports
# W1 (SCW1) down the write gap, PCHB down the read gap, to the bottom edge on metal3
rect m3 -1.10 -2.12 0 -1.78
rect m3 -1.10 -12.00 -0.70 -1.78
rect m3 $xA -5.22 [expr {$xA+1.10}] -4.88
rect m3 [expr {$xA+0.70}] -12.00 [expr {$xA+1.10}] -4.88
# in cells/bp_core.spice's order; the strips' inputs on their own pins at the bottom edge
set idx 1
foreach {p q} {A0 WAQ0 A1 WAQ1 A2 WAQ2 A3 WAQ3 EN WEN} {
    lassign $spin($p) x1 y1 x2 y2
    pin $q m2 [expr {$xW + $x1}] $y1 [expr {$xW + $x2}] $y2 $idx
    incr idx
}
foreach {p q} {A0 RAQ0 A1 RAQ1 A2 RAQ2 A3 RAQ3 EN REN} {
    lassign $spin($p) x1 y1 x2 y2
    pin $q m2 [expr {$xR + $WS - $x2}] $y1 [expr {$xR + $WS - $x1}] $y2 $idx
    incr idx
}
for {set k 0} {$k < $N} {incr k} {
    pin WDB$k m2 [expr {$k*$W+6.37}] -12.00 [expr {$k*$W+6.63}] -11.74 [expr {11+$k}]
    pin SO$k m2 [expr {$k*$W+2.87}] -12.00 [expr {$k*$W+3.13}] -11.74 [expr {28+$k}]
}
pin PCHB m3 [expr {$xA+0.70}] -12.00 [expr {$xA+1.10}] -11.60 27
pin W1 m3 -1.10 -12.00 -0.70 -11.60 44
pin VDD m2 0.40 -12.00 0.80 -11.60 45
pin VSS m2 3.40 -12.00 3.80 -11.60 46

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
