# Design failures

Each failure met while building Bidport, with its cause and its fix. Benches'
own faults are here too, marked as such.

| # | what failed | cause | fix |
|---|---|---|---|
| 0 | Macro (tt, 1.8 V): 3 of 5 words read wrong in the first whole-macro read run, t_access 17.9 ns | W2 was only about 1 ns wide and WWL fell with it: A of a cell written '0' had not passed INV2's trip when MA let go, MP1 (long, weak) pulled it back to '1' as B rose too slowly | bp_ctrl's W2 delay element has seven dlygate4sd3_1 stages and W2 ends four stages after WEN, so after WWL is low: W2 is 4.2 ns wide at tt 1.5 V (write bench, `w2_width_ns`, `signoff sim ... write --corner tt --samples 0`), and the macro bench reads 48 of 48 words right at tt |
| 1 | Bench (read, macro, power, standby): every figure after `linearize` was void ("vector vh is not available") | `linearize` makes a new current plot; vectors computed before it stay in the old one | levels are taken again from the linearized supply node; figures are printed before the plot changes |
| 2 | Bench (hnm, vmin): run time over budget, hnm 1.7 s a sample (budget 0.5 s), vmin about 14 s (aim 2 s) | under the sign-off's `ngbehavior=hsa` every DC point takes some 14 to 37 Newton iterations however close it is to the last (3 without it), and the butterfly sweeps had 2,001 and 1,001 points | butterfly sweeps at 0.02 of vdd (hnm) and 0.04 (vmin, whole column), each lobe's peak refined by a parabola through its largest point and neighbours (within 0.1 mV and 1.5 mV of a 0.001 sweep); vmin's transient step 0.25 ns; lone1's trip sweep coarse (0.05 V) then fine (0.002 V) over the crossing: hnm 0.4 s, vmin 1.9 s a sample, lone1 20 s from 30 s |
| 3 | Bench (lone1): trip and margin void after the trip sweep was split in two ("RHS trip*1000 invalid") | each `dc` makes a new current plot; `trip` and `vhd`, made in the first, were not seen in the second | `setplot dc1` after the fine sweep and the fine crossing taken as `dc2.tripf` |
| 4 | Bench (lone1): SO 90 mV above VDD on its read edge at a 0.1 ns transient step | the trapezoidal rule rings on the fast edge when the step is coarse | the step stays 0.05 ns |
| 5 | Bench (standby): the all-zeros current rose by 67 % between the halves of its window | the window ran to the CLK edge of the first write cycle, and the inputs change 5 ns before that edge, so the last 5 ns held input switching current | the window ends at 400 ns, before the inputs move at 405 ns; the current there is flat at 1.00 uA (ff_hot, 1.95 V) |
| 6 | Bench (write): trip_mv printed INV2's trip in units of vdd (325 "mV" at tt 1.5 V, really 488 mV), so margin_mv read 432 mV where it is 269 mV (fs_cold 377 for 192) | the DC sweep forced A to vdd times the swept source, and `meas dc ... when` returns the swept source's value, not A | trip and plateau are now read in volts from A itself, settled in the transient after cycle 2 |
| 7 | Bench (write): 2.5 min a sample (budget 2 s) | a 251-point DC trip sweep of the whole row and its drive, at some 20 Newton iterations a point under `ngbehavior=hsa` | the trip is taken as INV2 self-biased (A forced to follow B) and the plateau as A settled, both inside the one transient (1 ns step limit, trtol 4, xmu 0.4 against the trapezoidal rule's ringing of the forced node): 11 to 19 s a sample on a shared host, still over budget (some 2,000 Newton iterations of about 800 kit transistors) |
| 8 | Bench (write): every sample of write_unassisted_fails (fs_cold, assist = 0) gave no value in the first whole sign-off run, where each should have failed | when cycle 1 leaves x0 at '0', its B is already high in cycle 2 and the probe of B's rise never crossed; the failed measure voided the run (design-review finding 3) | cycle 2's probe of B is held at 0 until 20 ns, so it always crosses, and t_write0_ns prints 99 when B crossed before W2 began; fs_cold, assist = 0, nominal: failed = 1, t_write0_ns = 99 (`signoff sim ... write --corner fs_cold --samples 0 --at assist=0`) |
| 9 | Bench (standby): the all-ones current fell by 9.9 % between the halves of its window (48.0 to 43.4 nA, ff_hot, 1.95 V; project row standby_flat, at most 2 %) in the first whole sign-off run | the write that turns a cell's B low couples the floating middle node R of its read stack below ground (cell 0 of column 0: -59 mV at 930 ns); MR1's gate is then above its source and it leaks from the precharged RBL until R recovers by leakage, over microseconds (-15 mV at 2,130 ns); a 2,130 ns run of the same deck shows the current still falling, 48 nA to 33 nA | the all-ones stop is 1,400 ns long and its window the last 200 ns: 33.0 and 32.6 nA, drift 1.14 %, all zeros 1.00 uA, 0 cells wrong (`signoff sim signoff/bidport.toml standby --corner ff_hot --samples 0 --at vdd=1.95`); the larger current, the one the standby row judges, is the all-zeros one and did not move |
