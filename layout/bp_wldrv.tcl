# bp_wldrv: one row's word-line driver (cells/bp_wldrv.spice) at the cell's row pitch, from the
# kit's device generators; bp_dec4to16 stacks it, odd rows upside down.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bp_wldrv.tcl
# Left, no well: the NAND3 NMOS stack on end, VSS | G | P | EN | WLB, 1.5 um fingers, gate
# contacts above it. Right, one nwell: the NAND3 PMOS, gate contacts below them in steps, each
# input coming in under the ones before; then the driver, five 1 um PMOS fingers over three
# 0.5 um NMOS fingers (a 1 um pfet's nwell reaches 0.31 below it), its gates on one strap.
# um, origin at the lower left corner.

drc off
if {![info exists gds_out]} {set gds_out build/gds/bp_wldrv.gds}

set H 3.08   ;# row pitch (bp_cell)
set W 7.24   ;# driver's right strip at W-0.43: its pdiff, the nwell 0.18 around it, 0.105 left

source layout/draw.tcl
# gate contact on the poly column at x, centred on y: poly 0.05 around the contact and 0.08
# more on two opposite sides (licon.8a): above and below (dir v), or left and right with the
# contact 0.01 off the column away from the neighbour (dir l: the pad leans left, r: right);
# li 0.08 past it along x
proc gc {x y dir} {
    set o [expr {$dir eq "l" ? -0.01 : ($dir eq "r" ? 0.01 : 0)}]
    set ex [expr {$dir eq "v" ? 0.135 : 0.165}]; set ey [expr {$dir eq "v" ? 0.165 : 0.135}]
    set cx [expr {$x + $o}]
    rect poly [expr {$cx-$ex}] [expr {$y-$ey}] [expr {$cx+$ex}] [expr {$y+$ey}]
    rect pc [expr {$cx-0.085}] [expr {$y-0.085}] [expr {$cx+0.085}] [expr {$y+0.085}]
    rect li [expr {$cx-0.165}] [expr {$y-0.085}] [expr {$cx+0.165}] [expr {$y+0.085}]
}
# li to metal1 on x y
proc mc {x y} {
    rect li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
# One finger from the kit's generator, gate centred on cx cy, no gate contacts and li alone
# on its source and drain: its diffusion reaches 0.365 either side of the gate, its contacts
# sit 0.22 from it, its poly 0.13 past the diffusion.
proc dev {name type cx cy w} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l 0.15 nf 1 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$cx - ($x2-$x1)/400.0}]] [format %.3fum [expr {$cy - ($y2-$y1)/400.0}]]
    select clear
}

load bp_wldrv

# Columns: NAND3 NMOS gates c1..c3 (strips s0..s3 0.22 either side), NAND3 PMOS gates q1..q3
# (strips r0..r3), driver gates d1..d5 (strips t0..t5).
set s0 0.60
set r0 2.73  ;# NAND3 NMOS diffusion to the nwell 0.34
set t0 4.61  ;# NAND3 PMOS diffusion to the driver's 0.27
foreach k {0 1 2 3} {set s$k [expr {$s0 + 0.44*$k}]; set r$k [expr {$r0 + 0.44*$k}]}
foreach k {0 1 2 3 4 5} {set t$k [expr {$t0 + 0.44*$k}]}
foreach k {1 2 3} {set c$k [expr {$s0 - 0.22 + 0.44*$k}]; set q$k [expr {$r0 - 0.22 + 0.44*$k}]}
foreach k {1 2 3 4 5} {set d$k [expr {$t0 - 0.22 + 0.44*$k}]}

# ---- rails
# VSS: ptap, li and metal1 across the whole width (abut the next cell's); VDD: metal1 across,
# its ntap row over the nwell only, 0.18 inside it.
rect psubdiff 0 -0.145 $W 0.145
rect li 0 -0.085 $W 0.085
rect psc 0.12 -0.085 [expr {$W-0.12}] 0.085
rect mcon 0.12 -0.085 [expr {$W-0.12}] 0.085
rect m1 0 -0.17 $W 0.17
set xn1 [expr {$r0 - 0.145}]; set xn2 [expr {$t5 + 0.145}]
rect nwell [expr {$xn1 - 0.18}] 1.485 [expr {$xn2 + 0.18}] [expr {$H + 0.325}]
rect nsubdiff $xn1 [expr {$H-0.145}] $xn2 [expr {$H+0.145}]
rect li [expr {$xn1+0.04}] [expr {$H-0.085}] [expr {$xn2-0.04}] [expr {$H+0.085}]
rect nsc [expr {$xn1+0.12}] [expr {$H-0.085}] [expr {$xn2-0.12}] [expr {$H+0.085}]
rect mcon [expr {$xn1+0.12}] [expr {$H-0.085}] [expr {$xn2-0.12}] [expr {$H+0.085}]
rect m1 0 [expr {$H-0.17}] $W [expr {$H+0.17}]

