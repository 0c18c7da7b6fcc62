# bp_column: one bit column of Bidport, drawn in Magic from the kit's device generators.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bp_column.tcl
# It draws bp_cell once (cells/bp_cell.spice: 8 devices, each its own generator cell), places
# it 16 times as rows 0..15 (odd rows mirrored about the rail they share with the row below),
# draws the four vertical metal2 lines and labels the ports, calls the periphery (below y = 0)
# and writes build/gds/bp_column.gds. Coordinates in um, cell origin at its lower left corner.
#
# Floorplan (fixed, shared with the periphery): column pitch 7.20; metal2 lines VDD x 0.40-0.80,
# RBL 1.40-1.60, VSS 3.40-3.80 (shield between the bitlines), WBL 5.60-5.80; word lines, VSLk
# and rails horizontal, reaching both side edges.
#
# bp_cell, bottom to top: VSS rail with ptaps on y = 0; the nfet row (MR2 MR1 | MN2 | MAa MAb MN1);
# an nwell band from y = 1.93 with MP2 and MP1; the VDD rail with ntaps on y = H. A mirrored
# pair shares its VDD rail and nwell; pairs share the VSS rail.

drc off
if {![info exists gds_out]} {set gds_out build/gds/bp_column.gds}

set W 7.20   ;# column pitch
set H 3.08   ;# cell height: ptap row, nfet row (MN2 on its side, 1.17 tall), nwell 0.34 above
             ;# it (the pfet generator's nwell reaches 0.31 below its diffusion), 0.27 to the ntaps

source layout/draw.tcl
# A periphery rail: metal1 0.34 high across the pitch (abuts the next column's), over a tap
# strip kept 0.25 inside the edges (an ntap needs 0.18 of nwell around it).
proc rail {y tap} {
    rect $tap 0.25 [expr {$y-0.125}] 6.95 [expr {$y+0.125}]
    rect li 0.30 [expr {$y-0.085}] 6.90 [expr {$y+0.085}]
    rect ${tap}cont 0.40 [expr {$y-0.085}] 6.80 [expr {$y+0.085}]
    rect m1 0 [expr {$y-0.17}] 7.20 [expr {$y+0.17}]
    rect viali 0.40 [expr {$y-0.085}] 6.80 [expr {$y+0.085}]
}
# One device from the kit's generator, its diffusion centred on cx cy. The generator centres
# its cell on the bounding box, which a gate contact on one side moves 0.155 from the
# diffusion's centre ((0.44 - 0.13) / 2 for these 0.15 um gates). rot: turned 90 degrees
# clockwise, gate contact to the right.
proc dev {name type cx cy rot args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args guard 0
    array set p $args
    set s [expr {0.155 * ($p(topc) - $p(botc))}]
    select cell $name
    if {$rot} {rotate 90; set ox [expr {$cx + $s}]; set oy $cy} else {set ox $cx; set oy [expr {$cy + $s}]}
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$ox - ($x2-$x1)/400.0}]] [format %.3fum [expr {$oy - ($y2-$y1)/400.0}]]
    select clear
}

# ---------------------------------------------------------------- bp_cell
load bp_cell
# The nwell band, 0.325 past the top edge to hold the ntaps (the mirrored row draws the same).
rect nwell 0 1.93 $W [expr {$H+0.325}]
# Rails: metal1 0.34 wide on the bottom (VSS) and top (VDD) edges, each over a contacted tap
# row; the ntap row stops 0.18 short of the side edges, inside the nwell (diff/tap.10).
foreach {yr tap tapc e} [list 0 psubdiff psc 0 $H nsubdiff nsc 0.18] {
    rect $tap $e [expr {$yr-0.145}] [expr {$W-$e}] [expr {$yr+0.145}]
    rect li [expr {$e+0.04}] [expr {$yr-0.085}] [expr {$W-$e-0.04}] [expr {$yr+0.085}]
    rect m1 0 [expr {$yr-0.17}] $W [expr {$yr+0.17}]
    rect $tapc [expr {$e+0.12}] [expr {$yr-0.085}] [expr {$W-$e-0.12}] [expr {$yr+0.085}]
    rect mcon [expr {$e+0.12}] [expr {$yr-0.085}] [expr {$W-$e-0.12}] [expr {$yr+0.085}]
}
# The four metal2 lines, the cell's height (the column draws them whole as well).
foreach {x1 x2} {0.40 0.80 1.40 1.60 3.40 3.80 5.60 5.80} {rect m2 $x1 0 $x2 $H}
# Metal3 lines 0.40 wide, 0.64 apart and 0.30 from the cell's edges (0.60 to the mirrored row).
set yWWL {0.30 0.70}; set yRWL {1.34 1.74}; set yVSL {2.38 2.78}
foreach yl [list $yWWL $yRWL $yVSL] {rect m3 0 [lindex $yl 0] $W [lindex $yl 1]}

