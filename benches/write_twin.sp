* write_twin: the sampled write deck's row beside the macro's own drive (docs/benches.md, write_twin)
* steps 0.01 ns: both halves' WWL edges must agree within a ps
.param vdd=1.8
vsup vsup 0 {vdd}
rsupr vsup vddr 10
rsupb vsup vddb 10
.include write_row.inc
.include write_drive.inc
.include write_phases.inc
xdrv wwl_r w1_r w2_r wdb0_r wdb1_r wdb2_r wdb3_r wdb4_r wdb5_r wdb6_r wdb7_r wdb8_r wdb9_r wdb10_r wdb11_r wdb12_r wdb13_r wdb14_r wdb15_r vddr write_drive
xrr wwl_r w1_r vsl_r wdb0_r wdb1_r wdb2_r wdb3_r wdb4_r wdb5_r wdb6_r wdb7_r wdb8_r wdb9_r wdb10_r wdb11_r wdb12_r wdb13_r wdb14_r wdb15_r wbl0_r vddr write_row
xph wwl_b w1_b w2_b wdb0_b wdb1_b wdb2_b wdb3_b wdb4_b wdb5_b wdb6_b wdb7_b wdb8_b wdb9_b wdb10_b wdb11_b wdb12_b wdb13_b wdb14_b wdb15_b vddb write_phases
xrb wwl_b w1_b vsl_b wdb0_b wdb1_b wdb2_b wdb3_b wdb4_b wdb5_b wdb6_b wdb7_b wdb8_b wdb9_b wdb10_b wdb11_b wdb12_b wdb13_b wdb14_b wdb15_b wbl0_b vddb write_row
.ic v(xrr.x0.a)=0 v(xrr.x0.b)={vdd} v(xrr.x1.a)={vdd} v(xrr.x1.b)=0 v(xrr.x2.a)={vdd} v(xrr.x2.b)=0 v(xrr.x3.a)={vdd} v(xrr.x3.b)=0 v(xrr.x4.a)={vdd} v(xrr.x4.b)=0 v(xrr.x5.a)={vdd} v(xrr.x5.b)=0 v(xrr.x6.a)={vdd} v(xrr.x6.b)=0 v(xrr.x7.a)={vdd} v(xrr.x7.b)=0 v(xrr.x8.a)={vdd} v(xrr.x8.b)=0 v(xrr.x9.a)={vdd} v(xrr.x9.b)=0 v(xrr.x10.a)={vdd} v(xrr.x10.b)=0 v(xrr.x11.a)={vdd} v(xrr.x11.b)=0 v(xrr.x12.a)={vdd} v(xrr.x12.b)=0 v(xrr.x13.a)={vdd} v(xrr.x13.b)=0 v(xrr.x14.a)={vdd} v(xrr.x14.b)=0 v(xrr.x15.a)={vdd} v(xrr.x15.b)=0
.ic v(xrb.x0.a)=0 v(xrb.x0.b)={vdd} v(xrb.x1.a)={vdd} v(xrb.x1.b)=0 v(xrb.x2.a)={vdd} v(xrb.x2.b)=0 v(xrb.x3.a)={vdd} v(xrb.x3.b)=0 v(xrb.x4.a)={vdd} v(xrb.x4.b)=0 v(xrb.x5.a)={vdd} v(xrb.x5.b)=0 v(xrb.x6.a)={vdd} v(xrb.x6.b)=0 v(xrb.x7.a)={vdd} v(xrb.x7.b)=0 v(xrb.x8.a)={vdd} v(xrb.x8.b)=0 v(xrb.x9.a)={vdd} v(xrb.x9.b)=0 v(xrb.x10.a)={vdd} v(xrb.x10.b)=0 v(xrb.x11.a)={vdd} v(xrb.x11.b)=0 v(xrb.x12.a)={vdd} v(xrb.x12.b)=0 v(xrb.x13.a)={vdd} v(xrb.x13.b)=0 v(xrb.x14.a)={vdd} v(xrb.x14.b)=0 v(xrb.x15.a)={vdd} v(xrb.x15.b)=0
.options trtol=4 xmu=0.4 noopiter
.control
tran 0.01n 40n
let vd = v(vsup)[0]
let half = vd/2
foreach s r b
.include write_intervals.inc
  meas tran ptb1_{$s} when v(xr{$s}.x0.b)=$&half fall=1
  meas tran ptb2_{$s} when v(xr{$s}.x0.b)=$&half rise=1 td=20n
  let tw_{$s} = (ptb1_{$s} - pwr_{$s})*1e9
  let tw0_{$s} = (ptb2_{$s} - pbf_{$s})*1e9
end
let w1_overlap_slack_ns = ov_r - ov_b
let w0_window_slack_ns = w0_r - w0_b
let guard_slack_ns = gd_r - gd_b
let wwl_rise_slack_ns = er_b - er_r
let wwl_fall_slack_ns = ef_r - ef_b
let t_write1_slack_ps = (tw_b - tw_r)*1000
let t_write0_slack_ps = (tw0_b - tw0_r)*1000
echo "w1_overlap_slack_ns = $&w1_overlap_slack_ns"
echo "w0_window_slack_ns = $&w0_window_slack_ns"
echo "guard_slack_ns = $&guard_slack_ns"
echo "wwl_rise_slack_ns = $&wwl_rise_slack_ns"
echo "wwl_fall_slack_ns = $&wwl_fall_slack_ns"
echo "t_write1_slack_ps = $&t_write1_slack_ps"
echo "t_write0_slack_ps = $&t_write0_slack_ps"
echo "w1_overlap_ns_r = $&ov_r"
echo "w1_overlap_ns_b = $&ov_b"
echo "w0_window_ns_r = $&w0_r"
echo "w0_window_ns_b = $&w0_b"
echo "guard_ns_r = $&gd_r"
echo "guard_ns_b = $&gd_b"
echo "wwl_rise_ns_r = $&er_r"
echo "wwl_rise_ns_b = $&er_b"
echo "wwl_fall_ns_r = $&ef_r"
echo "wwl_fall_ns_b = $&ef_b"
echo "t_write_ns_r = $&tw_r"
echo "t_write_ns_b = $&tw_b"
echo "t_write0_ns_r = $&tw0_r"
echo "t_write0_ns_b = $&tw0_b"
* run profile
rusage all
.endc
.end
