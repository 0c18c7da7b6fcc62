* vmin: one cell written, read and held at the row's supply (the row vmin_1v35 sets
* 1.35 V), on a column with mismatch in every device, judged inside the 50 MHz phases.
* Cell 0 of a bp_column starts at '0' (.ic, never uic); the other 15 cells hold '0', so
* their read stacks leak onto RBL. Cycle c has CLK rising at 10 + 20c ns:
*   c0 writes '1' over '0' (W1 with the row's VSL lifted by the column's own bp_srcctl,
*      the only cell on that VSL, which is the weakest lift), c1 reads it,
*   c2 writes '0' over '1' (W2 pulls WBL low), c3 reads it.
* The phases are ideal sources timed as bp_ctrl times them at tt: W1 from 0.5 ns after
* CLK rises to 0.5 ns after it falls; WWL from 1 ns to 10 ns + tw2; W2 from 10.5 ns for
* tw2 + 1 ns, so it ends after WWL; RWL from 1 ns to 10.5 ns; PCHB off while CLK is high
* and 1.5 ns after it falls. A read is judged on SO at CLK fall (where LAT closes), a
* write on A after its WWL has fallen. Hold: the butterfly of cell 0 at hold bias, by two
* DC sweeps through switched forcing (as the hnm bench), against a floor of 50 mV, the
* least square that leaves room for supply and coupling noise at this supply.
* Prints failures (writes, reads and the hold that failed, 0 to 5) and the analog levels
* that decide them: A after each write, SO at each read's judging edge, the hold square.
* Run time: the transient's step is 0.25 ns (its edges are 0.2 ns ramps whose corners are
* breakpoints, and every level is judged after it has settled). The hold sweeps take 0.04
* of vdd (51 points each) with the peak refined by a parabola, as the hnm bench: under the
* sign-off's HSPICE compatibility each DC point costs some 15 Newton iterations of the
* whole column, so the point count sets the run time. hold_mv is within 1.5 mV of a 0.001
* sweep at 350 to 470 mV; a lobe near the 50 mV floor would span only a few points.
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
