* write: writing '1' over '0' and '0' over '1' in one full row of Bidport, 1 cell under test
* The sampled deck of the write rows (200 samples a corner and temperature). On transistors: what
* the write goes through, the row (write_row.inc: 16 bp_cell on one VSL, the row's bp_srcctl,
* 16 bp_wdrv and bitlines), row 0's word-line driver of the write decoder and column 0's WDB
* gate (write_phases.inc). The phases whose timing bp_ctrl sets come from ideal sources bounded
* to be no kinder than the macro's own bp_ctrl, write decoder and bp_dio at every corner and
* temperature, with a sink on VDD for the control's supply current (design-review finding 14);
* the nominal twin write_twin.sp runs both drives side by side and holds each interval and
* each write time (rows write_bound_*). This deck prints its own intervals by the
* same probes (write_intervals.inc).
* Start (.ic, no uic): the cell under test (x0) holds '0', the other 15 hold '1'.
* Cycle 1 (CLK rising at 0, 20 ns period) writes 0xFFFF: x0 is written '1' over '0' in W1 while
* the other 15 hold '1', the weakest lift of VSL. Cycle 2 writes x0 '0' (W2), the others '1'.
* assist = 0 holds W1 low at the source control's input (VSL stays grounded).
* Figures (judged after WWL falls; a time whose event never happens prints 99):
*   t_write_ns   WWL 50 % rising to x0's B falling through vdd/2, cycle 1
*   failed       1 if x0 does not hold '1' at 19.5 ns (after WWL fell, before cycle 2)
*   t_write0_ns  x0's WBL 50 % falling (start of its W2) to B rising through vdd/2, cycle 2
*                (99 also when B was already high before W2: cycle 1 left x0 at '0')
*   failed0      1 if x0 does not hold '0' at 39.8 ns
*   vsl_peak_mv  VSL's peak in cycle 1 (W1)
*   w2_width_ns  W2's width in cycle 2, as its area over vdd (its width at vdd/2 for like edges)
*   w1_overlap_ns, w0_window_ns, guard_ns, wwl_rise_ns, wwl_fall_ns  the intervals the cell
*                sees (write_intervals.inc)
*   pattern_errors  cells of the row that end wrong (x0 '0', x1..x15 '1') at 39.8 ns
*   plateau_mv   A's W1 plateau (DC), same instances, 40 to 80 ns: WWL and the source control's
*                W1 input forced to vdd, B of x0 forced to vdd (MP1 off, MN1 on), the other 15
*                holding '1': A where MA's pull-up meets MN1 and the row's diode. VSL (37.1 fF)
*                creeps up the diode's exponential tail, time constant about 7.3 ns at fs_cold,
*                0 C: A at 79.9 ns is within 1 mV of the DC operating point (0.44 mV below it in
*                the worst sample of the margin row, fs_cold sample 140, which read 3.9 mV low
*                at 63.9 ns; settled by a run of this deck with the plateau held to
*                300 ns)
*   trip_mv      INV2's trip (DC), same instance, 80 to 82 ns (WWL low, VSL grounded): A forced
*                to follow B, so INV2 biases itself where B = A (a stable loop: B falls as A
*                rises; settled well within 1 ns); A at 81.9 ns
*   margin_mv    plateau - trip (DC write margin)
* Probes that must cross are built to cross: past the judging time an offset pushes them
* through the level, and a crossing found there prints 99. Forcing is by switched
* transconductances (1 kS when on, 0 until 40 ns).
* Steps: 1 ns at most; trtol = 4 (7 by default) resolves the logic's edges better for about
* 13 % more iterations; xmu = 0.4 damps the trapezoidal rule's ringing of the self-biased INV2 (a
* stiff node).
* noopiter: the start's operating point goes straight to gmin stepping (plain Newton fails here
* after its 100 iterations); about half the iterations, the same point.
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
* x0's B as cycle 2 sees it: held at 0 until 20 ns, so that a B already high (the '1' of
* cycle 1 never written) crosses at 20.05 ns, before W2, and prints 99 below
varm2 arm2 0 pwl(0 0 20n 0 20.1n 1)
bb2 bx2 0 v = v(xrb.x0.b)*v(arm2) + {vdd}*v(off2)
.ic v(xrb.x0.a)=0 v(xrb.x0.b)={vdd} v(xrb.x1.a)={vdd} v(xrb.x1.b)=0 v(xrb.x2.a)={vdd} v(xrb.x2.b)=0 v(xrb.x3.a)={vdd} v(xrb.x3.b)=0 v(xrb.x4.a)={vdd} v(xrb.x4.b)=0 v(xrb.x5.a)={vdd} v(xrb.x5.b)=0 v(xrb.x6.a)={vdd} v(xrb.x6.b)=0 v(xrb.x7.a)={vdd} v(xrb.x7.b)=0 v(xrb.x8.a)={vdd} v(xrb.x8.b)=0 v(xrb.x9.a)={vdd} v(xrb.x9.b)=0 v(xrb.x10.a)={vdd} v(xrb.x10.b)=0 v(xrb.x11.a)={vdd} v(xrb.x11.b)=0 v(xrb.x12.a)={vdd} v(xrb.x12.b)=0 v(xrb.x13.a)={vdd} v(xrb.x13.b)=0 v(xrb.x14.a)={vdd} v(xrb.x14.b)=0 v(xrb.x15.a)={vdd} v(xrb.x15.b)=0
.nodeset v(xrb.x1.a)={vdd} v(xrb.x1.b)=0 v(xrb.x2.a)={vdd} v(xrb.x2.b)=0 v(xrb.x3.a)={vdd} v(xrb.x3.b)=0 v(xrb.x4.a)={vdd} v(xrb.x4.b)=0 v(xrb.x5.a)={vdd} v(xrb.x5.b)=0 v(xrb.x6.a)={vdd} v(xrb.x6.b)=0 v(xrb.x7.a)={vdd} v(xrb.x7.b)=0 v(xrb.x8.a)={vdd} v(xrb.x8.b)=0 v(xrb.x9.a)={vdd} v(xrb.x9.b)=0 v(xrb.x10.a)={vdd} v(xrb.x10.b)=0 v(xrb.x11.a)={vdd} v(xrb.x11.b)=0 v(xrb.x12.a)={vdd} v(xrb.x12.b)=0 v(xrb.x13.a)={vdd} v(xrb.x13.b)=0 v(xrb.x14.a)={vdd} v(xrb.x14.b)=0 v(xrb.x15.a)={vdd} v(xrb.x15.b)=0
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
