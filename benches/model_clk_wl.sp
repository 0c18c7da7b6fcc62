* model_clk_wl: the model's first block run, clock to word line and to LAT (docs/benches.md, model)
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 10
vs_clk clk_s 0 PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0)
rs_clk clk_s clk 1k
* RE high in both cycles; RA = 14 in cycle 0, 15 in cycle 1 (RA0 rises 5 ns before the
* cycle-1 edge, as the stimulus changes inputs). The write port idles (WE = 0): its flops
* share CK with the read port in either case, and its decoder is not on the read path.
vs_re re_s 0 PWL(0 {vdd})
rs_re re_s re 1k
vs_ra0 ra0_s 0 PWL(0 0 25n 0 25.2n {vdd})
rs_ra0 ra0_s ra0 1k
vs_rah rah_s 0 PWL(0 {vdd})
rs_ra1 rah_s ra1 1k
rs_ra2 rah_s ra2 1k
rs_ra3 rah_s ra3 1k
rs_we 0 we 1k
rs_wa0 0 wa0 1k
rs_wa1 0 wa1 1k
rs_wa2 0 wa2 1k
rs_wa3 0 wa3 1k
XCTRL clk we re wa0 wa1 wa2 wa3 ra0 ra1 ra2 ra3 waq0 waq1 waq2 waq3 raq0 raq1 raq2 raq3 wen ren w1 w2 lat pchb vdd 0 bp_ctrl
XDECR raq0 raq1 raq2 raq3 ren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 bp_dec4to16
* CLK, LAT and W2 loads: the macro's 16 bp_dio, each as the macro has it (its D register on
* CLK, its Q latch gate on LAT, its and2 on W2, 20 fF on Q). Their SO and D are low: SO is
* low (RBL precharged) when LAT opens in either data direction.
XDIO0 clk 0 w2 0 lat wdb0 q0 vdd 0 bp_dio
XDIO1 clk 0 w2 0 lat wdb1 q1 vdd 0 bp_dio
XDIO2 clk 0 w2 0 lat wdb2 q2 vdd 0 bp_dio
XDIO3 clk 0 w2 0 lat wdb3 q3 vdd 0 bp_dio
XDIO4 clk 0 w2 0 lat wdb4 q4 vdd 0 bp_dio
XDIO5 clk 0 w2 0 lat wdb5 q5 vdd 0 bp_dio
XDIO6 clk 0 w2 0 lat wdb6 q6 vdd 0 bp_dio
XDIO7 clk 0 w2 0 lat wdb7 q7 vdd 0 bp_dio
XDIO8 clk 0 w2 0 lat wdb8 q8 vdd 0 bp_dio
XDIO9 clk 0 w2 0 lat wdb9 q9 vdd 0 bp_dio
XDIO10 clk 0 w2 0 lat wdb10 q10 vdd 0 bp_dio
XDIO11 clk 0 w2 0 lat wdb11 q11 vdd 0 bp_dio
XDIO12 clk 0 w2 0 lat wdb12 q12 vdd 0 bp_dio
XDIO13 clk 0 w2 0 lat wdb13 q13 vdd 0 bp_dio
XDIO14 clk 0 w2 0 lat wdb14 q14 vdd 0 bp_dio
XDIO15 clk 0 w2 0 lat wdb15 q15 vdd 0 bp_dio
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
* RWL14, RWL15 and PCHB loads: the macro's 16 bp_column as each loads these lines, taken from
* the very extraction that the sign-off simulates (model_col_load.inc, written by
* benches/model_bench.py: every capacitor on the three nets, and every device with its gate
* on one of them). Each column's read bitline is held at the supply by its own source: it is
* precharged when RWL rises, and the read stacks' current stays off the macro's 10 Ohm.
.include model_col_load.inc
vrblx rblx 0 {vdd}
XL0 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL1 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL2 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL3 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL4 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL5 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL6 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL7 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL8 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL9 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL10 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL11 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL12 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL13 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL14 rwl14 rwl15 pchb vdd 0 rblx model_col_load
XL15 rwl14 rwl15 pchb vdd 0 rblx model_col_load
* The other 14 read word lines stay low in both cycles; their loads do not act on the read.
* Step as the read bench's (0.05 ns, design-review finding 19).
.param tmax=0.05n
.tran 0.01n 41n 0 {tmax}
.save v(clk) v(rwl14) v(rwl15) v(pchb) v(lat) v(vdd_s)
.control
run
let vh = v(vdd_s)[0]/2
meas tran t_clk1 when v(clk)=vh rise=1 from=29n
meas tran t_rwl15 when v(rwl15)=vh rise=1 from=29n
meas tran t_lat1 when v(lat)=vh rise=1 from=29n
let t_clk1_ns = t_clk1*1e9
let t_rwl15_ns = t_rwl15*1e9
let t_lat1_ns = t_lat1*1e9
echo "t_clk1_ns = $&t_clk1_ns"
echo "t_rwl15_ns = $&t_rwl15_ns"
echo "t_lat1_ns = $&t_lat1_ns"
linearize v(clk) v(rwl14) v(rwl15) v(pchb) v(lat)
set wr_singlescale
set wr_vecnames
wrdata waves_clk_wl.txt v(clk) v(rwl14) v(rwl15) v(pchb) v(lat)
rusage all
.endc
.end
