* model_wl_so: the model's second block run, word line to SO on three columns (docs/benches.md, model)
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 10
.include model_waves.inc
XCOLF 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 pchb sof 0 0 0 vdd 0 bp_column
XCOLR 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 pchb sor 0 0 0 vdd 0 bp_column
XCOLG 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 pchb sog 0 0 0 vdd 0 bp_column
XDIOF clk 0 0 sof lat wdbf qf vdd 0 bp_dio
XDIOR clk 0 0 sor lat wdbr qr vdd 0 bp_dio
XDIOG clk 0 0 sog lat wdbg qg vdd 0 bp_dio
cqf qf 0 20f
cqr qr 0 20f
cqg qg 0 20f
* Cells (extracted names: cell j's A is xcj_a, its B xcj_b); .ic, no uic.
.ic v(xcolf.xc14_a)={vdd} v(xcolf.xc14_b)=0 v(xcolf.xc15_a)=0 v(xcolf.xc15_b)={vdd}
.ic v(xcolr.xc14_a)=0 v(xcolr.xc14_b)={vdd} v(xcolr.xc15_a)={vdd} v(xcolr.xc15_b)=0
.ic v(xcolg.xc14_a)=0 v(xcolg.xc14_b)={vdd} v(xcolg.xc15_a)=0 v(xcolg.xc15_b)={vdd}
* Cells 0 to 13: bit 0 of the read bench's initial words (even words '1', odd '0', word 13 '1').
.ic v(xcolf.xc0_a)={vdd} v(xcolf.xc0_b)=0 v(xcolf.xc1_a)=0 v(xcolf.xc1_b)={vdd} v(xcolf.xc2_a)={vdd} v(xcolf.xc2_b)=0 v(xcolf.xc3_a)=0 v(xcolf.xc3_b)={vdd}
.ic v(xcolf.xc4_a)={vdd} v(xcolf.xc4_b)=0 v(xcolf.xc5_a)=0 v(xcolf.xc5_b)={vdd} v(xcolf.xc6_a)={vdd} v(xcolf.xc6_b)=0 v(xcolf.xc7_a)=0 v(xcolf.xc7_b)={vdd}
.ic v(xcolf.xc8_a)={vdd} v(xcolf.xc8_b)=0 v(xcolf.xc9_a)=0 v(xcolf.xc9_b)={vdd} v(xcolf.xc10_a)={vdd} v(xcolf.xc10_b)=0 v(xcolf.xc11_a)=0 v(xcolf.xc11_b)={vdd}
.ic v(xcolf.xc12_a)={vdd} v(xcolf.xc12_b)=0 v(xcolf.xc13_a)={vdd} v(xcolf.xc13_b)=0
.ic v(xcolr.xc0_a)={vdd} v(xcolr.xc0_b)=0 v(xcolr.xc1_a)=0 v(xcolr.xc1_b)={vdd} v(xcolr.xc2_a)={vdd} v(xcolr.xc2_b)=0 v(xcolr.xc3_a)=0 v(xcolr.xc3_b)={vdd}
.ic v(xcolr.xc4_a)={vdd} v(xcolr.xc4_b)=0 v(xcolr.xc5_a)=0 v(xcolr.xc5_b)={vdd} v(xcolr.xc6_a)={vdd} v(xcolr.xc6_b)=0 v(xcolr.xc7_a)=0 v(xcolr.xc7_b)={vdd}
.ic v(xcolr.xc8_a)={vdd} v(xcolr.xc8_b)=0 v(xcolr.xc9_a)=0 v(xcolr.xc9_b)={vdd} v(xcolr.xc10_a)={vdd} v(xcolr.xc10_b)=0 v(xcolr.xc11_a)=0 v(xcolr.xc11_b)={vdd}
.ic v(xcolr.xc12_a)={vdd} v(xcolr.xc12_b)=0 v(xcolr.xc13_a)={vdd} v(xcolr.xc13_b)=0
.ic v(xcolg.xc0_a)={vdd} v(xcolg.xc0_b)=0 v(xcolg.xc1_a)=0 v(xcolg.xc1_b)={vdd} v(xcolg.xc2_a)={vdd} v(xcolg.xc2_b)=0 v(xcolg.xc3_a)=0 v(xcolg.xc3_b)={vdd}
.ic v(xcolg.xc4_a)={vdd} v(xcolg.xc4_b)=0 v(xcolg.xc5_a)=0 v(xcolg.xc5_b)={vdd} v(xcolg.xc6_a)={vdd} v(xcolg.xc6_b)=0 v(xcolg.xc7_a)=0 v(xcolg.xc7_b)={vdd}
.ic v(xcolg.xc8_a)={vdd} v(xcolg.xc8_b)=0 v(xcolg.xc9_a)=0 v(xcolg.xc9_b)={vdd} v(xcolg.xc10_a)={vdd} v(xcolg.xc10_b)=0 v(xcolg.xc11_a)=0 v(xcolg.xc11_b)={vdd}
.ic v(xcolg.xc12_a)={vdd} v(xcolg.xc12_b)=0 v(xcolg.xc13_a)={vdd} v(xcolg.xc13_b)=0
.param tmax=0.05n
.tran 0.01n 41n 0 {tmax}
.save v(sof) v(sor) v(sog) v(vdd_s)
.control
run
let vh = v(vdd_s)[0]/2
meas tran t_so_f when v(sof)=vh rise=1 from=29n
let t_so_f_ns = t_so_f*1e9
echo "t_so_f_ns = $&t_so_f_ns"
linearize v(sof) v(sor) v(sog)
set wr_singlescale
set wr_vecnames
wrdata waves_so.txt v(sof) v(sor) v(sog)
rusage all
.endc
.end
