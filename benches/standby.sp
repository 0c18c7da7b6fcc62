* standby: supply current of the whole macro with the clock stopped low, WE = RE = 0
* and the inputs at fixed levels (benches/stimulus.py, standby). All zeros stand in the
* array (.ic) while the clock stays low for 400 ns; then all ones are written through the
* ports, and the clock stops again for 1,400 ns: the write that turns B low couples each
* read stack's middle node below ground, and MR1 leaks from RBL until that node recovers by
* leakage, over microseconds (docs/failures.md, entry 9); the all-ones window is the last 200 ns.
* i_zeros_ua and i_ones_ua: mean current of the ideal supply source over the last
* 200 ns of each stop, ending before the inputs of the next cycle move (5 ns ahead of CLK); i_standby_ua: the larger. drift_pct: the larger change
* between the two halves of a window (the current must be flat).
* pattern_errors: cells whose node A is not the data written, at the end of each stop.
.include rf16x16_top.inc
.include stim/standby.inc
.save v(vdd_s) i(vsup)
+ v(xrf.xcol0.xc0.a) v(xrf.xcol0.xc1.a) v(xrf.xcol0.xc2.a) v(xrf.xcol0.xc3.a) v(xrf.xcol0.xc4.a) v(xrf.xcol0.xc5.a) v(xrf.xcol0.xc6.a) v(xrf.xcol0.xc7.a) v(xrf.xcol0.xc8.a) v(xrf.xcol0.xc9.a) v(xrf.xcol0.xc10.a) v(xrf.xcol0.xc11.a) v(xrf.xcol0.xc12.a) v(xrf.xcol0.xc13.a) v(xrf.xcol0.xc14.a) v(xrf.xcol0.xc15.a) v(xrf.xcol1.xc0.a) v(xrf.xcol1.xc1.a) v(xrf.xcol1.xc2.a) v(xrf.xcol1.xc3.a) v(xrf.xcol1.xc4.a) v(xrf.xcol1.xc5.a) v(xrf.xcol1.xc6.a) v(xrf.xcol1.xc7.a) v(xrf.xcol1.xc8.a) v(xrf.xcol1.xc9.a) v(xrf.xcol1.xc10.a) v(xrf.xcol1.xc11.a) v(xrf.xcol1.xc12.a) v(xrf.xcol1.xc13.a) v(xrf.xcol1.xc14.a) v(xrf.xcol1.xc15.a) v(xrf.xcol2.xc0.a) v(xrf.xcol2.xc1.a) v(xrf.xcol2.xc2.a) v(xrf.xcol2.xc3.a) v(xrf.xcol2.xc4.a) v(xrf.xcol2.xc5.a) v(xrf.xcol2.xc6.a) v(xrf.xcol2.xc7.a) v(xrf.xcol2.xc8.a) v(xrf.xcol2.xc9.a) v(xrf.xcol2.xc10.a) v(xrf.xcol2.xc11.a) v(xrf.xcol2.xc12.a) v(xrf.xcol2.xc13.a) v(xrf.xcol2.xc14.a) v(xrf.xcol2.xc15.a) v(xrf.xcol3.xc0.a) v(xrf.xcol3.xc1.a) v(xrf.xcol3.xc2.a) v(xrf.xcol3.xc3.a) v(xrf.xcol3.xc4.a) v(xrf.xcol3.xc5.a) v(xrf.xcol3.xc6.a) v(xrf.xcol3.xc7.a) v(xrf.xcol3.xc8.a) v(xrf.xcol3.xc9.a) v(xrf.xcol3.xc10.a) v(xrf.xcol3.xc11.a) v(xrf.xcol3.xc12.a) v(xrf.xcol3.xc13.a) v(xrf.xcol3.xc14.a) v(xrf.xcol3.xc15.a) v(xrf.xcol4.xc0.a) v(xrf.xcol4.xc1.a) v(xrf.xcol4.xc2.a) v(xrf.xcol4.xc3.a) v(xrf.xcol4.xc4.a) v(xrf.xcol4.xc5.a) v(xrf.xcol4.xc6.a) v(xrf.xcol4.xc7.a) v(xrf.xcol4.xc8.a) v(xrf.xcol4.xc9.a) v(xrf.xcol4.xc10.a) v(xrf.xcol4.xc11.a) v(xrf.xcol4.xc12.a) v(xrf.xcol4.xc13.a) v(xrf.xcol4.xc14.a) v(xrf.xcol4.xc15.a) v(xrf.xcol5.xc0.a) v(xrf.xcol5.xc1.a) v(xrf.xcol5.xc2.a) v(xrf.xcol5.xc3.a) v(xrf.xcol5.xc4.a) v(xrf.xcol5.xc5.a) v(xrf.xcol5.xc6.a) v(xrf.xcol5.xc7.a) v(xrf.xcol5.xc8.a) v(xrf.xcol5.xc9.a) v(xrf.xcol5.xc10.a) v(xrf.xcol5.xc11.a) v(xrf.xcol5.xc12.a) v(xrf.xcol5.xc13.a) v(xrf.xcol5.xc14.a) v(xrf.xcol5.xc15.a) v(xrf.xcol6.xc0.a) v(xrf.xcol6.xc1.a) v(xrf.xcol6.xc2.a) v(xrf.xcol6.xc3.a) v(xrf.xcol6.xc4.a) v(xrf.xcol6.xc5.a) v(xrf.xcol6.xc6.a) v(xrf.xcol6.xc7.a) v(xrf.xcol6.xc8.a) v(xrf.xcol6.xc9.a) v(xrf.xcol6.xc10.a) v(xrf.xcol6.xc11.a) v(xrf.xcol6.xc12.a) v(xrf.xcol6.xc13.a) v(xrf.xcol6.xc14.a) v(xrf.xcol6.xc15.a) v(xrf.xcol7.xc0.a) v(xrf.xcol7.xc1.a) v(xrf.xcol7.xc2.a) v(xrf.xcol7.xc3.a) v(xrf.xcol7.xc4.a) v(xrf.xcol7.xc5.a) v(xrf.xcol7.xc6.a) v(xrf.xcol7.xc7.a) v(xrf.xcol7.xc8.a) v(xrf.xcol7.xc9.a) v(xrf.xcol7.xc10.a) v(xrf.xcol7.xc11.a) v(xrf.xcol7.xc12.a) v(xrf.xcol7.xc13.a) v(xrf.xcol7.xc14.a) v(xrf.xcol7.xc15.a) v(xrf.xcol8.xc0.a) v(xrf.xcol8.xc1.a) v(xrf.xcol8.xc2.a) v(xrf.xcol8.xc3.a) v(xrf.xcol8.xc4.a) v(xrf.xcol8.xc5.a) v(xrf.xcol8.xc6.a) v(xrf.xcol8.xc7.a) v(xrf.xcol8.xc8.a) v(xrf.xcol8.xc9.a) v(xrf.xcol8.xc10.a) v(xrf.xcol8.xc11.a) v(xrf.xcol8.xc12.a) v(xrf.xcol8.xc13.a) v(xrf.xcol8.xc14.a) v(xrf.xcol8.xc15.a) v(xrf.xcol9.xc0.a) v(xrf.xcol9.xc1.a) v(xrf.xcol9.xc2.a) v(xrf.xcol9.xc3.a) v(xrf.xcol9.xc4.a) v(xrf.xcol9.xc5.a) v(xrf.xcol9.xc6.a) v(xrf.xcol9.xc7.a) v(xrf.xcol9.xc8.a) v(xrf.xcol9.xc9.a) v(xrf.xcol9.xc10.a) v(xrf.xcol9.xc11.a) v(xrf.xcol9.xc12.a) v(xrf.xcol9.xc13.a) v(xrf.xcol9.xc14.a) v(xrf.xcol9.xc15.a) v(xrf.xcol10.xc0.a) v(xrf.xcol10.xc1.a) v(xrf.xcol10.xc2.a) v(xrf.xcol10.xc3.a) v(xrf.xcol10.xc4.a) v(xrf.xcol10.xc5.a) v(xrf.xcol10.xc6.a) v(xrf.xcol10.xc7.a) v(xrf.xcol10.xc8.a) v(xrf.xcol10.xc9.a) v(xrf.xcol10.xc10.a) v(xrf.xcol10.xc11.a) v(xrf.xcol10.xc12.a) v(xrf.xcol10.xc13.a) v(xrf.xcol10.xc14.a) v(xrf.xcol10.xc15.a) v(xrf.xcol11.xc0.a) v(xrf.xcol11.xc1.a) v(xrf.xcol11.xc2.a) v(xrf.xcol11.xc3.a) v(xrf.xcol11.xc4.a) v(xrf.xcol11.xc5.a) v(xrf.xcol11.xc6.a) v(xrf.xcol11.xc7.a) v(xrf.xcol11.xc8.a) v(xrf.xcol11.xc9.a) v(xrf.xcol11.xc10.a) v(xrf.xcol11.xc11.a) v(xrf.xcol11.xc12.a) v(xrf.xcol11.xc13.a) v(xrf.xcol11.xc14.a) v(xrf.xcol11.xc15.a) v(xrf.xcol12.xc0.a) v(xrf.xcol12.xc1.a) v(xrf.xcol12.xc2.a) v(xrf.xcol12.xc3.a) v(xrf.xcol12.xc4.a) v(xrf.xcol12.xc5.a) v(xrf.xcol12.xc6.a) v(xrf.xcol12.xc7.a) v(xrf.xcol12.xc8.a) v(xrf.xcol12.xc9.a) v(xrf.xcol12.xc10.a) v(xrf.xcol12.xc11.a) v(xrf.xcol12.xc12.a) v(xrf.xcol12.xc13.a) v(xrf.xcol12.xc14.a) v(xrf.xcol12.xc15.a) v(xrf.xcol13.xc0.a) v(xrf.xcol13.xc1.a) v(xrf.xcol13.xc2.a) v(xrf.xcol13.xc3.a) v(xrf.xcol13.xc4.a) v(xrf.xcol13.xc5.a) v(xrf.xcol13.xc6.a) v(xrf.xcol13.xc7.a) v(xrf.xcol13.xc8.a) v(xrf.xcol13.xc9.a) v(xrf.xcol13.xc10.a) v(xrf.xcol13.xc11.a) v(xrf.xcol13.xc12.a) v(xrf.xcol13.xc13.a) v(xrf.xcol13.xc14.a) v(xrf.xcol13.xc15.a) v(xrf.xcol14.xc0.a) v(xrf.xcol14.xc1.a) v(xrf.xcol14.xc2.a) v(xrf.xcol14.xc3.a) v(xrf.xcol14.xc4.a) v(xrf.xcol14.xc5.a) v(xrf.xcol14.xc6.a) v(xrf.xcol14.xc7.a) v(xrf.xcol14.xc8.a) v(xrf.xcol14.xc9.a) v(xrf.xcol14.xc10.a) v(xrf.xcol14.xc11.a) v(xrf.xcol14.xc12.a) v(xrf.xcol14.xc13.a) v(xrf.xcol14.xc14.a) v(xrf.xcol14.xc15.a) v(xrf.xcol15.xc0.a) v(xrf.xcol15.xc1.a) v(xrf.xcol15.xc2.a) v(xrf.xcol15.xc3.a) v(xrf.xcol15.xc4.a) v(xrf.xcol15.xc5.a) v(xrf.xcol15.xc6.a) v(xrf.xcol15.xc7.a) v(xrf.xcol15.xc8.a) v(xrf.xcol15.xc9.a) v(xrf.xcol15.xc10.a) v(xrf.xcol15.xc11.a) v(xrf.xcol15.xc12.a) v(xrf.xcol15.xc13.a) v(xrf.xcol15.xc14.a) v(xrf.xcol15.xc15.a)
* 106 cycles end at 2130 ns; the check grid is 1 ns (the tran step, which linearize takes).
* tmax is the largest time step: a row's or --at value overrides it. trtol = 1 (7 by default)
* holds each step's truncation error tight: with the default the all-ones current read 33.6,
* 33.2 and 29.8 nA (ff_hot, 1.95 V) at 1, 0.25 and 0.0625 ns steps, as the coupling of B's
* fall into R was resolved by the step; with trtol = 1 it reads 33.7 nA at 1 and 0.25 ns and
* the drift within 0.5 % (design-review finding 19, make stepcheck-standby), for about twice
* the run time.
.options trtol=1
.param tmax=1n
.tran 1n 2130n 0 {tmax}
.control
run
let npts = length(time)
echo "transient of $&npts time points"
let full = vecmax(v(vdd_s))
let vh = full/2
meas tran iz avg i(vsup) from=200n to=400n
meas tran iz1 avg i(vsup) from=200n to=300n
meas tran iz2 avg i(vsup) from=300n to=400n
meas tran io avg i(vsup) from=1930n to=2130n
meas tran io1 avg i(vsup) from=1930n to=2030n
meas tran io2 avg i(vsup) from=2030n to=2130n
let i_zeros_ua = -iz*1e6
let i_ones_ua = -io*1e6
let i_standby_ua = i_zeros_ua
if i_ones_ua > i_zeros_ua
  let i_standby_ua = i_ones_ua
