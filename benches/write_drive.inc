* write_drive.inc: the write row's drive through the macro's own bp_ctrl, write bp_dec4to16 and bp_dio (docs/benches.md, write fixtures)
.subckt write_drive WWL W1 W2 WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15 VDD
vsclk sclk 0 pwl(0 0 0.2n {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0)
rclk sclk clk 1k
vswe swe 0 {vdd}
rwe swe we 1k
vsre sre 0 0
rre sre re 1k
vsa sa 0 0
rwa0 sa wa0 1k
rwa1 sa wa1 1k
rwa2 sa wa2 1k
rwa3 sa wa3 1k
rra0 sa ra0 1k
rra1 sa ra1 1k
rra2 sa ra2 1k
rra3 sa ra3 1k
* D0: '1' in cycle 1, '0' in cycle 2 (changes at 10 ns, mid-cycle)
vsd0 sd0 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rd0 sd0 d0 1k
xctrl clk we re wa0 wa1 wa2 wa3 ra0 ra1 ra2 ra3 waq0 waq1 waq2 waq3 raq0 raq1 raq2 raq3 wen ren w1 w2 lat pchb vdd 0 bp_ctrl
xdec waq0 waq1 waq2 waq3 wen wwl wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 bp_dec4to16
* the other 15 word lines. Wiring (signoff run signoff/bp_column.toml, pex): 16 columns' WWLk
* and column k's SCWWL, 2.77 fF: 16 x 2.12 + 2.77 = 36.7 fF for rows 1 to 14, 16 x 1.84
* + 2.77 = 32.2 fF for row 15. Devices, not instantiated here, so still estimated: 16 cells'
* two MA gates (1.49 fF a cell) and the source control's WWL input (1.57 fF), 25.4 fF
* (one-device runs, tt, 1.5 V, 27 C). 62.1 fF and 57.6 fF in all.
cwl1 wl1 0 62.1f
cwl2 wl2 0 62.1f
cwl3 wl3 0 62.1f
cwl4 wl4 0 62.1f
cwl5 wl5 0 62.1f
cwl6 wl6 0 62.1f
cwl7 wl7 0 62.1f
cwl8 wl8 0 62.1f
cwl9 wl9 0 62.1f
cwl10 wl10 0 62.1f
cwl11 wl11 0 62.1f
cwl12 wl12 0 62.1f
cwl13 wl13 0 62.1f
cwl14 wl14 0 62.1f
cwl15 wl15 0 57.6f
* phase loads in the macro. W1: wiring of 16 columns' SCW1, 16 x 2.71 = 43.4 fF (signoff run
* signoff/bp_column.toml, pex), and 15 more bp_srcctl W1 inputs (their row's WWL low), 2.0 fF
* each, 30.4 fF, estimated (one-device run, tt, 1.5 V, 27 C): 73.8 fF.
cw1 w1 0 73.8f
* W2's wire (its 16 bp_dio are here), REN to the read decoder's 16 NAND3 inputs, LAT to 16
* latch gates: bp_dio, the decoders and bp_ctrl are not drawn, so these stay estimated.
cw2 w2 0 10f
cren ren 0 80f
clat lat 0 40f
* PCHB: wiring of 16 columns' PCHB, 16 x 1.73 = 27.7 fF (signoff run signoff/bp_column.toml,
* pex), and 16 precharge PMOS gates (MPC, RBL high), 0.88 fF each, 14.1 fF, estimated
* (one-device run, tt, 1.5 V, 27 C): 41.8 fF.
cpchb pchb 0 41.8f
* Column 0's bp_dio is on transistors. Columns 1..15 write '1' in both cycles, so their
* bp_dio hold WDB = W2 and not 1 = 0: WDB1..15 are grounded here, and their 15 bp_dio
* are loads on CLK (dfxbp clock pin, about 2 fF each) and W2 (and2 input, about 1.5 fF),
* estimated (bp_dio is not drawn).
* (All 16 bp_dio on transistors made the deck load in about 40 s: netlist expansion
* grows with the square of the device count.)
cclkd clk 0 30f
cw2d w2 0 23f
vwdb1 wdb1 0 0
vwdb2 wdb2 0 0
vwdb3 wdb3 0 0
vwdb4 wdb4 0 0
vwdb5 wdb5 0 0
vwdb6 wdb6 0 0
vwdb7 wdb7 0 0
vwdb8 wdb8 0 0
vwdb9 wdb9 0 0
vwdb10 wdb10 0 0
vwdb11 wdb11 0 0
vwdb12 wdb12 0 0
vwdb13 wdb13 0 0
vwdb14 wdb14 0 0
vwdb15 wdb15 0 0
* SO low (RBL precharged), Q at 20 fF
vso so 0 0
xdio0 clk d0 w2 so lat wdb0 q0 vdd 0 bp_dio
cq0 q0 0 20f
.ends write_drive
