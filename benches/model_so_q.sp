* model_so_q: the model's third block run, SO to Q and LAT to Q on three bp_dio (docs/benches.md, model)
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 10
.include model_waves.inc
.include model_so.inc
XDIOF clk 0 0 sof lat wdbf qf vdd 0 bp_dio
XDIOR clk 0 0 sor lat wdbr qr vdd 0 bp_dio
XDIOG clk 0 0 sog lat wdbg qg vdd 0 bp_dio
cqf qf 0 20f
cqr qr 0 20f
cqg qg 0 20f
.param tmax=0.05n
.tran 0.01n 41n 0 {tmax}
.save v(qf) v(qr) v(qg) v(vdd_s) v(clk) v(sof) v(lat)
.control
run
let vh = v(vdd_s)[0]/2
meas tran t_qf_last when v(qf)=vh cross=last from=29.5n to=41n
meas tran t_qr_last when v(qr)=vh cross=last from=29.5n to=41n
meas tran t_qg_last when v(qg)=vh cross=last from=29.5n to=41n
meas tran t_qr_first when v(qr)=vh cross=1 from=29.5n to=41n
meas tran t_qg_first when v(qg)=vh cross=1 from=29.5n to=41n
meas tran t_sof when v(sof)=vh rise=1 from=29n
meas tran t_lat1 when v(lat)=vh rise=1 from=29n
* Q levels before cycle 1 (the state cycle 0 left) and at its end, for the pattern check
meas tran qf0 find v(qf) at=29.5n
meas tran qr0 find v(qr) at=29.5n
meas tran qg0 find v(qg) at=29.5n
meas tran qf1 find v(qf) at=40.5n
meas tran qr1 find v(qr) at=40.5n
meas tran qg1 find v(qg) at=40.5n
let t_qf_last_ns = t_qf_last*1e9
let t_qr_last_ns = t_qr_last*1e9
let t_qg_last_ns = t_qg_last*1e9
let t_qr_first_ns = t_qr_first*1e9
let t_qg_first_ns = t_qg_first*1e9
let t_sof_ns = t_sof*1e9
let t_lat1_ns = t_lat1*1e9
* wrong levels: F must go 1 to 0, R 0 to 1, G 0 to 0
let q_errors = (qf0 lt vh) + (qf1 gt vh) + (qr0 gt vh) + (qr1 lt vh) + (qg0 gt vh) + (qg1 gt vh)
echo "t_qf_last_ns = $&t_qf_last_ns"
echo "t_qr_last_ns = $&t_qr_last_ns"
echo "t_qg_last_ns = $&t_qg_last_ns"
echo "t_qr_first_ns = $&t_qr_first_ns"
echo "t_qg_first_ns = $&t_qg_first_ns"
echo "t_sof_ns = $&t_sof_ns"
echo "t_lat1_ns = $&t_lat1_ns"
echo "q_errors = $&q_errors"
rusage all
.endc
.end
