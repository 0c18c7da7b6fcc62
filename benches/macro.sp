* macro: the whole macro at 50 MHz, checkerboard and inverse through every word (docs/benches.md, macro)
.include rf16x16_top.inc
.include stim/macro.inc
.save v(clk) v(fp) v(vdd_s) v(strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(eq0) v(eq1) v(eq2) v(eq3) v(eq4) v(eq5) v(eq6) v(eq7) v(eq8) v(eq9) v(eq10) v(eq11) v(eq12) v(eq13) v(eq14) v(eq15)
+ v(xrf.wwl0) v(xrf.wwl1) v(xrf.wwl2) v(xrf.wwl3) v(xrf.wwl4) v(xrf.wwl5) v(xrf.wwl6) v(xrf.wwl7) v(xrf.wwl8) v(xrf.wwl9) v(xrf.wwl10) v(xrf.wwl11) v(xrf.wwl12) v(xrf.wwl13) v(xrf.wwl14) v(xrf.wwl15)
+ v(xrf.rwl0) v(xrf.rwl1) v(xrf.rwl2) v(xrf.rwl3) v(xrf.rwl4) v(xrf.rwl5) v(xrf.rwl6) v(xrf.rwl7) v(xrf.rwl8) v(xrf.rwl9) v(xrf.rwl10) v(xrf.rwl11) v(xrf.rwl12) v(xrf.rwl13) v(xrf.rwl14) v(xrf.rwl15)
+ v(mwwl0) v(mwwl1) v(mwwl2) v(mwwl3) v(mwwl4) v(mwwl5) v(mwwl6) v(mwwl7) v(mwwl8) v(mwwl9) v(mwwl10) v(mwwl11) v(mwwl12) v(mwwl13) v(mwwl14) v(mwwl15)
+ v(mrwl0) v(mrwl1) v(mrwl2) v(mrwl3) v(mrwl4) v(mrwl5) v(mrwl6) v(mrwl7) v(mrwl8) v(mrwl9) v(mrwl10) v(mrwl11) v(mrwl12) v(mrwl13) v(mrwl14) v(mrwl15)
* 35 cycles to 710 ns; check grid 1 ns
* trtol 3: at the default the word-line peaks moved with the step (finding 19)
* tmax outside the forced windows, 0.1 ns inside (docs/benches.md, time points)
.options trtol=3
.param tmax=1n
* forced-step sines: frequency for trtol = 3 (benches/stimulus.py, FORCED)
.param fp_hz=1.0e9
.tran 1n 710n 0 {tmax}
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
* Peaks of each word line over the cycles in which its row is not selected.
let wwl_peak = 0
let rwl_peak = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pw = vecmax(v(xrf.wwl{$i}) * (1 - v(mwwl{$i})/full))
  let pr = vecmax(v(xrf.rwl{$i}) * (1 - v(mrwl{$i})/full))
  if pw > wwl_peak
    let wwl_peak = pw
  end
  if pr > rwl_peak
    let rwl_peak = pr
  end
end
let wwl_peak_mv = wwl_peak*1000
let rwl_peak_mv = rwl_peak*1000
echo "wwl_peak_mv = $&wwl_peak_mv"
echo "rwl_peak_mv = $&rwl_peak_mv"
* Words read wrong: on the 1 ns grid, each read cycle's strobe holds one point.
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
let bits_wrong = mean(on * wrong)*length(on)
echo "errors = $&errors"
echo "reads = $&reads"
echo "bits_wrong = $&bits_wrong"
rusage all
.endc
.end
