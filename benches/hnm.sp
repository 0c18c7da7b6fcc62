* hnm: hold noise margin of one bp_cell, butterfly by two forced sweeps (docs/benches.md, hnm)
.param vdd=1.8
vdd vdd 0 {vdd}
vwbl wbl 0 {vdd}
vrbl rbl 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vvsl vsl 0 0
xc wwl wbl rwl rbl vsl vdd 0 bp_cell
* c: the diagonal offset in units of vdd, swept from -1 to 1; s1, s2: forcing on/off
vc c 0 0
vs1 s1 0 1
vs2 s2 0 0
ga 0 xc.a cur = {1e3}*v(s1)*(v(xc.b) - {vdd}*v(c) - v(xc.a))
gb 0 xc.b cur = {1e3}*v(s2)*(v(xc.a) + {vdd}*v(c) - v(xc.b))
.control
dc vc -1 1 0.02
let x1 = v(xc.a)
alter vs1 dc = 0
alter vs2 dc = 1
dc vc -1 1 0.02
let side = dc1.x1 - v(xc.a)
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
if hnm lt 0
  let hnm = 0
end
let hnm_mv = hnm*1000
let lobe0_mv = lobe0*1000
let lobe1_mv = lobe1*1000
echo "hnm_mv = $&hnm_mv"
echo "lobe_a0_mv = $&lobe0_mv"
echo "lobe_a1_mv = $&lobe1_mv"
* run profile
rusage all
.endc
.end