# Devices (sizes as cells/bp_cell.spice). nfet row: diffusion from y 0.74 (a gate contact
# below it 0.235 from the ptaps, licon.9), MN2 from 0.42 (0.27 from the ptaps); the read stack
# under RBL, MN2 under the VSS line, MA by WBL (0.31 from MN2's gate contacts, licon.14).
dev bp_cell_mr2  sky130_fd_pr__nfet_01v8     0.50 1.015 0 w 0.55 l 0.15 nf 1 topc 1 botc 0
dev bp_cell_mr1  sky130_fd_pr__nfet_01v8     1.50 1.015 0 w 0.55 l 0.15 nf 1 topc 0 botc 1
# MN2: two 2 um fingers on their side, sharing the drain strip B at y 1.005, gate contacts at
# their right end. Two one-finger cells overlapping on that strip: the generator's nf 2 cell
# puts a 0.15 gate's contacts at opposite ends; these give the schematic's junctions as well.
dev bp_cell_mn2a sky130_fd_pr__nfet_01v8_lvt 3.45 1.225 1 w 2 l 0.15 nf 1 topc 1 botc 0
dev bp_cell_mn2b sky130_fd_pr__nfet_01v8_lvt 3.45 0.785 1 w 2 l 0.15 nf 1 topc 1 botc 0
# MAa, MAb and MN1: one diffusion, gates 0.44 apart (A | MAa | WBL | MAb | A | MN1 | VSL), y 0.74
# to 1.59 (0.34 under the nwell); MAb's gate joins MAa's gate contact by poly under it.
dev bp_cell_maa  sky130_fd_pr__nfet_01v8     5.49 1.165 0 w 0.85 l 0.15 nf 1 topc 0 botc 1
dev bp_cell_mab  sky130_fd_pr__nfet_01v8     5.93 1.165 0 w 0.85 l 0.15 nf 1 topc 0 botc 0
dev bp_cell_mn1  sky130_fd_pr__nfet_01v8     6.37 1.165 0 w 0.85 l 0.15 nf 1 topc 0 botc 0
rect poly 5.415 0.46 6.005 0.665
# pfets in the nwell: diffusion y 2.24-2.66; MP2's gate above MN2's gate contacts, MP1's above MN1.
dev bp_cell_mp2  sky130_fd_pr__pfet_01v8     4.60 2.45  0 w 0.42 l 0.5  nf 1 topc 0 botc 0
dev bp_cell_mp1  sky130_fd_pr__pfet_01v8     6.23 2.45  0 w 0.42 l 0.5  nf 1 topc 0 botc 0

