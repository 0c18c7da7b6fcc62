# bp_predec: the predecoder of bp_dec4to16, drawn in Magic from the kit's device generators.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bp_predec.tcl
# It sits under the strip's rows (y -12.00 .. -0.60) at the strip's origin; coordinates in um.
#
# Two halves on one shared VDD rail and nwell: the P half (A0, A1 -> P0..P3) upright at the
# bottom, the G half (A2, A3 -> G0..G3) upside down above it. A half, from its VSS rail:
#   u 0.40 .. 0.82   nfet row, one 0.42 um device a column, columns 1.00 apart
#   u 1.10 .. 2.12   channel: four li tracks (the half's A, AB bits) at 0.34 pitch, crossed by
#                    each column's gate poly with its poly contact on the track of its input;
#                    metal2 steps the outputs over to the bus lines on the same four levels
#   u 2.46 .. 4.98   pfet row (hvt, 2.52 um)
#   u 5.38           VDD rail
# A NOR2 takes two columns: nfets OUT | Y | VSS, VSS | X | OUT, pfets VDD | Y | s, s | X | OUT,
# its output a metal1 line from the nfet row across the channel to the pfet row.
# Metal2 is vertical but for the output steps: the floorplan's VSS 0.20-0.50 and VDD 0.90-1.20,
# EN's line 1.60-1.90 left free (the strip draws it), P0..P3 and G0..G3 at 2.30 + 0.70 k to the
# top edge, A0..A3 from the bottom edge at 11.05, 11.75, 12.70, 13.40. No metal3.

drc off
if {![info exists gds_out]} {set gds_out build/gds/bp_predec.gds}

set uP 2.46                         ;# pfet row's edge on the channel: psdm 0.11 from L3's contact
set wP 2.52                         ;# NOR2 pfets
set uV [expr {$uP + $wP + 0.40}]    ;# VDD rail, 0.275 from the pfets past its ntaps
set yt -0.90                        ;# VSS rail of the G half
set yv [expr {$yt - $uV}]           ;# shared VDD rail
set yb [expr {$yv - $uV}]           ;# VSS rail of the P half
set ytop -0.60                      ;# top edge: the output pins' ends
set xr 12.90                        ;# the rails' and wells' right end
set lev {1.10 1.44 1.78 2.12}       ;# channel levels, u from the half's VSS rail

source layout/draw.tcl
proc rail {y tap x2} {
    rect $tap 0.25 [expr {$y-0.125}] [expr {$x2-0.25}] [expr {$y+0.125}]
    rect li 0.30 [expr {$y-0.085}] [expr {$x2-0.30}] [expr {$y+0.085}]
    rect ${tap}cont 0.40 [expr {$y-0.085}] [expr {$x2-0.40}] [expr {$y+0.085}]
    rect m1 0 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
    rect viali 0.40 [expr {$y-0.085}] [expr {$x2-0.40}] [expr {$y+0.085}]
}
# one device from the kit's generator, no gate contacts, its diffusion centred on cx cy
proc dev {name type cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args nf 1 topc 0 botc 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$cx - ($x2-$x1)/400.0}]] [format %.3fum [expr {$cy - ($y2-$y1)/400.0}]]
    select clear
}

load bp_predec
# the half's y of u, and a rect between two u values
proc hy {s u} {
    global yb yt
    if {$s > 0} {return [expr {$yb + $u}]} else {return [expr {$yt - $u}]}
}
proc hrect {s layer x1 u1 x2 u2} {
    set a [hy $s $u1]; set b [hy $s $u2]
    rect $layer $x1 [expr {min($a,$b)}] $x2 [expr {max($a,$b)}]
}
# gate poly of column x across the channel, its contact on level u
proc gate {s x u} {
    global uP
    hrect $s poly [expr {$x-0.075}] 0.82 [expr {$x+0.075}] $uP
    hrect $s poly [expr {$x-0.135}] [expr {$u-0.165}] [expr {$x+0.135}] [expr {$u+0.165}]
    hrect $s pc [expr {$x-0.085}] [expr {$u-0.085}] [expr {$x+0.085}] [expr {$u+0.085}]
    hrect $s li [expr {$x-0.165}] [expr {$u-0.085}] [expr {$x+0.165}] [expr {$u+0.085}]
}
# li track on level u from x1 to x2
proc track {s u x1 x2} {
    hrect $s li [expr {$x1-0.165}] [expr {$u-0.085}] [expr {$x2+0.165}] [expr {$u+0.085}]
}
# mcon from a metal1 line onto the li track at x, level u
proc tap_li {s x u} {
    hrect $s viali [expr {$x-0.085}] [expr {$u-0.085}] [expr {$x+0.085}] [expr {$u+0.085}]
    hrect $s m1 [expr {$x-0.115}] [expr {$u-0.145}] [expr {$x+0.115}] [expr {$u+0.145}]
}

