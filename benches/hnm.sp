* hnm: hold noise margin of one bp_cell (butterfly, largest square in the smaller lobe)
* Hold bias: WWL = RWL = 0, VSL = 0, WBL = RBL = vdd.
* Method: the two curves of the butterfly, in the plane x = A, y = B, are
*   C1: B = f2(A) (INV2) and C2: A = f1(B) (INV1, with MA's leakage from WBL).
* Both fall monotonically, so the largest axis-parallel square in a lobe has one
* corner on each curve, on a line of slope +1 (y = x + c). Each DC sweep runs c
* from -vdd to vdd and solves the curve's crossing with that line directly:
*   sweep 1 forces A = v(B) - c (B free, so B = f2(A)): x1(c) = v(A)
*   sweep 2 forces B = v(A) + c (A free, so A = f1(B)): x2(c) = v(A)
* The square on line c has side x1 - x2: positive in the A = 0 lobe (upper left),
* negative in the A = 1 lobe. Outside the lobes the wrong-signed side is only a
* rail offset (a few mV), so each lobe is the largest side of its sign.
* Both forcings act on the same instance through a switched transconductance
* (1 kS when on, 0 when off), so one mismatch draw serves both curves.
* Step: 0.02 of vdd (101 points a sweep). Under the sign-off's HSPICE compatibility each
* DC point costs some 14 Newton iterations however close it is to the last, so the point
* count sets the run time. The side is smooth near each lobe's peak (it falls about 0.3 mV
* 0.01 of vdd away from it), so the peak is refined by a parabola through the largest
* point and its two neighbours: within 0.1 mV of a 0.001 sweep.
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
