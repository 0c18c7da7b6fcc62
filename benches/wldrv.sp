* wldrv: one bp_wldrv driving a read word line across 16 columns (docs/benches.md, wldrv)
.param vdd=1.8
* en: REN's slowest rise, 10-90 % 0.62 ns (ss_cold, 0 C, 1.5 V, strip extracted:
* benches/model_clk_wl.sp with REN probed, 2026-12-26), as a 0.78 ns ramp
.param ten=0.78n
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven en 0 pwl(0 0 1n 0 {1n+ten} {vdd} 6n {vdd} {6n+ten} 0)
* p and g settled high before en (bp_ctrl)
xd en vdd vdd wl0 vdd 0 bp_wldrv
* core gap: one via2 (3.41 ohm, the kit's m3c in magic's sky130A.tech) and 1.50 um of
* metal3 0.40 wide (47 mohm/sq, allm3 there: 0.18 ohm), its wire as 1.50/7.20 of a column's
rgap wl0 wlg 3.59
cgap wlg 0 0.48f
* a column: 7.20 um of metal3 0.40 wide, 0.85 ohm; RWLk's wire 2.31 fF (all capacitors on each
* of RWL1..RWL14 in signoff extract signoff/bp_column.toml bp_column, 2026-12-26, rows 0 and 15
* 2.30 fF; its coupling to WWLk, VSLk and the other RWLs, all still in a read, to ground); the cell's
* MR1 gate, nfet_01v8 0.55/0.15 as the extraction has it, its drain on RBL precharged (a source
* of its own, off the 10 ohm) and its source low
vrbl rbl 0 {vdd}
.subckt rwlcol a b rbl
rw a b 0.85
cw b 0 2.31f
xmr1 rbl b 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends rwlcol
xc0 wlg wl1 rbl rwlcol
xc1 wl1 wl2 rbl rwlcol
xc2 wl2 wl3 rbl rwlcol
xc3 wl3 wl4 rbl rwlcol
xc4 wl4 wl5 rbl rwlcol
xc5 wl5 wl6 rbl rwlcol
xc6 wl6 wl7 rbl rwlcol
xc7 wl7 wl8 rbl rwlcol
xc8 wl8 wl9 rbl rwlcol
xc9 wl9 wl10 rbl rwlcol
xc10 wl10 wl11 rbl rwlcol
xc11 wl11 wl12 rbl rwlcol
xc12 wl12 wl13 rbl rwlcol
xc13 wl13 wl14 rbl rwlcol
xc14 wl14 wl15 rbl rwlcol
xc15 wl15 wl16 rbl rwlcol
.control
tran 1p 10n 0 5p
let vh = v(vsup)[0]/2
meas tran ten_r when v(en)=vh rise=1
meas tran twl_r when v(wl16)=vh rise=1
meas tran ten_f when v(en)=vh fall=1
meas tran twl_f when v(wl16)=vh fall=1
let t_en_wl_ns = (twl_r - ten_r)*1e9
let t_en_wl_fall_ns = (twl_f - ten_f)*1e9
echo "t_en_wl_ns = $&t_en_wl_ns"
echo "t_en_wl_fall_ns = $&t_en_wl_fall_ns"
rusage all
.endc
.end