# NOR2 on columns x0 (input y, the pfet next to VDD) and x0 + 1 (input x): s = +1 P half,
# -1 G half; n is the name's stem
proc nor2 {s n x0 uy ux} {
    global uP wP uV
    set x1 [expr {$x0 + 1.0}]
    set uP1 [expr {$uP + $wP}]
    foreach {c x} [list y $x0 x $x1] {
        dev ${n}n$c sky130_fd_pr__nfet_01v8 $x [hy $s 0.61] w 0.42 l 0.15
        dev ${n}p$c sky130_fd_pr__pfet_01v8_hvt $x [hy $s [expr {$uP + $wP/2.0}]] w $wP l 0.15
    }
    gate $s $x0 $uy
    gate $s $x1 $ux
    # VSS: the inner nfet terminals joined and down to the rail
    hrect $s m1 [expr {$x0+0.105}] 0 [expr {$x1-0.105}] 0.82
    # VDD: the outer left pfet terminal up to the rail
    hrect $s m1 [expr {$x0-0.335}] $uP [expr {$x0-0.105}] $uV
    # s: the inner pfet terminals
    hrect $s m1 [expr {$x0+0.105}] $uP [expr {$x1-0.105}] $uP1
    # OUT: both outer nfet terminals over the nfet row, then across the channel to the pfet
    hrect $s m1 [expr {$x0-0.335}] 0.40 [expr {$x0-0.105}] 1.13
    hrect $s m1 [expr {$x0-0.335}] 0.96 [expr {$x1+0.335}] 1.13
    hrect $s m1 [expr {$x1+0.105}] 0.40 [expr {$x1+0.335}] $uP1
}
# inverter on column x0, input on level ui, output onto the li track on level uo
proc inv {s n x0 ui uo w} {
    global uP uV
    dev ${n}n sky130_fd_pr__nfet_01v8 $x0 [hy $s 0.61] w 0.42 l 0.15
    dev ${n}p sky130_fd_pr__pfet_01v8_hvt $x0 [hy $s [expr {$uP + $w/2.0}]] w $w l 0.15
    gate $s $x0 $ui
    hrect $s m1 [expr {$x0-0.335}] 0 [expr {$x0-0.105}] 0.61
    hrect $s m1 [expr {$x0-0.335}] [expr {$uP + $w/2.0}] [expr {$x0-0.105}] $uV
    hrect $s m1 [expr {$x0+0.105}] 0.40 [expr {$x0+0.335}] [expr {$uP + $w}]
    tap_li $s [expr {$x0+0.22}] $uo
}
# an output: via1 on the NOR2's output line at level uv, metal2 up (towards the top edge) to
# level uj, over to the bus line at xb, and up to the top edge
# (levels 0.34 apart: the via's metal2 0.26 high, the step 0.14, 0.14 from the next)
proc out {s xo uv uj xb} {
    global ytop
    set yv [hy $s $uv]; set yj [hy $s $uj]
    via1 $xo $yv y x
    rect m2 [expr {$xo-0.13}] [expr {min($yv,$yj)-0.07}] [expr {$xo+0.13}] [expr {max($yv,$yj)+0.07}]
    rect m2 [expr {min($xo-0.13,$xb-0.15)}] [expr {$yj-0.07}] [expr {max($xo+0.13,$xb+0.15)}] [expr {$yj+0.07}]
    rect m2 [expr {$xb-0.15}] [expr {$yj-0.07}] [expr {$xb+0.15}] $ytop
}
# an input: metal2 from the bottom edge to the li track at level u
proc in {s xi u} {
    set y [hy $s $u]
    rect m2 [expr {$xi-0.15}] -12.00 [expr {$xi+0.15}] [expr {$y+0.16}]
    via1 $xi $y y y
    tap_li $s $xi $u
}