# VSS: MR2's source and MN2's lower source to the rail; MN2's upper source to the VSS line.
rect m1 0.165 0.17 0.395 0.74
rect m1 2.60 0.17 4.30 0.45
via1 3.60 1.445 x y
via1 3.60 0 y x
# VDD: MP2's and MP1's sources to the rail, the rail to the VDD line.
rect m1 4.09 2.60 4.32 2.92
rect m1 6.51 2.60 6.74 2.92
via1 0.60 $H y x
# R: MR2's drain to MR1's source.
rect m1 0.605 0.91 1.395 1.12
# RBL: MR1's drain to the RBL line.
rect m2 1.40 0.855 1.85 1.175
via1 1.72 1.015 y y
# WBL: MA's shared strip to the WBL line.
via1 5.71 1.14 y y
# RWL: MR1's gate contact to the RWL line (metal2 in the channel between RBL and VSS).
rect m1 1.355 0.335 2.29 0.595
via1 2.13 0.465 x y
rect m2 2.00 0.305 2.28 1.725
via2 2.14 1.54
# WWL: MA's gate contact to the WWL line (metal2 0.14 from WBL).
rect m1 5.17 0.335 5.635 0.595
via1 5.33 0.465 x y
via2 5.32 0.50
# VSL: MN1's source to the VSL line (metal2 right of WBL).
via1 6.59 1.015 y y
rect m2 6.46 0.855 6.74 2.765
via2 6.60 2.58
# A (metal1): MN2's two gate contacts joined, riser to a bus at y 1.75-2.02 that takes MA's and
# MN1's drains and MP1's drain; MP2's gate is poly down to MN2's gate contacts.
rect poly 4.56 0.95 4.89 1.06
rect li 4.64 0.95 4.81 1.06
rect m1 4.61 0.64 4.84 2.02
rect m1 4.61 1.75 6.265 2.02
rect m1 5.155 1.50 5.385 1.77
rect m1 6.035 1.50 6.265 1.77
rect m1 5.72 1.90 5.95 2.28
rect poly 4.60 1.30 4.85 2.18
# B (li, under the metal1 of A): MN1's and MP1's gates joined by poly with a contact between
# the rows (0.19 from MN1's diffusion, licon.14); a li bus at y 1.80-1.97 to MP2's drain,
# MN2's shared drain and MR2's gate contact.
rect poly 6.295 1.60 6.445 2.18
rect poly 6.235 1.70 6.505 2.165
rect li 6.205 1.78 6.535 2.03
rect pc 6.285 1.78 6.455 1.95
rect li 0.335 1.80 6.535 1.97
rect li 4.91 1.80 5.08 2.35
rect li 2.05 0.92 2.45 1.09
rect li 2.05 0.92 2.22 1.97
rect li 0.335 1.48 0.665 1.97
rect m1 0.355 1.45 0.645 1.74           ;# MR2's unused gate-contact metal1 up to the 0.083 um2 minimum area

pin WWL m3 0 [lindex $yWWL 0] 0.40 [lindex $yWWL 1] 1
pin WBL m2 5.60 0 5.80 0.40 2
pin RWL m3 0 [lindex $yRWL 0] 0.40 [lindex $yRWL 1] 3
pin RBL m2 1.40 0 1.60 0.40 4
pin VSL m3 0 [lindex $yVSL 0] 0.40 [lindex $yVSL 1] 5
pin VDD m2 0.40 [expr {$H-0.40}] 0.80 $H 6
pin VSS m2 3.40 0 3.80 0.40 7
select top cell
lassign [box values] bx1 by1 bx2 by2

# ---------------------------------------------------------------- bp_column
load bp_column
# Row k (instance xck) spans kH..(k+1)H; odd rows upside down, so rows 2j and 2j+1 share
# their VDD rail and nwell, rows 2j+1 and 2j+2 their VSS rail.
for {set k 0} {$k < 16} {incr k} {
    box values 0 0 0 0
    getcell bp_cell
    identify xc$k
    if {$k % 2} {
        upsidedown
        move to [format %.3fum [expr {$bx1/200.0}]] [format %.3fum [expr {($k+1)*$H - $by2/200.0}]]
    } else {
        move to [format %.3fum [expr {$bx1/200.0}]] [format %.3fum [expr {$k*$H + $by1/200.0}]]
    }
    select clear
}
set ytop [expr {16*$H}]
# The metal2 lines the whole array and the 1.00 um band below it (the periphery goes on below).
foreach {x1 x2} {0.40 0.80 1.40 1.60 3.40 3.80 5.60 5.80} {rect m2 $x1 -1.00 $x2 $ytop}
# Row k's metal3 lines, labelled at the left edge: ports 1-48 in the schematic's order.
for {set k 0} {$k < 16} {incr k} {
    foreach {name yl n0} [list WWL $yWWL 1 RWL $yRWL 17 VSL $yVSL 33] {
        lassign $yl y1 y2
        if {$k % 2} {set y1 [expr {($k+1)*$H - [lindex $yl 1]}]; set y2 [expr {($k+1)*$H - [lindex $yl 0]}]} \
        else {set y1 [expr {$k*$H + $y1}]; set y2 [expr {$k*$H + $y2}]}
        pin $name$k m3 0 $y1 0.40 $y2 [expr {$n0 + $k}]
    }
}
pin WBL m2 5.60 [expr {$ytop-0.40}] 5.80 $ytop 0
pin RBL m2 1.40 [expr {$ytop-0.40}] 1.60 $ytop 0

