* write_1phase: the write row with the lift on for the whole write (docs/benches.md, write_1phase)
.param vdd=1.8
vsup vsup 0 {vdd}
rsup vsup vdd 10
.include write_row.inc
xrow wwl w1s vsl wdb0 wdb1 wdb2 wdb3 wdb4 wdb5 wdb6 wdb7 wdb8 wdb9 wdb10 wdb11 wdb12 wdb13 wdb14 wdb15 wbl0 vdd write_row
rwwl swwl wwl 300
vwwl swwl 0 pwl(0 0 1n 0 1.2n {vdd} 13n {vdd} 13.2n 0)
vw1 w1s 0 pwl(0 0 0.8n 0 1n {vdd} 13.2n {vdd} 13.4n 0)
* WDB = not data: WDB0 low ('1'), WDB1..15 high ('0') from before WWL rises to after it falls
vwdb0 wdb0 0 0
vwz wz 0 pwl(0 0 0.6n 0 0.8n {vdd} 13.6n {vdd} 13.8n 0)
bwdb1 wdb1 0 v = v(wz)
bwdb2 wdb2 0 v = v(wz)
bwdb3 wdb3 0 v = v(wz)
bwdb4 wdb4 0 v = v(wz)
bwdb5 wdb5 0 v = v(wz)
bwdb6 wdb6 0 v = v(wz)
bwdb7 wdb7 0 v = v(wz)
bwdb8 wdb8 0 v = v(wz)
bwdb9 wdb9 0 v = v(wz)
bwdb10 wdb10 0 v = v(wz)
bwdb11 wdb11 0 v = v(wz)
bwdb12 wdb12 0 v = v(wz)
bwdb13 wdb13 0 v = v(wz)
bwdb14 wdb14 0 v = v(wz)
bwdb15 wdb15 0 v = v(wz)
* crossing probes: past 19.5 ns an offset pushes them through the level (a crossing there prints 99)
voff1 off1 0 pwl(0 0 19.5n 0 19.6n 1)
bwx wwlx 0 v = v(wwl) + {vdd}*v(off1)
bbx bx 0 v = v(xrow.x0.b) - {vdd}*v(off1)
.ic v(xrow.x0.a)=0 v(xrow.x0.b)={vdd} v(xrow.x1.a)=0 v(xrow.x1.b)={vdd} v(xrow.x2.a)=0 v(xrow.x2.b)={vdd} v(xrow.x3.a)=0 v(xrow.x3.b)={vdd} v(xrow.x4.a)=0 v(xrow.x4.b)={vdd} v(xrow.x5.a)=0 v(xrow.x5.b)={vdd} v(xrow.x6.a)=0 v(xrow.x6.b)={vdd} v(xrow.x7.a)=0 v(xrow.x7.b)={vdd} v(xrow.x8.a)=0 v(xrow.x8.b)={vdd} v(xrow.x9.a)=0 v(xrow.x9.b)={vdd} v(xrow.x10.a)=0 v(xrow.x10.b)={vdd} v(xrow.x11.a)=0 v(xrow.x11.b)={vdd} v(xrow.x12.a)=0 v(xrow.x12.b)={vdd} v(xrow.x13.a)=0 v(xrow.x13.b)={vdd} v(xrow.x14.a)=0 v(xrow.x14.b)={vdd} v(xrow.x15.a)=0 v(xrow.x15.b)={vdd}
.control
tran 50p 20n
let vd = v(vsup)[0]
let half = vd/2
meas tran tw when v(wwlx)=$&half rise=1
meas tran tb when v(bx)=$&half fall=1
meas tran a1 find v(xrow.x0.a) at=19.5n
meas tran b1 find v(xrow.x0.b) at=19.5n
meas tran vslpk max v(vsl) from=1n to=13n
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
let vsl_peak_mv = vslpk*1000
echo "vsl_peak_mv = $&vsl_peak_mv"
echo "t_write_ns = $&t_write_ns"
echo "failed = $&failed"
* run profile
rusage all
.endc
.end