lassign $lev L0 L1 L2 L3
# ---------------------------------------------------------------- P half (s = +1)
# tracks: L0 A1, L1 A0, L2 AB0, L3 AB1
nor2 1 xp0 1.0 $L0 $L1          ;# P0 = nor(A1, A0)
nor2 1 xp1 3.0 $L0 $L2          ;# P1 = nor(A1, AB0)
nor2 1 xp2 5.0 $L1 $L3          ;# P2 = nor(A0, AB1)
nor2 1 xp3 7.0 $L3 $L2          ;# P3 = nor(AB1, AB0)
inv 1 xi0 9.0 $L1 $L2 2.52      ;# AB0
inv 1 xi1 10.0 $L0 $L3 2.52     ;# AB1
track 1 $L0 1.0 11.75
track 1 $L1 2.0 11.05
track 1 $L2 4.0 9.22
track 1 $L3 6.0 10.22
in 1 11.05 $L1
in 1 11.75 $L0
out 1 2.22 $L0 $L0 2.45
out 1 4.22 $L0 $L1 3.15
out 1 6.22 $L0 $L2 3.85
out 1 8.22 $L0 $L3 4.55

# ---------------------------------------------------------------- G half (s = -1)
# tracks: L0 A3, L1 A2, L2 AB2, L3 AB3
nor2 -1 xg0 5.0 $L0 $L1         ;# G0 = nor(A3, A2)
nor2 -1 xg1 7.0 $L0 $L2         ;# G1 = nor(A3, AB2)
nor2 -1 xg2 9.0 $L1 $L3         ;# G2 = nor(A2, AB3)
nor2 -1 xg3 11.0 $L3 $L2        ;# G3 = nor(AB3, AB2)
inv -1 xi2 3.0 $L1 $L2 2.52     ;# AB2
inv -1 xi3 4.0 $L0 $L3 2.52     ;# AB3
track -1 $L0 4.0 13.40
track -1 $L1 3.0 12.70
track -1 $L2 3.22 12.0
track -1 $L3 4.22 11.0
in -1 12.70 $L1
in -1 13.40 $L0
out -1 6.22 $L3 $L3 5.25
out -1 8.22 $L3 $L2 5.95
out -1 10.22 $L3 $L1 6.65
out -1 12.22 $L3 $L0 7.35

# ---------------------------------------------------------------- rails, wells, supplies
rail $yb psubdiff $xr
rail $yv nsubdiff $xr
rail $yt psubdiff $xr
rect nwell 0.05 [expr {$yb + $uP - 0.31}] [expr {$xr-0.05}] [expr {$yt - $uP + 0.31}]
rect m2 0.20 [expr {$yb-0.16}] 0.50 $ytop           ;# VSS
rect m2 0.90 [expr {$yv-0.16}] 1.20 $ytop           ;# VDD
via1 0.35 $yb x y
via1 0.35 $yt x y
via1 1.05 $yv x y

# ---------------------------------------------------------------- ports
set k 1
foreach {n x} {A0 11.05 A1 11.75 A2 12.70 A3 13.40} {
    pin $n m2 [expr {$x-0.15}] -12.00 [expr {$x+0.15}] -11.70 $k; incr k
}
foreach {n x} {P0 2.45 P1 3.15 P2 3.85 P3 4.55 G0 5.25 G1 5.95 G2 6.65 G3 7.35 VDD 1.05 VSS 0.35} {
    pin $n m2 [expr {$x-0.15}] [expr {$ytop-0.30}] [expr {$x+0.15}] $ytop $k; incr k
}
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