# ---------------------------------------------------------------- periphery
# bp_column's periphery: bp_srcctl, bp_rsense and bp_wdrv below the array (y < 0),
# at the column pitch (x 0 .. 7.20), from the kit's device generators.
# Rows, top to bottom (a VSS rail at each end, the VDD rail and one nwell in the middle;
# the top is a p-substrate row so that no nwell of ours comes near the array's):
#   y  -1.25  VSS rail (ptap), the band -1.00 .. 0 left free
#   N-row X   bp_srcctl NMOS: MSW, MD, MNA, MNB (diffusion bottoms at -4.00)
#   y  -4.66  gap X: the NAND2 output G on metal1, gate pairs joined in poly
#   P-row X   MPC, MK (bp_rsense), MPA, MPB (bp_srcctl) (diffusion tops at -5.37)
#   y  -6.97  VDD rail (ntap)
#   P-row Y   MSP (bp_rsense), MP (bp_wdrv) (diffusion tops at -7.72)
#   y  -9.73  gap Y: RBL to the sense inverter's gates, WDB to the driver's gates
#   N-row Y   MSN (bp_rsense), MN (bp_wdrv) (diffusion tops at -10.00)
#   y -11.76  VSS rail (ptap); the periphery ends at -12.00
# Vertical metal2: the floorplan's VDD 0.40-0.80, RBL 1.40-1.60, VSS 3.40-3.80,
# WBL 5.60-5.80, and two of ours to the bottom edge: SO 2.87-3.13, WDB 6.37-6.63.
# Metal3 lines: SCW1 -1.95, SCWWL -2.65, SCVSL -3.305, PCHB -5.05.
# Each device is a one-finger generator cell with gate contacts at both ends: its
# channel centre is placed at (x, y); source/drain metal1 pads sit at x -/+ (l/2 + 0.145),
# the gate pads at y +/- (w/2 + 0.275) (nfet) or (w/2 + 0.32) (pfet). A pad that goes to
# a rail past the gate pad does so by a 0.17 wide stub 0.14 clear of that gate pad.
# A 0.15 long device's gate pad alone (0.29 x 0.23) is under metal1's minimum area:
# where a pad is not wired, 0.08 more metal1 on its free side makes it 0.085 um2.
# The rails sit 0.265 from the nearest poly contact (licon.9 asks 0.235 from ptap).
# The floorplan's lines through the periphery; RBL and WBL end at their last via.
rect m2 0.40 -12.00 0.80 0              ;# VDD
rect m2 3.40 -12.00 3.80 0              ;# VSS
rect m2 1.40 -9.885 1.60 0              ;# RBL, to the sense inverter's gates
rect m2 5.60 -10.66 5.80 0              ;# WBL, to MN's drain

# Rails, wells, and the lines' taps on them
rail -1.25 psubdiff
rail -6.97 nsubdiff
rail -11.76 psubdiff
rect nwell 0 -9.50 7.20 -4.85           ;# 0.34 clear of ndiff at -4.00 and -10.00
via1 3.60 -1.25 x y
via1 0.60 -6.97 x y
via1 3.60 -11.76 x y

