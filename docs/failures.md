# Design failures

Each failure met while building Bidport, with its cause and its fix. Benches'
own faults are here too, marked as such.

| # | what failed | cause | fix |
|---|---|---|---|
| 1 | Bench (read, macro, power, standby): every figure after `linearize` was void ("vector vh is not available") | `linearize` makes a new current plot; vectors computed before it stay in the old one | levels are taken again from the linearized supply node; figures are printed before the plot changes |
| 2 | Bench (hnm, vmin): run time over budget, hnm 1.7 s a sample (budget 0.5 s), vmin about 14 s (aim 2 s) | under the sign-off's `ngbehavior=hsa` every DC point takes some 14 to 37 Newton iterations however close it is to the last (3 without it), and the butterfly sweeps had 2,001 and 1,001 points | butterfly sweeps at 0.02 of vdd (hnm) and 0.04 (vmin, whole column), each lobe's peak refined by a parabola through its largest point and neighbours (within 0.1 mV and 1.5 mV of a 0.001 sweep); vmin's transient step 0.25 ns; lone1's trip sweep coarse (0.05 V) then fine (0.002 V) over the crossing: hnm 0.4 s, vmin 1.9 s a sample, lone1 20 s from 30 s |
| 3 | Bench (lone1): trip and margin void after the trip sweep was split in two ("RHS trip*1000 invalid") | each `dc` makes a new current plot; `trip` and `vhd`, made in the first, were not seen in the second | `setplot dc1` after the fine sweep and the fine crossing taken as `dc2.tripf` |
| 4 | Bench (lone1): SO 90 mV above VDD on its read edge at a 0.1 ns transient step | the trapezoidal rule rings on the fast edge when the step is coarse | the step stays 0.05 ns |
