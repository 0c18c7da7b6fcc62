* write_phases.inc: the sampled write deck's drive (subcircuit write_phases): ideal phase
* sources into what the write goes through on transistors: row 0's word-line driver of the
* write decoder (bp_wldrv, its predecode inputs high) and column 0's WDB gate of bp_dio
* (and2_1: WDB = W2 and not Dq). Columns 1..15 write '1' in both cycles: their WDB stay low.
* Cycle 1 (CLK rising at 0) writes 0xFFFF; cycle 2 (CLK rising at 20 ns) writes D0 = 0 and
* D1..D15 = 1. Edge times are given in ns after each CLK rise (design-review finding 14): the
* sources are bounded to be no kinder to the cell than the macro's own bp_ctrl, write decoder
* and bp_dio at every corner and temperature, on the intervals the cell sees (write_intervals.inc):
* W1's overlap with WWL, the '0' write's window, the rewrite guard, and WWL's edges (rising no
* faster, falling no slower). The nominal twin (write_twin.sp) runs this drive beside the real
* one at every corner, 1.5 V, 0 and 85 C, and prints each interval's slack (rows write_bound_*).
* Ports: WWL, W1, W2, WDB0..WDB15, VDD.
.param wp_en_r=1.0 wp_en_tr=0.8 wp_en_f=12.85 wp_en_tf=0.01
.param wp_w1_r=0.8 wp_w1_f=9.95 wp_w2_r=10.8 wp_w2_f=13.1 wp_dq=0.3
.subckt write_phases WWL W1 W2 WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15 VDD
* WEN into row 0's NAND3: a slow rising edge and a fast falling one, so that WWL rises no
* faster and falls no slower than in the macro
ven en 0 pwl(0 0 {wp_en_r*1n} 0 {(wp_en_r+wp_en_tr)*1n} {vdd} {wp_en_f*1n} {vdd} {(wp_en_f+wp_en_tf)*1n} 0
+ {(20+wp_en_r)*1n} 0 {(20+wp_en_r+wp_en_tr)*1n} {vdd} {(20+wp_en_f)*1n} {vdd} {(20+wp_en_f+wp_en_tf)*1n} 0)
xwd en VDD VDD WWL VDD 0 bp_wldrv
* W1 (all WBL high, the row's VSL lifted), 0.2 ns edges
vw1 W1 0 pwl(0 0 {wp_w1_r*1n} 0 {(wp_w1_r+0.2)*1n} {vdd} {wp_w1_f*1n} {vdd} {(wp_w1_f+0.2)*1n} 0
+ {(20+wp_w1_r)*1n} 0 {(20+wp_w1_r+0.2)*1n} {vdd} {(20+wp_w1_f)*1n} {vdd} {(20+wp_w1_f+0.2)*1n} 0)
* W2 ('0' bits' WBL low), 0.1 ns edges
vw2 W2 0 pwl(0 0 {wp_w2_r*1n} 0 {(wp_w2_r+0.1)*1n} {vdd} {wp_w2_f*1n} {vdd} {(wp_w2_f+0.1)*1n} 0
+ {(20+wp_w2_r)*1n} 0 {(20+wp_w2_r+0.1)*1n} {vdd} {(20+wp_w2_f)*1n} {vdd} {(20+wp_w2_f+0.1)*1n} 0)
* not Dq of column 0: D0 = 1 in cycle 1, 0 in cycle 2 (the register's clock to Q after 20 ns)
vdq dqn 0 pwl(0 0 {(20+wp_dq)*1n} 0 {(20+wp_dq+0.1)*1n} {vdd})
xgw W2 dqn 0 0 VDD VDD WDB0 sky130_fd_sc_hd__and2_1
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