# N-row X, bp_srcctl: diffusion bottoms aligned at -4.00 so that the bottom gate pads
# face gap X in one row; MSW (2 um) sets the row's height under the top rail.
dev bp_p_sc_msw sky130_fd_pr__nfet_01v8 1.30 -3.00 0 w 2 l 0.15 nf 1 topc 1 botc 1
dev bp_p_sc_md sky130_fd_pr__nfet_01v8 2.50 -3.79 0 w 0.42 l 0.5 nf 1 topc 1 botc 1
dev bp_p_sc_mna sky130_fd_pr__nfet_01v8 4.40 -3.58 0 w 0.84 l 0.15 nf 1 topc 1 botc 1
dev bp_p_sc_mnb sky130_fd_pr__nfet_01v8 5.80 -3.58 0 w 0.84 l 0.15 nf 1 topc 1 botc 1
rect m1 0.845 -3.00 1.015 -1.30         ;# MSW source to VSS
rect m1 2.87 -3.79 3.04 -1.30           ;# MD source to VSS
rect m1 6.085 -3.58 6.255 -1.30         ;# MNB source to VSS
rect m1 1.155 -1.84 1.525 -1.61         ;# unwired gate pads: MSW top,
rect m1 4.255 -4.39 4.625 -4.16         ;#   MNA bottom,
rect m1 5.615 -4.39 5.985 -4.16         ;#   MNB bottom
rect m1 1.405 -4.00 2.22 -3.19          ;# VSL: MSW drain, MD drain ...
rect m1 2.22 -3.44 2.73 -3.19           ;# ... and MD's gate (diode)
rect m1 4.505 -4.00 5.695 -3.16         ;# N1: MNA source to MNB drain
via1 2.50 -3.305 x y                    ;# SCVSL up to its metal3 line
via2 2.50 -3.305
via1 4.40 -2.885 x y                    ;# SCWWL from MNA's top gate pad
via2 4.40 -2.65
rect m1 4.97 -3.00 5.945 -2.77          ;# SCW1 from MNB's top gate pad, left
via1 5.10 -2.885 x y                    ;#   of WBL (0.36 of metal2 spacing)
rect m2 4.97 -3.045 5.23 -1.95
via2 5.10 -1.95

# Gap X: G from MSW's gate to MNA's drain and the PMOS drains; MNA/MPA and MNB/MPB
# gates joined in poly under it (poly heads at x +/- 0.165).
rect m1 1.155 -4.76 5.40 -4.56          ;# G track, 0.17 clear of the gate pads
rect m1 1.155 -4.76 1.445 -4.16         ;# MSW's bottom gate pad
rect m1 3.945 -4.76 4.115 -3.58         ;# MNA drain (left pad)
rect m1 4.80 -5.58 5.40 -4.56           ;# between MPA's and MPB's gate pads
rect m1 4.68 -5.79 5.52 -5.37           ;# MPA and MPB drains
rect poly 4.235 -5.00 4.565 -4.30       ;# WWL: MNA gate to MPA gate
rect poly 5.635 -5.00 5.965 -4.30       ;# W1: MNB gate to MPB gate

# P-row X: diffusion tops aligned at -5.37 under gap X, sources down to the VDD rail.
dev bp_p_rs_mpc sky130_fd_pr__pfet_01v8 1.28 -5.79 0 w 0.84 l 0.15 nf 1 topc 1 botc 1
dev bp_p_rs_mk sky130_fd_pr__pfet_01v8 2.72 -5.58 0 w 0.42 l 1 nf 1 topc 1 botc 1
dev bp_p_sc_mpa sky130_fd_pr__pfet_01v8 4.40 -5.58 0 w 0.42 l 0.5 nf 1 topc 1 botc 1
dev bp_p_sc_mpb sky130_fd_pr__pfet_01v8 5.80 -5.58 0 w 0.42 l 0.5 nf 1 topc 1 botc 1
rect m1 0.825 -6.97 0.995 -5.79         ;# MPC source to VDD
rect m1 3.34 -6.97 3.51 -5.58           ;# MK source to VDD
rect m1 3.86 -6.97 4.03 -5.58           ;# MPA source to VDD
rect m1 6.17 -6.97 6.34 -5.58           ;# MPB source to VDD
rect m1 1.135 -6.645 1.505 -6.415       ;# unwired gate pad: MPC bottom
rect m1 1.385 -5.79 2.19 -5.37          ;# RBL: MPC and MK drains ...
via1 1.50 -5.58 x y                     ;# ... on the RBL line
via1 1.10 -5.05 x y                     ;# PCHB from MPC's top gate pad, its
via2 1.10 -5.05                         ;#   metal2 0.16 clear of VDD and RBL
via1 3.00 -5.05 x y                     ;# SO on MK's top gate pad: SO line top