end
let dz = 100*abs(iz1 - iz2)/abs(iz)
let dones = 100*abs(io1 - io2)/abs(io)
let drift_pct = dz
if dones > dz
  let drift_pct = dones
end
echo "i_zeros_ua = $&i_zeros_ua"
echo "i_ones_ua = $&i_ones_ua"
echo "i_standby_ua = $&i_standby_ua"
echo "drift_pct = $&drift_pct"
linearize v(vdd_s) v(xrf.xcol0.xc0.a) v(xrf.xcol0.xc1.a) v(xrf.xcol0.xc2.a) v(xrf.xcol0.xc3.a) v(xrf.xcol0.xc4.a) v(xrf.xcol0.xc5.a) v(xrf.xcol0.xc6.a) v(xrf.xcol0.xc7.a) v(xrf.xcol0.xc8.a) v(xrf.xcol0.xc9.a) v(xrf.xcol0.xc10.a) v(xrf.xcol0.xc11.a) v(xrf.xcol0.xc12.a) v(xrf.xcol0.xc13.a) v(xrf.xcol0.xc14.a) v(xrf.xcol0.xc15.a) v(xrf.xcol1.xc0.a) v(xrf.xcol1.xc1.a) v(xrf.xcol1.xc2.a) v(xrf.xcol1.xc3.a) v(xrf.xcol1.xc4.a) v(xrf.xcol1.xc5.a) v(xrf.xcol1.xc6.a) v(xrf.xcol1.xc7.a) v(xrf.xcol1.xc8.a) v(xrf.xcol1.xc9.a) v(xrf.xcol1.xc10.a) v(xrf.xcol1.xc11.a) v(xrf.xcol1.xc12.a) v(xrf.xcol1.xc13.a) v(xrf.xcol1.xc14.a) v(xrf.xcol1.xc15.a) v(xrf.xcol2.xc0.a) v(xrf.xcol2.xc1.a) v(xrf.xcol2.xc2.a) v(xrf.xcol2.xc3.a) v(xrf.xcol2.xc4.a) v(xrf.xcol2.xc5.a) v(xrf.xcol2.xc6.a) v(xrf.xcol2.xc7.a) v(xrf.xcol2.xc8.a) v(xrf.xcol2.xc9.a) v(xrf.xcol2.xc10.a) v(xrf.xcol2.xc11.a) v(xrf.xcol2.xc12.a) v(xrf.xcol2.xc13.a) v(xrf.xcol2.xc14.a) v(xrf.xcol2.xc15.a) v(xrf.xcol3.xc0.a) v(xrf.xcol3.xc1.a) v(xrf.xcol3.xc2.a) v(xrf.xcol3.xc3.a) v(xrf.xcol3.xc4.a) v(xrf.xcol3.xc5.a) v(xrf.xcol3.xc6.a) v(xrf.xcol3.xc7.a) v(xrf.xcol3.xc8.a) v(xrf.xcol3.xc9.a) v(xrf.xcol3.xc10.a) v(xrf.xcol3.xc11.a) v(xrf.xcol3.xc12.a) v(xrf.xcol3.xc13.a) v(xrf.xcol3.xc14.a) v(xrf.xcol3.xc15.a) v(xrf.xcol4.xc0.a) v(xrf.xcol4.xc1.a) v(xrf.xcol4.xc2.a) v(xrf.xcol4.xc3.a) v(xrf.xcol4.xc4.a) v(xrf.xcol4.xc5.a) v(xrf.xcol4.xc6.a) v(xrf.xcol4.xc7.a) v(xrf.xcol4.xc8.a) v(xrf.xcol4.xc9.a) v(xrf.xcol4.xc10.a) v(xrf.xcol4.xc11.a) v(xrf.xcol4.xc12.a) v(xrf.xcol4.xc13.a) v(xrf.xcol4.xc14.a) v(xrf.xcol4.xc15.a) v(xrf.xcol5.xc0.a) v(xrf.xcol5.xc1.a) v(xrf.xcol5.xc2.a) v(xrf.xcol5.xc3.a) v(xrf.xcol5.xc4.a) v(xrf.xcol5.xc5.a) v(xrf.xcol5.xc6.a) v(xrf.xcol5.xc7.a) v(xrf.xcol5.xc8.a) v(xrf.xcol5.xc9.a) v(xrf.xcol5.xc10.a) v(xrf.xcol5.xc11.a) v(xrf.xcol5.xc12.a) v(xrf.xcol5.xc13.a) v(xrf.xcol5.xc14.a) v(xrf.xcol5.xc15.a) v(xrf.xcol6.xc0.a) v(xrf.xcol6.xc1.a) v(xrf.xcol6.xc2.a) v(xrf.xcol6.xc3.a) v(xrf.xcol6.xc4.a) v(xrf.xcol6.xc5.a) v(xrf.xcol6.xc6.a) v(xrf.xcol6.xc7.a) v(xrf.xcol6.xc8.a) v(xrf.xcol6.xc9.a) v(xrf.xcol6.xc10.a) v(xrf.xcol6.xc11.a) v(xrf.xcol6.xc12.a) v(xrf.xcol6.xc13.a) v(xrf.xcol6.xc14.a) v(xrf.xcol6.xc15.a) v(xrf.xcol7.xc0.a) v(xrf.xcol7.xc1.a) v(xrf.xcol7.xc2.a) v(xrf.xcol7.xc3.a) v(xrf.xcol7.xc4.a) v(xrf.xcol7.xc5.a) v(xrf.xcol7.xc6.a) v(xrf.xcol7.xc7.a) v(xrf.xcol7.xc8.a) v(xrf.xcol7.xc9.a) v(xrf.xcol7.xc10.a) v(xrf.xcol7.xc11.a) v(xrf.xcol7.xc12.a) v(xrf.xcol7.xc13.a) v(xrf.xcol7.xc14.a) v(xrf.xcol7.xc15.a) v(xrf.xcol8.xc0.a) v(xrf.xcol8.xc1.a) v(xrf.xcol8.xc2.a) v(xrf.xcol8.xc3.a) v(xrf.xcol8.xc4.a) v(xrf.xcol8.xc5.a) v(xrf.xcol8.xc6.a) v(xrf.xcol8.xc7.a) v(xrf.xcol8.xc8.a) v(xrf.xcol8.xc9.a) v(xrf.xcol8.xc10.a) v(xrf.xcol8.xc11.a) v(xrf.xcol8.xc12.a) v(xrf.xcol8.xc13.a) v(xrf.xcol8.xc14.a) v(xrf.xcol8.xc15.a) v(xrf.xcol9.xc0.a) v(xrf.xcol9.xc1.a) v(xrf.xcol9.xc2.a) v(xrf.xcol9.xc3.a) v(xrf.xcol9.xc4.a) v(xrf.xcol9.xc5.a) v(xrf.xcol9.xc6.a) v(xrf.xcol9.xc7.a) v(xrf.xcol9.xc8.a) v(xrf.xcol9.xc9.a) v(xrf.xcol9.xc10.a) v(xrf.xcol9.xc11.a) v(xrf.xcol9.xc12.a) v(xrf.xcol9.xc13.a) v(xrf.xcol9.xc14.a) v(xrf.xcol9.xc15.a) v(xrf.xcol10.xc0.a) v(xrf.xcol10.xc1.a) v(xrf.xcol10.xc2.a) v(xrf.xcol10.xc3.a) v(xrf.xcol10.xc4.a) v(xrf.xcol10.xc5.a) v(xrf.xcol10.xc6.a) v(xrf.xcol10.xc7.a) v(xrf.xcol10.xc8.a) v(xrf.xcol10.xc9.a) v(xrf.xcol10.xc10.a) v(xrf.xcol10.xc11.a) v(xrf.xcol10.xc12.a) v(xrf.xcol10.xc13.a) v(xrf.xcol10.xc14.a) v(xrf.xcol10.xc15.a) v(xrf.xcol11.xc0.a) v(xrf.xcol11.xc1.a) v(xrf.xcol11.xc2.a) v(xrf.xcol11.xc3.a) v(xrf.xcol11.xc4.a) v(xrf.xcol11.xc5.a) v(xrf.xcol11.xc6.a) v(xrf.xcol11.xc7.a) v(xrf.xcol11.xc8.a) v(xrf.xcol11.xc9.a) v(xrf.xcol11.xc10.a) v(xrf.xcol11.xc11.a) v(xrf.xcol11.xc12.a) v(xrf.xcol11.xc13.a) v(xrf.xcol11.xc14.a) v(xrf.xcol11.xc15.a) v(xrf.xcol12.xc0.a) v(xrf.xcol12.xc1.a) v(xrf.xcol12.xc2.a) v(xrf.xcol12.xc3.a) v(xrf.xcol12.xc4.a) v(xrf.xcol12.xc5.a) v(xrf.xcol12.xc6.a) v(xrf.xcol12.xc7.a) v(xrf.xcol12.xc8.a) v(xrf.xcol12.xc9.a) v(xrf.xcol12.xc10.a) v(xrf.xcol12.xc11.a) v(xrf.xcol12.xc12.a) v(xrf.xcol12.xc13.a) v(xrf.xcol12.xc14.a) v(xrf.xcol12.xc15.a) v(xrf.xcol13.xc0.a) v(xrf.xcol13.xc1.a) v(xrf.xcol13.xc2.a) v(xrf.xcol13.xc3.a) v(xrf.xcol13.xc4.a) v(xrf.xcol13.xc5.a) v(xrf.xcol13.xc6.a) v(xrf.xcol13.xc7.a) v(xrf.xcol13.xc8.a) v(xrf.xcol13.xc9.a) v(xrf.xcol13.xc10.a) v(xrf.xcol13.xc11.a) v(xrf.xcol13.xc12.a) v(xrf.xcol13.xc13.a) v(xrf.xcol13.xc14.a) v(xrf.xcol13.xc15.a) v(xrf.xcol14.xc0.a) v(xrf.xcol14.xc1.a) v(xrf.xcol14.xc2.a) v(xrf.xcol14.xc3.a) v(xrf.xcol14.xc4.a) v(xrf.xcol14.xc5.a) v(xrf.xcol14.xc6.a) v(xrf.xcol14.xc7.a) v(xrf.xcol14.xc8.a) v(xrf.xcol14.xc9.a) v(xrf.xcol14.xc10.a) v(xrf.xcol14.xc11.a) v(xrf.xcol14.xc12.a) v(xrf.xcol14.xc13.a) v(xrf.xcol14.xc14.a) v(xrf.xcol14.xc15.a) v(xrf.xcol15.xc0.a) v(xrf.xcol15.xc1.a) v(xrf.xcol15.xc2.a) v(xrf.xcol15.xc3.a) v(xrf.xcol15.xc4.a) v(xrf.xcol15.xc5.a) v(xrf.xcol15.xc6.a) v(xrf.xcol15.xc7.a) v(xrf.xcol15.xc8.a) v(xrf.xcol15.xc9.a) v(xrf.xcol15.xc10.a) v(xrf.xcol15.xc11.a) v(xrf.xcol15.xc12.a) v(xrf.xcol15.xc13.a) v(xrf.xcol15.xc14.a) v(xrf.xcol15.xc15.a)
* linearize makes a new plot: the levels are taken again in it
let full = vecmax(v(vdd_s))
let vh = full/2
let pattern_errors = 0
let iz_end = 400
let io_end = 2129
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let pattern_errors = pattern_errors + (v(xrf.xcol{$k}.xc{$j}.a)[iz_end] gt vh) + (v(xrf.xcol{$k}.xc{$j}.a)[io_end] lt vh)
  end
end
echo "pattern_errors = $&pattern_errors"
.endc
.end
