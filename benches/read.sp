* read: read access and Q's hold time of the whole macro, word 15 on both edges of Q (docs/benches.md, read)
.include rf16x16_top.inc
.include stim/read.inc
.save v(clk) v(fp) v(fq) v(vdd_s) v(strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(eq0) v(eq1) v(eq2) v(eq3) v(eq4) v(eq5) v(eq6) v(eq7) v(eq8) v(eq9) v(eq10) v(eq11) v(eq12) v(eq13) v(eq14) v(eq15)
* 5 cycles to 110 ns; check grid 10 ps
* tmax outside the forced windows, 0.1 ns inside, 0.05 ns across Q (docs/benches.md, time points)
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
