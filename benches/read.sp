* read: read access and Q's hold time of the whole macro (benches/stimulus.py, read).
* Word 15, the farthest, is read on both data edges of Q, and each read overlaps a
* write of the opposite data to another word (design-review finding 7); cycles 1
* to 4 are measured (0 after 0, 1 after 0, 1 after 1, 0 after 1).
* t_access_ns: CLK at 50 % to the last crossing of Q's 50 % level after which Q
* stays right, worst bit and cycle. t_q_min_ns: CLK at 50 % to the first change
* of any Q in a read cycle (Q's hold time, design-review finding 6).
* errors: words read wrong at each read cycle's check time (the pattern check).
.include rf16x16_top.inc
.include stim/read.inc
.save v(clk) v(fp) v(fq) v(vdd_s) v(strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(eq0) v(eq1) v(eq2) v(eq3) v(eq4) v(eq5) v(eq6) v(eq7) v(eq8) v(eq9) v(eq10) v(eq11) v(eq12) v(eq13) v(eq14) v(eq15)
* 5 cycles: the last check time is 108 ns, and the run ends at 110 ns; the check grid is 10 ps
* (the tran step, which linearize takes).
* Time points (design-review findings 19 and 21): tmax, the largest step, holds where nothing
* is measured; the stimulus's sines, gated by vfp (benches/stimulus.py, FORCED), hold the
* forced windows, where no step exceeds 0.1 ns (the run prints its largest): in cycles 1 to 4,
* 0.2 to 3.0 ns after CLK starts to rise (Q's edges, 0.6 to 2.7 ns), no step over 0.05 ns;
* in every cycle 10.2 to 18.2 ns (LAT's fall, PCHB's turn-on, WEN's fall
* and W2's end at every corner from 1.5 to 1.95 V, and the check). At a 0.2 ns step everywhere
* the access time read 4 % long and t_q_min 8 % (design-review finding 19).
* tmax: a row's or --at value overrides it; make stepcheck-read runs the bench at 0.1 ns
* beside this.
.param tmax=1n
* forced-step sines: frequency for the default trtol = 7 (benches/stimulus.py, FORCED)
.param fp_hz=1.5e9
.tran 0.01n 110n 0 {tmax}
.control
run
let npts = length(time)
echo "transient of $&npts time points"
* the largest step inside the forced windows (v(fp) at 1 V there)
let np = length(time)
let dts = time[1,np-1] - time[0,np-2]
let fine_step_ns = vecmax(dts*(v(fp)[0,np-2] gt 0.999)*(v(fp)[1,np-1] gt 0.999))*1e9
echo "fine_step_ns = $&fine_step_ns"
* and inside the fine ones (v(fq) at 1 V), across Q's edges
let q_step_ns = vecmax(dts*(v(fq)[0,np-2] gt 0.999)*(v(fq)[1,np-1] gt 0.999))*1e9
echo "q_step_ns = $&q_step_ns"
let full = vecmax(v(vdd_s))
let vh = full/2
linearize v(vdd_s) v(clk) v(strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(eq0) v(eq1) v(eq2) v(eq3) v(eq4) v(eq5) v(eq6) v(eq7) v(eq8) v(eq9) v(eq10) v(eq11) v(eq12) v(eq13) v(eq14) v(eq15)
* linearize makes a new plot: the levels are taken again in it
let full = vecmax(v(vdd_s))
let vh = full/2
let dt = 0.01e-9
let t_access = 0
let t_q_min = 99e-9
foreach c 1 2 3 4
* window: 1 ns before CLK rises to the check time, 18 ns after
  let i0 = (10e-9 + $c*20e-9 - 1e-9)/dt
  let i1 = (10e-9 + $c*20e-9 + 18e-9)/dt
  let ck = v(clk)[i0,i1] gt vh
  let idx = vector(length(ck))
  let iclk = vecmin(idx + 1e9*(1 - ck))
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qh = v(q{$k})[i0,i1] gt vh
    let want = v(eq{$k})[i1] gt vh
    let bad = qh ne want
    let lastbad = vecmax(idx*bad - 1e9*(1 - bad))
    if lastbad > iclk
      let ta = (lastbad + 1 - iclk)*dt
      if ta > t_access
        let t_access = ta
      end
    end
    let moved = (qh ne qh[iclk]) * (idx gt iclk)
    let first = vecmin(idx + 1e9*(1 - moved))
    if first < 1e8
      let tq = (first - iclk)*dt
      if tq < t_q_min
        let t_q_min = tq
      end
    end
  end
end
* Pattern check at the check time of each read cycle (0 to 4), where strobe is high.
let errors = 0
let reads = 0
foreach c 0 1 2 3 4
  let i = (10e-9 + $c*20e-9 + 18e-9)/dt
  let reads = reads + (v(strobe)[i] gt vh)
  let wrong = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wrong = wrong + ((v(q{$k})[i] gt vh) ne (v(eq{$k})[i] gt vh))
  end
  if wrong > 0
    let errors = errors + 1
  end
end
let t_access_ns = t_access*1e9
let t_q_min_ns = t_q_min*1e9
echo "t_access_ns = $&t_access_ns"
echo "t_q_min_ns = $&t_q_min_ns"
echo "errors = $&errors"
echo "reads = $&reads"
rusage all
.endc
.end
