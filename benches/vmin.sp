* vmin: one cell written, read and held at the row's supply, mismatch in every device (docs/benches.md, vmin)
.param vdd=1.35 tw2=4n
vvdd vdd 0 {vdd}
xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vsl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wdb pchb so wwl0 w1 vsl0 vdd 0 bp_column
* SO's load: bp_dio's latch input and wire
cso so 0 3f
vwwl0 wwl0 0 pwl(0 0 11n 0 11.2n {vdd} {20n+tw2} {vdd} {20.2n+tw2} 0 51n 0 51.2n {vdd} {60n+tw2} {vdd} {60.2n+tw2} 0)
vw1 w1 0 pwl(0 0 10.5n 0 10.7n {vdd} 20.5n {vdd} 20.7n 0 50.5n 0 50.7n {vdd} 60.5n {vdd} 60.7n 0)
* WDB = W2 and not D: D is '1' in c0 and '0' in c2
vwdb wdb 0 pwl(0 0 60.5n 0 60.7n {vdd} {61.5n+tw2} {vdd} {61.7n+tw2} 0)
vrwl0 rwl0 0 pwl(0 0 31n 0 31.2n {vdd} 40.5n {vdd} 40.7n 0 71n 0 71.2n {vdd} 80.5n {vdd} 80.7n 0)
vpchb pchb 0 pwl(0 0 10n 0 10.2n {vdd} 21.5n {vdd} 21.7n 0 30n 0 30.2n {vdd} 41.5n {vdd} 41.7n 0 50n 0 50.2n {vdd} 61.5n {vdd} 61.7n 0 70n 0 70.2n {vdd} 81.5n {vdd} 81.7n 0)
.ic v(xcol.xc0.a)=0 v(xcol.xc0.b)={vdd}
+ v(xcol.xc1.a)=0 v(xcol.xc2.a)=0 v(xcol.xc3.a)=0 v(xcol.xc4.a)=0 v(xcol.xc5.a)=0 v(xcol.xc6.a)=0 v(xcol.xc7.a)=0
+ v(xcol.xc8.a)=0 v(xcol.xc9.a)=0 v(xcol.xc10.a)=0 v(xcol.xc11.a)=0 v(xcol.xc12.a)=0 v(xcol.xc13.a)=0 v(xcol.xc14.a)=0 v(xcol.xc15.a)=0
* Hold rig: forcing of cell 0's A and B, off (zero transconductance) in the transient
vc c 0 0
vs1 s1 0 0
vs2 s2 0 0
ga 0 xcol.xc0.a cur = {1e3}*v(s1)*(v(xcol.xc0.b) - {vdd}*v(c) - v(xcol.xc0.a))
gb 0 xcol.xc0.b cur = {1e3}*v(s2)*(v(xcol.xc0.a) + {vdd}*v(c) - v(xcol.xc0.b))
.save v(vdd) v(so) v(xcol.xc0.a)
.tran 0.25n 90n
.control
run
let vh = v(vdd)[0]/2
meas tran a_w1 find v(xcol.xc0.a) at=29n
meas tran so_r1 find v(so) at=40n
meas tran a_w0 find v(xcol.xc0.a) at=69n
meas tran so_r0 find v(so) at=80n
let write1_fail = a_w1 lt vh
let read1_fail = so_r1 gt vh
let write0_fail = a_w0 gt vh
let read0_fail = so_r0 lt vh
let f_tran = write1_fail + read1_fail + write0_fail + read0_fail
let a_w1_mv = a_w1*1000
let a_w0_mv = a_w0*1000
echo "a_after_write1_mv = $&a_w1_mv"
echo "a_after_write0_mv = $&a_w0_mv"
let so_r1_mv = so_r1*1000
let so_r0_mv = so_r0*1000
echo "so_read1_mv = $&so_r1_mv"
echo "so_read0_mv = $&so_r0_mv"
* Hold: the cell at hold bias. Every source is at its time-0 level in DC: word lines
* low, W1 low (VSL grounded), WDB low (WBL high), PCHB low (RBL precharged high).
alter vs1 dc = 1
dc vc -1 1 0.04
let x1 = v(xcol.xc0.a)
alter vs1 dc = 0
alter vs2 dc = 1
dc vc -1 1 0.04
let side = dc1.x1 - v(xcol.xc0.a)
* k0, k1: the points of the largest positive and negative side
let n = length(side)
let k0 = 0
let k1 = 0
let i = 1
while i lt n
  if side[i] gt side[k0]
    let k0 = i
  end
  if side[i] lt side[k1]
    let k1 = i
  end
  let i = i + 1
end
* parabola through the peak and its neighbours: peak = y1 - (y2 - y0)^2 / (8 (y0 - 2 y1 + y2))
let lobe0 = side[k0]
if (k0 gt 0) and (k0 lt n - 1)
  let den = side[k0 - 1] - 2*side[k0] + side[k0 + 1]
  if den lt 0
    let lobe0 = side[k0] - (side[k0 + 1] - side[k0 - 1])^2/(8*den)
  end
end
let lobe1 = -side[k1]
if (k1 gt 0) and (k1 lt n - 1)
  let den = -side[k1 - 1] + 2*side[k1] - side[k1 + 1]
  if den lt 0
    let lobe1 = -side[k1] - (side[k1 + 1] - side[k1 - 1])^2/(8*den)
  end
end
let hnm = lobe0
if lobe1 lt lobe0
  let hnm = lobe1
end
let hnm_mv = hnm*1000
* the floor, 50 mV
let hold_fail = hnm_mv lt 50
let failures = tran1.f_tran + hold_fail
echo "failures = $&failures"
echo "hold_mv = $&hnm_mv"
* run profile
rusage all
.endc
.end
