* write: one row, cell x0 written '1' over '0' then '0' (docs/benches.md, write)
.param vdd=1.8 assist=1
vsup vsup 0 {vdd}
rsup vsup vdd 10
.include write_row.inc
.include write_phases.inc
xph wwl_b w1_b w2 wdb0 wdb1 wdb2 wdb3 wdb4 wdb5 wdb6 wdb7 wdb8 wdb9 wdb10 wdb11 wdb12 wdb13 wdb14 wdb15 vdd write_phases
xrb wwl_b w1s vsl wdb0 wdb1 wdb2 wdb3 wdb4 wdb5 wdb6 wdb7 wdb8 wdb9 wdb10 wdb11 wdb12 wdb13 wdb14 wdb15 wbl0_b vdd write_row
* the assist switch: the source control sees W1 only when assist = 1; spl = 1 forces it for the plateau
vpl spl 0 pwl(0 0 40n 0 40.2n 1 80n 1 80.2n 0)
bw1 w1s 0 v = {assist}*v(w1_b)*(1-v(spl)) + {vdd}*v(spl)
gwl 0 wwl_b cur = v(spl)*({vdd} - v(wwl_b))*1000
gpb 0 xrb.x0.b cur = v(spl)*({vdd} - v(xrb.x0.b))*1000
* strp = 1: A of x0 follows B, for INV2's trip
vtr strp 0 pwl(0 0 80n 0 80.2n 1)
gfa 0 xrb.x0.a cur = v(strp)*(v(xrb.x0.b) - v(xrb.x0.a))*1000
* crossing probes
voff1 off1 0 pwl(0 0 19.5n 0 19.6n 1)
voff2 off2 0 pwl(0 0 39.5n 0 39.6n 1)
bwx wwlx 0 v = v(wwl_b) + {vdd}*v(off1)
bbx bx 0 v = v(xrb.x0.b) - {vdd}*v(off1)
bwb wblx 0 v = v(wbl0_b) - {vdd}*v(off2)
* x0's B for cycle 2: a B already high crosses before W2 and prints 99
varm2 arm2 0 pwl(0 0 20n 0 20.1n 1)
bb2 bx2 0 v = v(xrb.x0.b)*v(arm2) + {vdd}*v(off2)
.ic v(xrb.x0.a)=0 v(xrb.x0.b)={vdd} v(xrb.x1.a)={vdd} v(xrb.x1.b)=0 v(xrb.x2.a)={vdd} v(xrb.x2.b)=0 v(xrb.x3.a)={vdd} v(xrb.x3.b)=0 v(xrb.x4.a)={vdd} v(xrb.x4.b)=0 v(xrb.x5.a)={vdd} v(xrb.x5.b)=0 v(xrb.x6.a)={vdd} v(xrb.x6.b)=0 v(xrb.x7.a)={vdd} v(xrb.x7.b)=0 v(xrb.x8.a)={vdd} v(xrb.x8.b)=0 v(xrb.x9.a)={vdd} v(xrb.x9.b)=0 v(xrb.x10.a)={vdd} v(xrb.x10.b)=0 v(xrb.x11.a)={vdd} v(xrb.x11.b)=0 v(xrb.x12.a)={vdd} v(xrb.x12.b)=0 v(xrb.x13.a)={vdd} v(xrb.x13.b)=0 v(xrb.x14.a)={vdd} v(xrb.x14.b)=0 v(xrb.x15.a)={vdd} v(xrb.x15.b)=0
.nodeset v(xrb.x1.a)={vdd} v(xrb.x1.b)=0 v(xrb.x2.a)={vdd} v(xrb.x2.b)=0 v(xrb.x3.a)={vdd} v(xrb.x3.b)=0 v(xrb.x4.a)={vdd} v(xrb.x4.b)=0 v(xrb.x5.a)={vdd} v(xrb.x5.b)=0 v(xrb.x6.a)={vdd} v(xrb.x6.b)=0 v(xrb.x7.a)={vdd} v(xrb.x7.b)=0 v(xrb.x8.a)={vdd} v(xrb.x8.b)=0 v(xrb.x9.a)={vdd} v(xrb.x9.b)=0 v(xrb.x10.a)={vdd} v(xrb.x10.b)=0 v(xrb.x11.a)={vdd} v(xrb.x11.b)=0 v(xrb.x12.a)={vdd} v(xrb.x12.b)=0 v(xrb.x13.a)={vdd} v(xrb.x13.b)=0 v(xrb.x14.a)={vdd} v(xrb.x14.b)=0 v(xrb.x15.a)={vdd} v(xrb.x15.b)=0
* xmu 0.4: damps the self-biased INV2's ringing; noopiter: plain Newton fails at the start
.options trtol=4 xmu=0.4 noopiter
.control
tran 1n 82n
let vd = v(vsup)[0]
let half = vd/2
meas tran tw when v(wwlx)=$&half rise=1
meas tran tb when v(bx)=$&half fall=1
meas tran a1 find v(xrb.x0.a) at=19.5n
meas tran b1 find v(xrb.x0.b) at=19.5n
meas tran tw0 when v(wblx)=$&half fall=1 td=20n
meas tran tb0 when v(bx2)=$&half rise=1 td=20n
meas tran a2 find v(xrb.x0.a) at=39.8n
meas tran b2 find v(xrb.x0.b) at=39.8n
meas tran vslpk max v(vsl) from=0 to=20n
meas tran w2w integ v(w2) from=20n to=40n
let t_write_ns = 99
if tb < 19.5e-9
  if tw < 19.5e-9
    let t_write_ns = (tb - tw)*1e9
  end
