* power: the whole macro at 50 MHz, one write and one read a cycle, 0x5555 and 0xAAAA (docs/benches.md, power)
.include rf16x16_top.inc
.include stim/power.inc
.save v(fp) v(vdd_s) i(vsup) v(strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(eq0) v(eq1) v(eq2) v(eq3) v(eq4) v(eq5) v(eq6) v(eq7) v(eq8) v(eq9) v(eq10) v(eq11) v(eq12) v(eq13) v(eq14) v(eq15)
* 18 cycles to 370 ns; check grid 1 ns
* trtol 3: at the default the extracted lines' edges moved the power 2.2 % with the step
* tmax outside the forced windows, 0.1 ns inside (docs/benches.md, time points)
.options trtol=3
.param tmax=1n
* forced-step sines: frequency for trtol = 3 (benches/stimulus.py, FORCED)
.param fp_hz=1.0e9
.tran 1n 370n 0 {tmax}
.control
run
let npts = length(time)
echo "transient of $&npts time points"
* the largest step inside the forced windows (v(fp) at 1 V there)
let np = length(time)
let dts = time[1,np-1] - time[0,np-2]
let fine_step_ns = vecmax(dts*(v(fp)[0,np-2] gt 0.999)*(v(fp)[1,np-1] gt 0.999))*1e9
echo "fine_step_ns = $&fine_step_ns"
let full = vecmax(v(vdd_s))
let vh = full/2
meas tran isup avg i(vsup) from=30n to=350n
let p_uw = -isup*full*1e6
echo "p_uw = $&p_uw"
linearize v(vdd_s) v(strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(eq0) v(eq1) v(eq2) v(eq3) v(eq4) v(eq5) v(eq6) v(eq7) v(eq8) v(eq9) v(eq10) v(eq11) v(eq12) v(eq13) v(eq14) v(eq15)
* linearize makes a new plot: the levels are taken again in it
let full = vecmax(v(vdd_s))
let vh = full/2
let on = v(strobe) gt vh
let wrong = 0*on
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wrong = wrong + ((v(q{$k}) gt vh) ne (v(eq{$k}) gt vh))
end
let errors = mean(on * (wrong gt 0.5))*length(on)
let reads = mean(on)*length(on)
echo "errors = $&errors"
echo "reads = $&reads"
rusage all
.endc
.end
