* write_phases.inc: the sampled write deck's bounded phase sources into row 0's bp_wldrv and column 0's WDB gate (docs/benches.md, write fixtures)
.param wp_en_r=1.0 wp_en_tr=1.2 wp_en_f=12.90 wp_en_tf=0.01
.param wp_w1_r=1.9 wp_w1_f=9.95 wp_w2_r=10.8 wp_w2_f=13.1 wp_dq=0.3
.subckt write_phases WWL W1 W2 WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15 VDD
* WEN into all three inputs of row 0's NAND3 (in the macro the predecode inputs are high
* before EN): a slow rising edge and a fast falling one. Three inputs falling together lift
* WLB through three PMOS, so WWL falls faster than the macro's (slack at least 22.6 ps; with
* the predecode inputs tied high it was 0.34 ps); the 1.2 ns rising edge through the series
* stack keeps WWL's rise no faster (slack at least 6.1 ps; 0.8 ns gave 1.6 ps, a trial run of the
* twin). WWL crosses half at 2.08 to 2.21 ns. EN falls at 12.90 ns: on the drawn bp_wldrv the
* macro's WWL falls later, and with EN at 12.85 ns this deck's guard was 4.8 ps longer than the
* macro's (ff_hot, 85 C; docs/failures.md).
ven en 0 pwl(0 0 {wp_en_r*1n} 0 {(wp_en_r+wp_en_tr)*1n} {vdd} {wp_en_f*1n} {vdd} {(wp_en_f+wp_en_tf)*1n} 0
+ {(20+wp_en_r)*1n} 0 {(20+wp_en_r+wp_en_tr)*1n} {vdd} {(20+wp_en_f)*1n} {vdd} {(20+wp_en_f+wp_en_tf)*1n} 0)
xwd en en en WWL VDD 0 bp_wldrv
* W1 (all WBL high, the row's VSL lifted). The macro's W1 drives 73.8 fF and rises with WWL,
* 10 to 90 % in 0.38 to 0.64 ns, half-way 40 to 190 ps before WWL's half; a W1 fully high
* before WWL lifted VSL sooner and wrote '1' up to 18 ps faster (trial runs of the
* twin, each drive on its own supply). Its rising edge here is the lower envelope of the macro's W1 at the
* ten conditions, each placed at this drive's own WWL (ss_cold 0 C sets most of it), as
* fractions of vdd at ns after wp_w1_r: no earlier than the macro's at any level from 5 % up,
* by 6 ps at least (ss_cold 0 C), and '1' over '0' writes no faster (slack at least 10.3 ps,
* ff_hot 0 C). The falling edge, 0.2 ns, is half-way at 10.05 ns, 0.54 to 0.80 ns before the
* macro's: W1's overlap with WWL is the shorter by 0.98 ns at least (ss_cold 0 C).
vw1 W1 0 pwl(0 0 {wp_w1_r*1n} 0 {(wp_w1_r+0.1)*1n} {0.25*vdd} {(wp_w1_r+0.2)*1n} {0.41*vdd}
+ {(wp_w1_r+0.32)*1n} {0.58*vdd} {(wp_w1_r+0.45)*1n} {0.74*vdd} {(wp_w1_r+0.6)*1n} {0.88*vdd}
+ {(wp_w1_r+0.8)*1n} {0.96*vdd} {(wp_w1_r+1.1)*1n} {0.99*vdd} {(wp_w1_r+1.9)*1n} {vdd}
+ {wp_w1_f*1n} {vdd} {(wp_w1_f+0.2)*1n} 0
+ {(20+wp_w1_r)*1n} 0 {(20+wp_w1_r+0.1)*1n} {0.25*vdd} {(20+wp_w1_r+0.2)*1n} {0.41*vdd}
+ {(20+wp_w1_r+0.32)*1n} {0.58*vdd} {(20+wp_w1_r+0.45)*1n} {0.74*vdd} {(20+wp_w1_r+0.6)*1n} {0.88*vdd}
+ {(20+wp_w1_r+0.8)*1n} {0.96*vdd} {(20+wp_w1_r+1.1)*1n} {0.99*vdd} {(20+wp_w1_r+1.9)*1n} {vdd}
+ {(20+wp_w1_f)*1n} {vdd} {(20+wp_w1_f+0.2)*1n} 0)
* W2 ('0' bits' WBL low), 0.1 ns edges (a 0.2 ns edge left WBL0's fall, and the '0' write
* timed from it, unchanged: the and2 and bp_wdrv restore the edge; a trial run of the
* twin)
vw2 W2 0 pwl(0 0 {wp_w2_r*1n} 0 {(wp_w2_r+0.1)*1n} {vdd} {wp_w2_f*1n} {vdd} {(wp_w2_f+0.1)*1n} 0
+ {(20+wp_w2_r)*1n} 0 {(20+wp_w2_r+0.1)*1n} {vdd} {(20+wp_w2_f)*1n} {vdd} {(20+wp_w2_f+0.1)*1n} 0)
* not Dq of column 0: D0 = 1 in cycle 1, 0 in cycle 2 (the register's clock to Q after 20 ns)
vdq dqn 0 pwl(0 0 {(20+wp_dq)*1n} 0 {(20+wp_dq+0.1)*1n} {vdd})
xgw W2 dqn 0 0 VDD VDD WDB0 sky130_fd_sc_hd__and2_1
* The control's supply current: bp_ctrl, the decoder and bp_dio draw 0.02 to 0.14 mA more
* than these sources, on average over each write (trial runs of the twin), and
* their droop on the row's supply slowed the macro's '0' write by up to 0.7 ps. A sink of
* 0.15 mA while WEN is high (1.5 mV on the bench's 10 Ohm) writes '0' over '1' no faster
* (slack at least 1.45 ps, ff_hot 85 C); off with WEN, so the DC figures after 40 ns do not
* see it.
gsnk VDD 0 en 0 {1.5e-4/vdd}
vwdb1 WDB1 0 0
vwdb2 WDB2 0 0
vwdb3 WDB3 0 0
vwdb4 WDB4 0 0
vwdb5 WDB5 0 0
vwdb6 WDB6 0 0
vwdb7 WDB7 0 0
vwdb8 WDB8 0 0
vwdb9 WDB9 0 0
vwdb10 WDB10 0 0
vwdb11 WDB11 0 0
vwdb12 WDB12 0 0
vwdb13 WDB13 0 0
vwdb14 WDB14 0 0
vwdb15 WDB15 0 0
.ends write_phases