end
let failed = 0
if a1 < half
  let failed = 1
end
if b1 > half
  let failed = 1
end
let t_write0_ns = 99
if tb0 < 39.5e-9
  if tw0 < 39.5e-9
    if tb0 > tw0
      let t_write0_ns = (tb0 - tw0)*1e9
    end
  end
end
let failed0 = 0
if a2 > half
  let failed0 = 1
end
if b2 < half
  let failed0 = 1
end
let perr = failed0
meas tran ea1 find v(xrb.x1.a) at=39.8n
if ea1 < half
  let perr = perr + 1
end
meas tran ea2 find v(xrb.x2.a) at=39.8n
if ea2 < half
  let perr = perr + 1
end
meas tran ea3 find v(xrb.x3.a) at=39.8n
if ea3 < half
  let perr = perr + 1
end
meas tran ea4 find v(xrb.x4.a) at=39.8n
if ea4 < half
  let perr = perr + 1
end
meas tran ea5 find v(xrb.x5.a) at=39.8n
if ea5 < half
  let perr = perr + 1
end
meas tran ea6 find v(xrb.x6.a) at=39.8n
if ea6 < half
  let perr = perr + 1
end
meas tran ea7 find v(xrb.x7.a) at=39.8n
if ea7 < half
  let perr = perr + 1
end
meas tran ea8 find v(xrb.x8.a) at=39.8n
if ea8 < half
  let perr = perr + 1
end
meas tran ea9 find v(xrb.x9.a) at=39.8n
if ea9 < half
  let perr = perr + 1
end
meas tran ea10 find v(xrb.x10.a) at=39.8n
if ea10 < half
  let perr = perr + 1
end
meas tran ea11 find v(xrb.x11.a) at=39.8n
if ea11 < half
  let perr = perr + 1
end
meas tran ea12 find v(xrb.x12.a) at=39.8n
if ea12 < half
  let perr = perr + 1
end
meas tran ea13 find v(xrb.x13.a) at=39.8n
if ea13 < half
  let perr = perr + 1
end
meas tran ea14 find v(xrb.x14.a) at=39.8n
if ea14 < half
  let perr = perr + 1
end
meas tran ea15 find v(xrb.x15.a) at=39.8n
if ea15 < half
  let perr = perr + 1
end
set s = b
.include write_intervals.inc
let vsl_peak_mv = vslpk*1000
let w2_width_ns = w2w/vd*1e9
echo "t_write_ns = $&t_write_ns"
echo "failed = $&failed"
echo "t_write0_ns = $&t_write0_ns"
echo "failed0 = $&failed0"
echo "vsl_peak_mv = $&vsl_peak_mv"
echo "w2_width_ns = $&w2_width_ns"
echo "pattern_errors = $&perr"
echo "w1_overlap_ns = $&ov_b"
echo "w0_window_ns = $&w0_b"
echo "guard_ns = $&gd_b"
echo "wwl_rise_ns = $&er_b"
echo "wwl_fall_ns = $&ef_b"
* DC figures, settled, on the same instances
meas tran apl find v(xrb.x0.a) at=79.9n
meas tran atr find v(xrb.x0.a) at=81.9n
let plateau_mv = apl*1000
let trip_mv = atr*1000
let margin_mv = plateau_mv - trip_mv
echo "plateau_mv = $&plateau_mv"
echo "trip_mv = $&trip_mv"
echo "margin_mv = $&margin_mv"
* run profile
rusage all
.endc
.end