# P-row Y: diffusion tops aligned at -7.72 under the VDD rail.
dev bp_p_rs_msp sky130_fd_pr__pfet_01v8 2.73 -8.35 0 w 1.26 l 0.25 nf 1 topc 1 botc 1
dev bp_p_wd_mp sky130_fd_pr__pfet_01v8 5.48 -8.22 0 w 1 l 0.15 nf 1 topc 1 botc 1
rect m1 2.275 -8.35 2.445 -6.97         ;# MSP source to VDD
rect m1 5.025 -8.22 5.195 -6.97         ;# MP source to VDD
rect m1 2.585 -7.515 2.955 -7.285       ;# unwired gate pads: MSP top,
rect m1 5.335 -7.515 5.705 -7.285       ;#   MP top
via1 3.00 -8.35 x y                     ;# MSP drain on the SO line
via1 5.70 -8.22 x y                     ;# MP drain on WBL

# Gap Y and N-row Y: diffusion tops aligned at -10.00, 0.315 below P-row Y's gate
# contacts (npc.2 asks 0.27 between the contacts' nitride cuts).
dev bp_p_rs_msn sky130_fd_pr__nfet_01v8 2.355 -10.21 0 w 0.42 l 1 nf 1 topc 1 botc 1
dev bp_p_wd_mn sky130_fd_pr__nfet_01v8 5.48 -10.50 0 w 1 l 0.15 nf 1 topc 1 botc 1
rect m1 2.585 -9.84 2.835 -9.185        ;# RBL: MSP gate to MSN gate ...
rect poly 2.565 -9.57 2.855 -9.45       ;#   (their poly heads 0.095 apart: joined)
rect m1 1.34 -9.84 2.835 -9.61          ;# ... to the RBL line
via1 1.50 -9.725 x y
rect m1 5.335 -9.84 5.625 -8.925        ;# WDB: MP gate to MN gate ...
rect m1 5.335 -9.84 6.66 -9.61          ;# ... to the WDB line
via1 6.50 -9.725 x y
via1 3.00 -10.21 x y                    ;# MSN drain on the SO line
via1 5.70 -10.50 x y                    ;# MN drain on WBL
rect m1 1.565 -11.76 1.735 -10.21       ;# MSN source to VSS
rect m1 5.025 -11.76 5.195 -10.50       ;# MN source to VSS
rect m1 5.335 -11.39 5.705 -11.16       ;# unwired gate pad: MN bottom

# SO and WDB down to the bottom edge (to bp_dio), clear of the floorplan's lines.
rect m2 2.87 -12.00 3.13 -4.89          ;# SO, 0.27 from VSS
rect m2 6.37 -12.00 6.63 -9.565         ;# WDB, 0.57 from WBL

# Metal3 lines, 0.34 high, 0.3 apart or more: PCHB and SCW1 are every column's and reach
# both side edges; a column's SCWWL and SCVSL are its own row's, joined in the macro's netlist.
rect m3 0 -2.12 7.20 -1.78              ;# SCW1
rect m3 0.30 -2.82 6.90 -2.48           ;# SCWWL, short of the edges: column k's is WWLk
rect m3 0.30 -3.475 6.90 -3.135         ;# SCVSL, short of the edges: column k's is VSLk
rect m3 0 -5.22 7.20 -4.88              ;# PCHB

# Ports, in cells/bp_column.spice's order.
pin WDB metal2 6.37 -12.00 6.63 -11.74 49
pin PCHB metal3 0 -5.22 7.20 -4.88 50
pin SO metal2 2.87 -12.00 3.13 -11.74 51
pin SCWWL metal3 0.30 -2.82 6.90 -2.48 52
pin SCW1 metal3 0 -2.12 7.20 -1.78 53
pin SCVSL metal3 0.30 -3.475 6.90 -3.135 54

pin VDD m2 0.40 [expr {$ytop-0.40}] 0.80 $ytop 55
pin VSS m2 3.40 [expr {$ytop-0.40}] 3.80 $ytop 56
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