# ---- devices (cells/bp_wldrv.spice, one instance a finger)
# NAND3 NMOS, 1.5 um on end: diffusion 0.415 .. 1.915, 0.27 above the ptaps
dev bp_wldrv_mng sky130_fd_pr__nfet_01v8 $c1 1.165 1.5
dev bp_wldrv_mnp sky130_fd_pr__nfet_01v8 $c2 1.165 1.5
dev bp_wldrv_mne sky130_fd_pr__nfet_01v8 $c3 1.165 1.5
# NAND3 PMOS, 0.84 um: diffusion 1.825 .. 2.665, 0.27 below the ntaps
dev bp_wldrv_mpe sky130_fd_pr__pfet_01v8_hvt $q1 2.245 0.84
dev bp_wldrv_mpg sky130_fd_pr__pfet_01v8_hvt $q2 2.245 0.84
dev bp_wldrv_mpp sky130_fd_pr__pfet_01v8_hvt $q3 2.245 0.84
# driver: PMOS 1.665 .. 2.665; NMOS 0.415 .. 0.915 under the last three
foreach k {1 2 3 4 5} {dev bp_wldrv_mpd$k sky130_fd_pr__pfet_01v8_hvt [set d$k] 2.165 1}
foreach k {3 4 5} {dev bp_wldrv_mnd[expr {$k-2}] sky130_fd_pr__nfet_01v8 [set d$k] 0.665 0.5}

# ---- supplies
rect li [expr {$s0-0.085}] 0 [expr {$s0+0.085}] 0.40           ;# MNG source
foreach x [list $t2 $t4] {rect li [expr {$x-0.085}] 0 [expr {$x+0.085}] 0.40}
foreach x [list $r0 $r2 $t0 $t2 $t4] {rect li [expr {$x-0.085}] 2.68 [expr {$x+0.085}] $H}

# ---- gates
# NAND3 NMOS: G and EN contacts at 2.19 (0.19 above the diffusion), P's 0.54 above them
foreach {x y} [list $c1 2.19 $c2 2.73 $c3 2.19] {
    rect poly [expr {$x-0.075}] 1.95 [expr {$x+0.075}] $y
    gc $x $y v
}
# NAND3 PMOS, in steps (poly 0.21 apart): E's contact 0.235 below the pdiff (licon.9 with
# psdm.5a), P's 0.255 above the ptaps; E's and P's pads lean away from G's column
foreach {x y d} [list $q1 1.505 l $q2 0.995 v $q3 0.485 r] {
    rect poly [expr {$x-0.075}] $y [expr {$x+0.075}] 1.75
    gc $x $y $d
}
# driver: the strap, y 1.085 .. 1.415, and WLB's contact inside it between d1 and d2
rect poly [expr {$d1-0.075}] 1.085 [expr {$d5+0.075}] 1.415
foreach k {1 2} {rect poly [expr {[set d$k]-0.075}] 1.15 [expr {[set d$k]+0.075}] 1.60}
foreach k {3 4 5} {rect poly [expr {[set d$k]-0.075}] 1.00 [expr {[set d$k]+0.075}] 1.60}
gc $t1 1.25 v

# ---- EN: pin, metal1 over the stack to its gate, on to MPE's
rect m1 0 0.685 [expr {$s2+0.115}] 0.915
rect m1 [expr {$s2-0.115}] 0.685 [expr {$s2+0.115}] 2.32
rect m1 [expr {$s2-0.115}] 2.06 2.465 2.32
mc $c3 2.19
rect m1 2.235 1.375 2.465 2.32
rect m1 2.235 1.375 [expr {$q1+0.115}] 1.635
mc $q1 1.505
# ---- P: pin, li up the left edge and over the top to its gate, down the gap to MPP's
rect m1 0 1.425 0.375 1.655
mc 0.26 1.54
rect li 0.175 1.455 0.345 2.815
rect li 0.175 2.645 2.385 2.815
rect li 2.215 0.40 2.385 2.815
rect li 2.215 0.40 $q3 0.57
# ---- G: pin and its gate, metal2 over to MPG's
rect m1 0 2.165 1.16 2.395
mc $c1 2.19
rect m1 [expr {$c1-0.115}] 2.045 1.16 2.395
via1 1.03 2.28 y x
rect m2 0.87 2.15 [expr {$q2+0.13}] 2.41
rect m2 [expr {$q2-0.13}] 0.835 [expr {$q2+0.13}] 2.41
via1 $q2 0.995 y y
mc $q2 0.995

# ---- WLB: the NMOS stack's top (s3), the PMOS drains (r1, r3), the strap
mc $s3 0.56
rect m1 [expr {$s3-0.115}] 0.43 [expr {$r3+0.115}] 0.69
rect m1 [expr {$r3-0.115}] 0.43 [expr {$r3+0.115}] 2.43
mc $r1 2.30
mc $r3 2.30
rect m1 [expr {$r1-0.115}] 2.17 [expr {$r3+0.115}] 2.43
rect m1 [expr {$r3-0.115}] 1.12 [expr {$t1+0.165}] 1.38
mc $t1 1.25

# ---- WL: the driver's drains (t1, t3, t5; NMOS to PMOS in li at t3 and t5), to the bar
foreach x [list $t3 $t5] {rect li [expr {$x-0.085}] 0.90 [expr {$x+0.085}] 1.68}
foreach x [list $t1 $t3 $t5] {mc $x 2.30}
rect m1 [expr {$t1-0.115}] 2.17 [expr {$t5+0.115}] 2.43
mc $t5 1.55
rect m1 [expr {$t5-0.115}] 1.42 [expr {$W-0.14}] 1.68
via1 [expr {$W-0.27}] 1.55 y y

# ---- ports (cells/bp_wldrv.spice's order)
pin EN m1 0 0.685 0.40 0.915 1
pin P m1 0 1.425 0.375 1.655 2
pin G m1 0 2.165 0.40 2.395 3
pin WL m2 [expr {$W-0.40}] 0.25 [expr {$W-0.10}] 1.79 4
pin VDD m1 0 [expr {$H-0.17}] $W [expr {$H+0.17}] 5
pin VSS m1 0 -0.17 $W 0.17 6

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
