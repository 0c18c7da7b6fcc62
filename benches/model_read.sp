* model_read: the timed model's transistor reference, a short whole-macro read (docs/benches.md, model)
.include rf16x16_top.inc
.include stim/model_read.inc
.save v(clk) v(vdd_s) v(strobe) v(fp) v(fq) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(eq0) v(eq1) v(eq2) v(eq3) v(eq4) v(eq5) v(eq6) v(eq7) v(eq8) v(eq9) v(eq10) v(eq11) v(eq12) v(eq13) v(eq14) v(eq15)
+ v(xrf.lat) v(xrf.wen) v(xrf.w2) v(xrf.pchb)
* the last check is 18 ns after the fourth edge, 88 ns
.param tmax=1n
* forced-step sines: frequency for the default trtol = 7 (benches/stimulus.py, FORCED)
.param fp_hz=1.5e9
* the check grid is 5 ps (the tran step, which linearize takes): t_q_min is some 0.48 ns at
* ff_hot, 1.95 V, where a 10 ps grid is 2 %
.tran 0.005n 88.6n 0 {tmax}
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
linearize v(vdd_s) v(clk) v(strobe) v(fp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(eq0) v(eq1) v(eq2) v(eq3) v(eq4) v(eq5) v(eq6) v(eq7) v(eq8) v(eq9) v(eq10) v(eq11) v(eq12) v(eq13) v(eq14) v(eq15) v(xrf.lat) v(xrf.wen) v(xrf.w2) v(xrf.pchb)
let full = vecmax(v(vdd_s))
let vh = full/2
let dt = 0.005e-9
let n = length(time)
let idx = vector(n)
* forced windows: vfp is 1 V or more inside them
let inwin = v(fp)[1,n-1] ge 0.99
let unforced = 0
* each latch edge's first and last time after CLK rises, over the cycles (to place the windows)
foreach s lat wen w2 pchb
  let x = v(xrf.$s) gt vh
  let fall = x[0,n-2]*(1 - x[1,n-1])
  let unforced = unforced + mean(fall*(1 - inwin))*(n - 1)
  let early = 99
  let late = 0
  foreach c 0 1 2 3
    let fw = fall[(10e-9 + $c*20e-9)/dt,(28.5e-9 + $c*20e-9)/dt]
    let fi = vecmin(vector(length(fw)) + 1e9*(1 - fw))*dt*1e9
    if fi < early
      let early = fi
    end
    if fi > late
      let late = fi
    end
  end
  echo "$s falls $&early to $&late ns after CLK rises"
end
let t_access = 0
let t_q_min = 99e-9
foreach c 1 2 3
  let i0 = (10e-9 + $c*20e-9 - 1e-9)/dt
  let i1 = (10e-9 + $c*20e-9 + 18e-9)/dt
  let ck = v(clk)[i0,i1] gt vh
  let id = vector(length(ck))
  let iclk = vecmin(id + 1e9*(1 - ck))
  let win = v(fp)[i0+1,i1] ge 0.99
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qh = v(q{$k})[i0,i1] gt vh
    let want = v(eq{$k})[i1] gt vh
    let bad = qh ne want
    let lastbad = vecmax(id*bad - 1e9*(1 - bad))
    if lastbad > iclk
      let ta = (lastbad + 1 - iclk)*dt
      if ta > t_access
        let t_access = ta
      end
    end
    let moved = (qh ne qh[iclk]) * (id gt iclk)
    let first = vecmin(id + 1e9*(1 - moved))
    if first < 1e8
      let tq = (first - iclk)*dt
      if tq < t_q_min
        let t_q_min = tq
      end
    end
    let nq = length(qh)
    let edge = qh[0,nq-2] ne qh[1,nq-1]
    let qout = mean(edge*(1 - win))*(nq - 1)
    if qout > 0
      echo "q$k: $&qout edges outside the forced points in cycle $c"
    end
    let unforced = unforced + qout
  end
end
* Pattern check at the check time of each read cycle, where strobe is high.
let errors = 0
let reads = 0
foreach c 0 1 2 3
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
echo "unforced_edges = $&unforced"
rusage all
.endc
.end
