* predec: bp_predec alone at its loads, the address stepping through both halves' codes (docs/benches.md, predec)
* inputs through 1 kOhm with 0.2 ns edges, all four together, as the registers drive them
.param vdd=1.8
vvdd vdd 0 {vdd}
xpre a0 a1 a2 a3 p0 p1 p2 p3 g0 g1 g2 g3 vdd 0 bp_predec
* (A1,A0) and (A3,A2) both step 0 1 3 2 0 3 0 1 2 1: every bit rises and falls alone, two
* bits rise and fall together, and two change in opposite directions
va0 a0s 0 pwl(0 0 6n 0 6.2n {vdd} 14n {vdd} 14.2n 0 22n 0 22.2n {vdd} 26n {vdd} 26.2n 0 30n 0 30.2n {vdd} 34n {vdd} 34.2n 0 38n 0 38.2n {vdd})
va1 a1s 0 pwl(0 0 10n 0 10.2n {vdd} 18n {vdd} 18.2n 0 22n 0 22.2n {vdd} 26n {vdd} 26.2n 0 34n 0 34.2n {vdd} 38n {vdd} 38.2n 0)
va2 a2s 0 pwl(0 0 6n 0 6.2n {vdd} 14n {vdd} 14.2n 0 22n 0 22.2n {vdd} 26n {vdd} 26.2n 0 30n 0 30.2n {vdd} 34n {vdd} 34.2n 0 38n 0 38.2n {vdd})
va3 a3s 0 pwl(0 0 10n 0 10.2n {vdd} 18n {vdd} 18.2n 0 22n 0 22.2n {vdd} 26n {vdd} 26.2n 0 34n 0 34.2n {vdd} 38n {vdd} 38.2n 0)
ra0 a0s a0 1k
ra1 a1s a1 1k
ra2 a2s a2 1k
ra3 a3s a3 1k
* an output's load: four NAND3 inputs of bp_wldrv (nfet 1.5/0.15, pfet hvt 0.84/0.15, channels
* on their rails) and its bus line with its jumpers
.subckt nand3in in vdd
xn1 0 in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 0 in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3 0 in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn4 0 in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1 vdd in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 vdd in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 vdd in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp4 vdd in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends nand3in
xlp0 p0 vdd nand3in
xlp1 p1 vdd nand3in
xlp2 p2 vdd nand3in
xlp3 p3 vdd nand3in
xlg0 g0 vdd nand3in
xlg1 g1 vdd nand3in
xlg2 g2 vdd nand3in
xlg3 g3 vdd nand3in
* bus lines and jumpers, EN's coupling to ground: Magic's flat extraction of the strip
* (build/gds/bp_dec4to16.gds) less its leaves' own, net by net, 2026-12-26
cwp0 p0 0 8.28f
cwp1 p1 0 4.70f
cwp2 p2 0 4.48f
cwp3 p3 0 3.96f
cwg0 g0 0 1.47f
cwg1 g1 0 1.68f
cwg2 g2 0 2.15f
cwg3 g3 0 3.31f
cwp2p3 p2 p3 3.87f
cwp0p1 p0 p1 3.41f
cwp1p2 p1 p2 3.27f
cwg2g3 g2 g3 2.88f
cwg1g2 g1 g2 1.87f
cwg0g1 g0 g1 0.98f
cwp3g0 p3 g0 0.95f
cwp3g1 p3 g1 0.62f
cwp3g2 p3 g2 0.48f
cwp3g3 p3 g3 0.47f
cwg0g3 g0 g3 0.34f
cwg1g3 g1 g3 0.31f
.save v(vdd) v(a0) v(a1) v(a2) v(a3) v(p0) v(p1) v(p2) v(p3) v(g0) v(g1) v(g2) v(g3)
.control
tran 10p 42n 0 10p
let vd = mean(v(vdd))
let vh = vd/2
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let dt = tb - ta
* steps: times, the code before and after
compose tsw values 6n 10n 14n 18n 22n 26n 30n 34n 38n
compose cold values 0 1 3 2 0 3 0 1 2
compose cnew values 1 3 2 0 3 0 1 2 1
let t_sel = 0
let t_desel = 0
let peak = 0
let miss = 0
let errors = 0
let hh = 0
foreach h p g
  if hh eq 0
    set i0 = a0
    set i1 = a1
  else
    set i0 = a2
    set i1 = a3
  end
  let hh = hh + 1
  let ii = 0
  while ii lt length(tsw)
    let ti = tsw[ii]
    let te = ti + 4n
    * the address change: the first input's 50 % crossing
    let tref = 1
    foreach inp $i0 $i1
      let va = v($inp)[0,n-2]
      let vb = v($inp)[1,n-1]
      let hit = ((va lt vh) ne (vb lt vh)) and (ta ge ti) and (ta lt te)
      let tx = ta + (vh - va)*dt/(vb - va + (vb eq va))
      let tc = vecmin(hit*tx + (1-hit)*1)
      let tref = tref + (tc - tref)*(tc lt tref)
    end
    let win = (time ge ti) and (time lt te)
    let tend = te - 0.1n
    foreach k 0 1 2 3
      let vv = v($h$k)
      let va = vv[0,n-2]
      let vb = vv[1,n-1]
      let hit = ((va lt vh) ne (vb lt vh)) and (ta ge ti) and (ta lt te)
      let tx = ta + (vh - va)*dt/(vb - va + (vb eq va))
      let tc = vecmin(hit*tx + (1-hit)*1)
      let isnew = cnew[ii] eq $k
      let isold = cold[ii] eq $k
      let d = tc - tref
      let miss = miss + (isnew or isold)*(tc eq 1)
      let t_sel = t_sel + (d - t_sel)*isnew*(d gt t_sel)*(tc lt 1)
      let t_desel = t_desel + (d - t_desel)*isold*(d gt t_desel)*(tc lt 1)
      let pk = vecmax(vv*win)
      let peak = peak + (pk - peak)*(1 - isnew)*(1 - isold)*(pk gt peak)
      * settled 0.1 ns before the next step: the new code's output high, the others low
      let m = (time ge tend) and (time lt te)
      let vhi = vecmin(vv*m + (1 - m)*10)
      let vlo = vecmax(vv*m)
      let errors = errors + isnew*(vhi lt 0.9*vd) + (1 - isnew)*(vlo gt 0.1*vd)
    end
    let ii = ii + 1
  end
end
let t_sel_ns = t_sel*1e9*(miss eq 0) + 99*(miss gt 0)
let t_desel_ns = t_desel*1e9*(miss eq 0) + 99*(miss gt 0)
let t_addr_ns = t_sel_ns + (t_desel_ns - t_sel_ns)*(t_desel_ns gt t_sel_ns)
let peak_mv = peak*1000
echo "t_addr_ns = $&t_addr_ns"
echo "t_sel_ns = $&t_sel_ns"
echo "t_desel_ns = $&t_desel_ns"
echo "peak_mv = $&peak_mv"
echo "pattern_errors = $&errors"
* run profile
rusage all
.endc
.end
