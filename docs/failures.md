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
| 10 | Bench (write): 7.7 s a sample in CI's whole sign-off run of 2026-12-24 (median of 2,210 runs; budget 2 s), 74 % of the sign-off's core time | the sampled deck carried the macro's own bp_ctrl, write decoder and bp_dio (about 800 kit transistors) to make the phases that one row sees; most of a run went into expanding and solving that drive, not the row | the sampled deck keeps on transistors only what the write goes through (the row of 16 cells, its bp_srcctl, the 16 bp_wdrv, the row's word-line driver bp_wldrv and column 0's WDB gate) and takes EN, W1, W2 and the D register's output from sources bounded to be no kinder than the macro (`benches/write_phases.inc`); the nominal twin `benches/write_twin.sp` runs both drives side by side and the project rows write_bound_* hold the real intervals to the bounded ones. 0.83 s a sample (median of 2,210 runs, `signoff sim signoff/bidport.toml write hnm vmin -j 8`, fingered cell) |
| 11 | Bench (write_twin): the first bounded sources, timed like the old stimulus of the write deck, were kinder than the macro at some corners: the guard from WWL below 0.45 V to WBL0 rising 1.0 ns against the macro's 0.44 ns (ff_hot, 85 C), the '0' write's window 2.33 ns against 2.35 ns (ss_cold, 0 C), W1's overlap with WWL longer than the macro's at ss_cold, WWL's rise up to 11 ps faster | the sources' edges were placed at tt figures of bp_ctrl, not at the ends of its spread over corners and temperatures | the bounded edges sit at the far end of the twin's spread at every corner, 0 and 85 C (W2 ends at 13.1 ns, EN falls at 12.85 ns, W1 falls at 9.95 ns, EN rises 0.8 ns after CLK): every write_bound_* slack is at least 0 at all ten conditions (`signoff sim signoff/bidport.toml write_twin --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 --at vdd=1.5 --at temp=0,85`) |
| 12 | Bench (write_twin): at a 0.05 ns step the two WWL falling edges, made by the same bp_wldrv from sources of the same timing, read up to 8 ps apart, either way | the edge times were interpolated between time points placed differently in the two halves of the deck | the twin's step is 0.01 ns; identical edges then read within 0.7 ps |
| 13 | Cell: folding MN2 as two 2 um fingers (design-review finding 15) raised INV2's trip from 554 to 564 mV (fs_cold, 1.5 V, 0 C, nominal) and cut the nominal DC write margin from 192 to 182 mV | a narrow finger has a higher threshold; the schematic carried one 4 um finger that the layout cannot draw | the cell carries the two fingers as drawn; the worst of 200 samples is 121.6 mV (sample 140; the unfolded cell 141.4 mV on the same deck), within the 100 mV limit, so MN2 and MP2 were not re-centred (`signoff sim signoff/bidport.toml write --corner fs_cold --samples 200 --at vdd=1.5 --at temp=0 --at assist=1`). The same fold raised the macro's all-zeros standby at ff_hot, 1.95 V from 1.00 to 2.65 uA (`make stepcheck-standby`), within its 6 uA: the kit's 2 um bin leaks 2.6 nA/um off at ff, 85 C against 0.9 nA/um for 4 um (10.2 against 3.8 nA a cell, one-device operating point), which `cells/bp_cell.spice` records beside MN2 |
| 14 | Bench (read): at its 0.2 ns largest step the access time read 1.88 ns and t_q_min 0.94 ns at tt, 1.5 V, 0 C, against 1.80 and 0.87 ns at 0.05 ns (ss_cold: 2.33 and 1.24 against 2.27 and 1.13 ns); t_q_min, a minimum, read long on the unsafe side | the read's edges (RWL, RBL, SO, LAT, Q) were placed between time points up to 0.2 ns apart, and the 10 ps check grid interpolated between them | the largest step is 0.05 ns: 1.80 and 0.87 ns against 1.77 and 0.86 ns at 0.0125 ns (tt), 2.27 and 1.13 against 2.27 and 1.12 ns (ss_cold), within 2 % (`make stepcheck-read`) |
| 15 | Bench (macro): the word-line peaks of unselected rows (a few mV, at the selected WWL's fall and RWL's fall) read 3.98, 4.54 and 6.14 mV (WWL) and 3.84, 5.35 and 4.07 mV (RWL) at tt, 1.8 V at largest steps of 1, 0.25 and 0.0625 ns; at sf_hot, 1.95 V, 6.03, 6.03 and 8.20 mV (WWL) | at the default truncation tolerance (trtol = 7) the steps across those fast edges were set by tmax, and a sub-ns bump of a few mV was sampled wherever the steps fell | `.options trtol=1` in the macro bench: the steps follow the edges (see finding 19 in `docs/review.md` for the figures at 1 and 0.25 ns), for about twice the time points |
| 16 | Bench (standby): the all-ones current read 33.6, 33.2 and 29.8 nA (ff_hot, 1.95 V) and 9.57, 8.56 and 6.25 nA (tt) at largest steps of 1, 0.25 and 0.0625 ns; its drift 1.33, 1.27 and 0.15 % | at the default truncation tolerance the coupling of B's fall into the read stack's node R (entry 9) was resolved by tmax, and with it how far R went below ground | `.options trtol=1` in the standby bench: 33.68 and 33.68 nA (ff_hot) and 10.45 and 10.44 nA (tt) at 1 and 0.25 ns, drift 1.36 and 1.36 % (ff_hot), within 2 % (`make stepcheck-standby`), for about twice the run time |
| 17 | Layout (bp_cell): the nwell of MP1 and MP2 stood too close to MN2's diffusion (diff/tap.9) in the first drawing, 2.96 um high | the kit's pfet generator draws its nwell 0.31 um beyond the diffusion, not the 0.18 um of the rule's minimum that the floorplan had assumed | the pfets sit higher: the cell is 3.08 um high (`signoff run` of the cell alone, `--only drc,lvs`: no violation) |
| 18 | Layout (bp_cell): MN2 drawn as the generator's two-finger device (nf 2) had its two gate contacts at opposite ends and its gates not tied | for 0.15 um gates the generator alternates the gate contacts finger by finger and leaves their joining to the user | MN2 is two one-finger generator cells overlapping on the shared drain strip B, both gate contacts at one end; the extraction gives two 2 um lvt devices a cell with the schematic's junctions (ad 0.29, as 0.58), 32 in the column |
| 19 | Layout (bp_cell): four spacing errors in the first whole cell: MN2's gate contact 0.175 um from MA's diffusion (licon.14, 0.19), gate contacts 0.225 um from the ptap row (licon.9 with psdm.5a, 0.235), notches where the B bus in local interconnect met the gate contacts (li.3), the ntap row reaching the side edges without 0.18 um of nwell around it (diff/tap.10) | coordinates set from the devices' drawn extents without each rule's margin | MA and MN1 moved 0.02 um right, the nfet row 0.01 um up, the joins drawn as wide as the contact, the ntap row 0.18 um inside the edges: Magic's full rules and the kit's KLayout deck find nothing (`signoff run signoff/bp_column.toml`) |
| 20 | Layout (periphery): five rule errors in the first drawing of bp_srcctl, bp_rsense and bp_wdrv: unwired gate-contact pads of 0.15 um devices under metal 1's least area (met1.6, 0.067 against 0.083 um2), poly contacts 0.215 um from the rails' ptaps (licon.9, 0.235), MSP's and MSN's poly heads 0.045 um apart (poly.2, 0.21), a metal 1 notch at the SCVSL landing (met1.2), the nitride cuts of MP's and MN's facing gate contacts 0.265 um apart (npc.2, 0.27), which Magic's rules missed and the kit's KLayout deck found | as entry 19 | 0.08 um more metal 1 on each unwired pad, the rails 0.05 um further out, the two poly heads joined (both are RBL), the wire widened to the landing, the lower nfet row 0.05 um down |
| 21 | Layout (periphery): SCWWL and SCVSL drawn as metal 3 lines to both side edges, as PCHB and SCW1 are | column k's SCWWL and SCVSL are WWLk and VSLk in the macro, different in every column: abutted columns would have shorted all sixteen | both stop 0.3 um short of the side edges; the macro joins them in its netlist |
| 22 | Bench (read, macro, power, standby): every run on the extracted column gave no value (".ic syntax error" on `v(xrf.xcol0.xc0.a)`) | the extraction of bp_column is one flat netlist, in which cell j's node a is `xcj_a`, and the sign-off maps a schematic name to it only for an instance at the deck's top (the column and lone '1' benches' `xcol`), not for the macro's columns one level down | `benches/stimulus.py` and the standby bench name the extraction's nets (`xrf.xcolk.xcj_a`); the benches' comments say so |
| 23 | Bench (power): on the extracted column the power read 385.1 uW at the bench's 1 ns largest step and 376.7 uW at 0.25 ns (tt, 1.8 V; 2.2 %, over the step check's 2 %); the schematic had agreed within 0.2 % | at the default truncation tolerance the charge of the drawn lines' fast edges (each column's WBL, RBL, word lines and phase lines, now extracted) was integrated over steps that tmax set | `.options trtol=3` in the power bench: 372.52 against 372.56 uW at 1 and 0.25 ns (372.11 and 371.96 uW at trtol = 1), some 470 s a run; the run at trtol = 1 overran the bench's 10 minutes, now 30 (`docs/review.md`, finding 19) |
| 24 | Bench (write, write_twin, write_1phase): the fixture's lumped wire loads, set before the column was drawn, were less than the drawn wires: each write bitline 15 fF against 26.8 fF (17.8 fF of drawn wire and 9 fF of the other cells' junctions), the row's VSL 7 against 35.8 fF, its WWL 7 against 34.3 fF, W1 35 against 73.8 fF, each other word line 25 against 47.7 fF; the write deck read the write of '1' over '0' 0.6 ns fast (worst of 200 at fs_cold, 1.5 V, 0 C: 2.28 ns against 2.89 ns) | the loads were estimated from a guessed pitch and metal 1 at 0.15 fF/um; the drawn lines are metal 2 and 3 with their couplings, and VSL, WWL and W1 cross every column | `benches/write_row.inc` and `write_drive.inc` take each wire's figure from the extraction (sum of the wiring capacitors on the net in `signoff run signoff/bp_column.toml`, pex), devices the fixture does not hold still estimated and said so; the macro's own 7 fF word-line loads (`cells/bp_rf16x16.spice`), now doubled by the extraction, are gone |
| 25 | Bench (write_twin): with the drawn loads the bounded drive wrote '1' over '0' 2.5 to 15 ps faster than the macro's own drive at all ten conditions (fs_cold, 0 C: 1.773 against 1.788 ns), while every interval row of design-review finding 14 was met; no row held the write time itself | the macro's W1 now drives 73.8 fF and rises with WWL (half-way only 40 to 190 ps before WWL's), where the bounded W1 was fully high 0.8 ns before WWL and lifted VSL sooner; and the twin ran both drives on one 10 Ohm supply, so the macro's control drooped the bounded row too | the bounded W1 rises along the lower envelope of the macro's W1 at the ten conditions; WEN drives all three inputs of the bounded word-line driver and rises in 1.2 ns; a 0.15 mA sink while WEN is high stands for the control's supply current; each drive of the twin has its own supply; new project rows write_bound_t_write1 and write_bound_t_write0 (the bounded write no shorter): least slacks 10.3 and 1.45 ps (ff_hot, 0 and 85 C), the other write_bound_* rows at least 0.028 ns and 6.1 ps (`signoff sim signoff/bidport.toml write_twin --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 --at vdd=1.5 --at temp=0,85`) |
| 26 | Bench (write): the DC write margin read 117.7 mV in sample 140 (fs_cold, 1.5 V, 0 C) where A settles to 121.6 mV; the deck's comment said 'within 1 mV' | with VSL's drawn 35.8 fF the row's lift settles through the diode with a time constant of some 7.3 ns, and the plateau was read at 63.9 ns | the plateau is held to 80 ns and read at 79.9 ns: 121.21 mV against 121.65 mV settled (held to 300 ns), 0.44 mV low, for some 0.05 s a sample |
| 27 | Model: Icarus 13 stopped at elaboration (`eval_tree.cc:570: failed assertion lv.len() == rv.len()`) on the model's corner name compared with `==` in a localparam expression | a string compare in a constant expression is not supported by the installed Icarus | the corner's index is a function called at time zero, which also stops the run with `$fatal` on an unknown corner (`model/bp_rf16x16.sv`) |
| 28 | Model bench (model_tb): a `case` on a `string` argument with string items matched nothing (`VVP ERROR: %cmp/u operand width mismatch` at run time) and vvp still exited 0; the WA, WE, RA and RE setup and hold checks read 18 false failures, and a planted case could as well have passed | the installed Icarus does not run string `case` items | integer selectors in `tests/model_tb.sv`; `make model-tb` fails on any "ERROR" in the run's log, on a compile warning, on a missing last `failures` line and on a non-zero exit |
| 29 | Model bench (model_tb): the "X on an input" checks could not see an X: `WE = 1'bx` reached the model as 0 | the bench's cycle task took `bit` arguments, which turn X into 0 | `logic` arguments |
| 30 | Model bench (model): the first generated table's header said its block runs simulated uncommitted sources | the table was generated while the bench's own files were not yet committed | each run's table entries record the commit that its block runs simulate (a note only; nothing gates on it), and the table was generated again on committed sources |
| 31 | Model bench (planted fault): bp_dio's output buffer as inv_1 in place of inv_4 moved the fresh access only 2.1 % at ss_cold, 1.5 V (2.612 to 2.558 ns), and the model's access error stayed at 0.31 % | the weaker buffer loads the latch less, so SO to Q got faster (0.736 to 0.681 ns) while LAT to Q got slower (0.551 to 0.737 ns); the access, the later of the two paths, hardly moved | the drift row compares t_q_min as well as t_access (t_q_min moved from 1.106 to 1.291 ns, drift 14.4 %), so the slip is caught (`signoff sim` of the model bench on a patched copy at ss_cold) |
| 32 | Bench (setuphold): the sense trip, taken by a DC sweep of the whole deck, took minutes of gmin stepping at ss_cold and found no crossing at ff_hot, 1.95 V; the trip printed 99 V, every cycle reading '1' failed its RBL check and the read figures printed 99 | a DC operating point of some 1,300 kit transistors with latches and flops under the sign-off's options | the trip comes from a separate bp_rsense in the same deck whose RBL falls slowly over the whole transient |
| 33 | Bench (setuphold): the selected word lines' 50 % points scattered by up to 110 ps between cycles with all inputs early at largest steps of 0.2 to 0.5 ns (ss_cold and tt, 1.5 V), so that figures read 99 or 0.6 ns | the 50 % point was interpolated between time points some hundreds of ps apart on a curved edge | time points forced across the word-line edges of each cycle (see entry 35) |
| 34 | Bench (setuphold): from cycle 50 on the write word line read up to 150 ps late (ss_cold, 1.5 V: errors 6) | the forced time points were written with four significant digits and collapsed after 100 ns and again after 1,000 ns (ngspice warned of PWL points not increasing) | times written to 1 ps |
| 35 | Bench (setuphold): WA's hold read 0.6 ns at ff_hot, 1.5 V, where data, peaks and every other corner said 0.2 to 0.3 ns, and after the fix of the references 0.4 ns; at fs_cold, 1.5 V one cycle with every input early failed its word-line time (61 ps early) and D's hold read 99 | with time points 0.1 ns apart the selected word line's 50 % point still scattered by -56 to +46 ps between cycles (ff_hot, 1.5 V), against the 50 ps that design-review finding 16 allows; and the hold parts were judged against references of another pattern | the WE and WA hold parts take their references from two cycles of their own pattern (the input leaving 3 ns after CLK), and the time points are every 20 ps from 0.4 to 2.2 ns after each CLK rise: the scatter is then -22 to +10 ps (ff_hot) and -27 to +19 ps (fs_cold), WA's hold 0.2 ns at both, no early cycle fails; a run takes about 9 minutes in place of 6 (`signoff sim signoff/bidport.toml setuphold --corner ff_hot --at vdd=1.5` and fs_cold) |
| 36 | Model: in the self-test bench's first runs, with the controller's outputs delayed by exactly the budget's earliest clock to output (the hold rows' figures), 297 of 400 compared reads were X at ss_cold, 1.5 V and 400 of 400 at ff_hot, 1.95 V; with the latest (period less setup) 24 and 325 of 400; every clean run still ended with fail 0 (an X in the controller's compare reads as a match) | times are whole 1 ps ticks, but the model's checks compared differences of `$realtime` doubles with the figure: a change exactly hold after an edge came out some 5e-14 ns short in most cycles (1,308 of 2,000 edges at 20 ns steps for 0.3 ns) and broke the hold, so the window's own edges were judged by rounding | each setup and hold comparison allows half a tick (0.5 ps): at the figure the change meets it, 1 ps inside it breaks it (bench runs 1 ps outside the window: every compared read X; 1 ps inside and at the edges: none); model_tb unchanged at 70 checks, 0 failures |
| 37 | Bench (bist): its first run counted every reset and run check as failed (365 failures) while each output it printed was 0 or 1 | Icarus 13's `$isunknown` of a concatenation of variables read 1 with every bit known (`{a, b}` of a 1-bit and a 4-bit logic, for all 16 values of b); the bench judged its outputs as one concatenation | the bench passes each value whole to a function that takes its reduction XOR, X when any bit is X or Z |
| 38 | Bench (bist): Icarus 13 stopped at elaboration ("Unable to bind variable `CORNER'") on a harness that passed its own string parameter on to the model's CORNER | the installed Icarus cannot pass a string parameter on to an instance's string parameter | the harness takes the corner as the table's index, and a generate branch a corner instantiates the model with its name as a literal |
| 39 | Bench (bist): the line for a wrong access in the run with the planted overlapped schedule named no access ("481 wrong, first: ") | the text was chosen by a `? :` of two `$sformatf` strings, which Icarus 13 gave as an empty string | if and else in place of `? :` for strings |
| 40 | Flow (bist_flow, the controller of commit 3244eef): the detailed route took 5.7 minutes on one thread (7.4 for the whole flow) where a stand-in of 490 cells took under one: one met3 spacing violation outlasted two "guides tiles" passes and was cleared only by a "stubborn tiles" pass | the cells crowded at the flow's own density: 40 % of the core and a placement density of 0.60 (the detailed router's first pass left 178 violations, 90 of them met1 shorts); the cause was not run apart further | 35 % of the core and a placement density of 0.50 (flow/config.mk): the route ends at its fourth pass, 1.4 minutes on one thread; of the other settings tried, 30 % and 0.45, and the stock ones with a 4 um core margin, also ended at the fourth pass (1.7 and 1.4 minutes), 40 % and 0.50 took 2.7 minutes (one violation through two passes); the whole flow 141 s on two threads (`make bist-flow BIST_RTL=...`) |
| 41 | Sign-off time: CI's run of commit 34575ea took 70 minutes (06:32 to 07:42) against the 60 that issue 8 allows: `signoff run signoff/bidport.toml` spec 57.9 minutes, faults 7.7, and 3.3 minutes of `make timing` before it; core time 431.1 core-minutes (`make runtimes`). Two helpers' runs (the self-test's flow on two threads, its Icarus bench) shared the machine for part of it | the setup and hold bench's ten runs took 6,181 s, the most of any bench after the macro's: its time points every 20 ps across each cycle's word-line edges are breakpoints, after each of which ngspice restarts its step at a tenth of the gap, so some five points fell in each 20 ps (46,948 points at tt, 1.5 V, 89 cycles); `make timing`, serial, repeated what `make runtimes` reads from the sign-off's own runs; the faults phase waits on one whole standby transient (7.7 minutes for standby_skip_writes) | the forced points every 40 ps (28,602 points, 5.2 to 6.3 minutes a run in place of 8.5 to 11.5; 99 of the 100 figures the same at all ten runs, `signoff sim signoff/bidport.toml setuphold`); `make timing` out of `make test`; the project rows in the configuration reordered longest runs first (the sign-off starts their runs in that order; in this run the setup and hold runs started last, 07:14 to 07:25). Tried and not taken: the standby bench at trtol = 3 in place of 1 (`make stepcheck-standby` in a copy of the tree): 3,993 in place of 5,174 time points at ff_hot, every figure within 0.2 % of a quarter of the step there, but at tt, 1.95 V the drift read 0.70 against 0.63 % at a quarter of the step (11.8 %, over the step check's 2 %) |
| 42 | Macro (standby, found by a trial run outside any row): at ss_cold, 1.95 V the whole macro drew 6.44 uA at 27 C and 8.30 uA at 55 C in standby, all zeros and all ones alike, where ff_hot drew 0.23 and 0.84 uA (`signoff sim signoff/bidport.toml standby --corner ss_cold,ff_hot`, 2026-12-25); the ctrl bench's periphery alone drew the same 6.44 uA | bp_ctrl's seven dlygate4sd3_1 (the W2 delay element) draw 0.92 uA each (supply of each kit cell metered in a copy of the ctrl deck, ss_cold, 1.95 V, 27 C): the cell's pfet_01v8_hvt of 0.42/0.5 um falls in a bin of the kit's ss model (phighvt_model.46) whose parameters BSIM4's own check rejects as invalid (Dsub = -0.14, Pclm = -0.19: "Fatal" without the sign-off's `ng_nomodcheck`) | not fixed: the locked standby row is at ff_hot, 85 C (2.65 uA), where the bin is sound, and no row holds ss_cold's standby. The same model bin sets the W2 delay's timing at ss_cold, which the write rows there use; replacing the delay cells was not tried. Recorded in the datasheet |
| 43 | Bench (setuphold_check): the check at the model's setup and hold figures costs 12,675 to 12,990 time points a run, 44 % of the sweep's 28,602 at 89 cycles; its ten runs took 205 to 408 s each, 3,111 s in all (52 core-minutes), two at a time on a machine shared with other runs (`signoff sim signoff/bidport.toml setuphold_check -j 2 --at vdd=1.5,1.95`, 2026-12-25), against the 12 core-minutes for ten runs in CI that the plan allows | 74 % of a run's time points lie in the first 2.5 ns after each CLK rise, which holds the forced points 0.4 to 2.2 ns (8,832 of 12,012 at tt, 1.5 V, counted in 0.5 ns bins): ngspice restarts at a tenth of the gap after each forced point, some 4.5 points every 40 ps, 200 of a cycle's 300; and the write lane's 24 tested cycles (D, WE and WA, two offsets a side, both directions) share a cycle only with the read lane, so that with their reference, hold-reference and closing cycles the deck has 40 | not fixed: 40 cycles in place of 89, some 48 core-minutes in CI (the sweep's 650 s a run there, scaled by the time points); within the lanes' rule the floor is some 37 cycles. Left open for the plan: D and RE beside WA (28 cycles, some 30 % less), if a failing WA may count against D and RE too; forced points only across the edges that a cycle judges (some 7 %) |
| 44 | Benches (own fault, forced time points, design-review finding 21): a trial read deck that forced its points with an XSPICE triangle oscillator (its corners are temporary breakpoints, 10 GHz inside the windows) took 4,155 time points, 824 of them rejected, 18,555 iterations and 638 s of transient at tt, 1.5 V, 0 C (`signoff sim signoff/bidport.toml read --corner tt --at vdd=1.5 --at temp=0 -j 1`, 2026-12-25, five other runs on the machine), where the former deck at a fixed 0.05 ns took 2,375 points. A first set of latch windows ended at 16.6 ns after CLK | the oscillator sets its next corner from the step it is in, so each window's start backs the step up again and again, and its corners fall 0.05 or 0.1 ns apart at random; ngspice has no step limit by time window. The windows had been read off ff, 1.95 V and ss, 1.5 V, but W2 ends last at sf, 1.5 V, 0 C (17.2 ns after CLK; ctrl deck's edges at every corner, 1.5 and 1.95 V, 0 and 85 C, `build/phases`), not at ss, whose delay cells sit in the faulty model bin of entry 42 | PWL breakpoints 0.18 ns apart (0.09 ns across the read's Q edges) from `benches/stimulus.py` (FORCED): ngspice restarts each at a tenth of the gap and at most doubles the step, so no step inside a window exceeds 0.1 ns, and each deck prints its largest; the latch window runs 10.2 to 18.2 ns after CLK |
| 45 | Bench (model, `make model-table`): after the signed model rows came in, the target wrote no table ("3 files build/model-table/ff_hot/spec/model/*/table_entries.csv, want one") and took 356 to 559 s a corner in place of 128 to 177 | `signoff sim ... model --corner C --at blocks_only=1` runs the bench once for each supply that a row of the bench names: the rows at 1.5 and 1.95 V made three blocks-only runs a corner, each with the same table entries | the target adds `--at vdd=1.5` (a blocks-only run simulates the table's three supplies whatever the run's own), so it runs the bench once a corner |
| 46 | Bench (model, reference read `benches/model_read.sp`): with forced windows placed from two corners' edges (ss_cold 1.5 V and ff_hot 1.95 V: 10.2 to 15.2 ns after CLK rises), the deck's own check counted 4 latch edges outside them at tt, 1.5 V and 8 at sf_hot, 1.5 V (`signoff sim signoff/bidport.toml model --corner tt --at vdd=1.5,1.95 --at blocks_only=0` and `--corner fs_cold,sf_hot --at vdd=1.5`, 2026-12-25); with the windows widened to 12.3 to 16.35 ns for WEN and W2, 4 again at ss_cold, 1.95 V | the W2 delay does not follow the corners' order: WEN fell at 15.15 and 15.47 ns and W2 ended at 15.79 and 16.15 ns at tt and sf_hot, 1.5 V, against 13.85 and 14.60 ns at ss_cold, 1.5 V, and WEN fell at 12.24 ns at ss_cold, 1.95 V, earlier than at ff_hot, 1.95 V (12.50 ns); ss_cold's delay cells sit in the odd ss bin of entry 42 | one window over all four latch edges in every cycle, 10.2 to 16.35 ns, from every corner at 1.5 and 1.95 V; the deck prints where each latch edge fell, and the bench fails on any edge outside the windows |
| 47 | Bench (model, reference read): the first cut of the short deck, with forced points every 0.1 ns from 9.8 to 16 ns in every cycle and every 50 ps across Q's edges, took 2,137 and 2,202 time points for its 88.6 ns (ss_cold 1.5 V, ff_hot 1.95 V, `signoff sim` of the deck alone, 2026-12-25), about what the read bench takes for 110 ns at a 50 ps step | each breakpoint costs about five time points: ngspice restarts from a tenth of the gap after each | Q windows only where each measured cycle's edges fall, at 0.1 ns: about 1,700 points at every corner, against some 2,120 with a fixed 0.1 ns largest step (the step check); the deck's time remains mostly its forced points and its operating point (entry 48) |
| 48 | Sign-off time (model bench, not fixed): a full model run took 150 to 370 s on one core with the machine shared (load 5 to 7 on 8 cores), against some 100 s that the budget (30 core-minutes for 11 full and 5 blocks-only runs) allows | the whole-macro operating point: 53 to 75 iterations and 15 to 31 s where Newton converges, 187 to 249 iterations and 73 to 207 s where ngspice falls back to dynamic gmin stepping (ss_cold 1.5 V, tt 1.8 and 1.95 V, ff_hot 1.95 V, fs_cold 1.5 V; rusage of each run); an operating-point iteration costs 0.3 to 1 s against some 0.02 s for a transient one. And the forced points (entry 47) | not fixed. Every whole-macro deck (read, macro, power, standby) starts from the same operating point with the same `.ic`; reported to the lead |
| 49 | Benches (own fault, forced time points, design-review finding 21): with the breakpoints of entry 44 the forced decks cost more than a fixed 0.1 ns step everywhere: the read bench at tt, 1.5 V, 0 C took 2,058 time points and 168 s of transient against 1,286 points and 120 s at tmax 0.1 ns without windows; the macro bench at tt 16,908 points and 1,647 s (`signoff sim signoff/bidport.toml read --corner tt --at vdd=1.5 --at temp=0`, with and without `--at tmax=1e-10`, and `macro --corner tt`, 2026-12-25, four to seven runs on the machine) | each breakpoint costs some five time points (26 a ns inside the windows against 10 for a 0.1 ns step). The fixed step is no way out: it read t_q_min 0.95 against 0.86 ns (10 % long; Q's edges want 0.05 ns) | sines on capacitors, gated by the windows' envelopes, hold the step through their charges' truncation error (`benches/stimulus.py`, FORCED): read at tt 1,274 points and 50 rejected, 118 s of transient, t_access 2.09 and t_q_min 0.87 ns, largest step 0.088 ns; macro at tt 10,665 points and 1,966 rejected, 1,064 s, where 0.1 ns everywhere took 10,816 and 1,039 s (the macro's own edges at trtol = 3 set most of its steps). A first cut with two phases on a 4 V offset took 1,402 points but rejected 415 (150 s): its charge tolerance shrinks as the step grows |
| 50 | Sign-off time (operating point): the whole-macro decks spent 50 s at tt and 110 to 120 s at ss_cold, 1.5 V, 0 C in their operating point (68 and 187 iterations; read deck), a quarter to a half of a read run | an `.ic` holds its node through every iteration of the operating point, and for each such node ngspice passes over its whole matrix row: 0.7 s an iteration with 512 `.ic` nodes (A and B of 256 cells) against 0.02 s with none (the same deck without `.ic`: 195 iterations in 5.6 s, with the cells in no set state). At ss_cold the direct Newton iteration gives up after its 100 iterations and gmin stepping starts over | `.ic` on each cell's A alone (B follows through the cell's own inverter) and `.options noopiter` (gmin stepping from the start) in the macro, power, read and model reference decks: 45 s in place of 57 s at tt and 50 s in place of 128 s at ss_cold (trials of the read deck's operating point, nine runs on the machine); bp_dio's Q latches start the other way at some corners, and every measured cycle follows a read. Tried: noopiter alone (71 s at tt, 79 s at ss_cold), A alone (57 and 87 s). Standby keeps both nodes and the direct iteration (its deck is not changed in this issue) |
| 51 | Sign-off time (setup and hold check, entry 43 continued): the check's ten runs took 205 to 408 s each with its forced points 40 ps apart | its 40 cycles hold 1.8 ns of breakpoints each | points 80 ps apart: 8,613 to 8,975 time points (30 % fewer), 130 to 163 s, the word-line times within 9 ps of the 40 ps runs and 0 failures at tt and ss_cold, 1.5 V; 180 ps apart gave 6,858 points but moved the word-line times by up to 21 ps and was not taken. Then sines at 3.3 GHz in place of the breakpoints (no step over 0.04 ns in the windows): 6,787 and 6,584 points, 150 s against 169 s at tt and ss_cold, 1.5 V, 0 failures and the same sense trip (655.60 and 622.21 mV) at both; with RA 0.2 ns inside its setup (`--at setup_in_ra=0.2`, ss_cold) 2 failures, as with breakpoints (`signoff sim signoff/bidport.toml setuphold_check`, 2026-12-25) |
| 52 | CI (own fault): CI's run of 9ba32ae ended SIGNOFF FAIL: the faults check could not apply `tests/faults/model_setup_halved.patch` (1 of 1 hunk failed), and `make runtimes` failed on four runs with no profile (standby at ff_hot and its fault's run, lone1 at ff_hot and sf_hot); every row and the other five faults were as before (spec 39 of 40, the 40th the listed miss ra_setup_inside_fails) | the table written again by `make model-table` (model/timing.py) no longer names a row in its setup and hold lines' comments, which were the patch's context; the standby and lone1 decks were the only ngspice decks without `rusage all` | the patch's context follows the table (the patched model still fails model_tb, 3 failures, `make model-tb` on a patched copy); both decks end on `rusage all`, a print after every measurement |
| 53 | Cell (vmin bench, stretch row vmin_1v35, extracted column of db71319): at 1.35 V, 25 of 200 samples failed at fs_cold (samples 6 and 185 twice) and 2 of 200 at ss_cold (6 and 185), none at tt, ff_hot and sf_hot (`signoff sim signoff/bidport.toml vmin --corner fs_cold` and `ss_cold`, 2026-12-25). Taken apart by running each failing sample's deck again with A, B and VSL saved every 50 ps: in fs_cold 6 and 185 B was still at 0.84 and 0.88 V when W1 ended (20.5 ns) and 0.68 and 0.74 V when WWL fell (24.2 ns), and the cell went back to '0' (write and read failed); in the other 25 B had fallen far enough for the read of '1' to be right, but A was 0.45 to 0.67 V at 29 ns, under vdd/2, the cell near its metastable point (fs_cold 159: A 505 mV and B 549 mV from 25 to 40 ns). The write time (WWL's 50 % to B's fall through vdd/2) over the 200 samples: fs_cold mean 6.57 ns, sigma 1.74 ns, 97th percentile 10.2 ns, against the 9.4 ns from WWL's rise to W1's end; ss_cold mean 5.07 ns, largest 9.66 ns | time, not the DC margin: A creeps up MA's subthreshold tail (fs_cold 6: 516 mV at 13 ns, 566 mV at W1's end, VSL 503 mV), some tens of mV above INV2's trip, so INV2 is overdriven weakly and B falls at about 80 mV a ns. What ends the write: W1's end grounds VSL (A drops some 20 mV through MN1), then WWL's fall takes MA away and couples A down 50 to 60 mV, and MP1 (gate B, long) must finish alone from wherever B is. Sizes tried one at a time in trial runs of the 400 samples (the extracted netlist of db71319 with each size rewritten in all 16 cells, 2026-12-25; failing samples fs_cold and ss_cold, write time's mean and largest at fs_cold): as drawn 25 and 2, 6.57 and over 9.4 ns; MA 0.85 um 13 and 1; MA 1.0 um 2 and 0, 5.50 and 9.82 ns; MA 1.2 um 0 and 0, 4.49 and 7.52 ns; MA 1.6 um 0 and 0, 3.49 and 5.43 ns; MN2 2 x 2.5 um 13 and 1; MN2 2 x 1 um 127 and 47; MP2 L 1.0 um 28 and 2 (INV2's trip 34 mV lower in a DC run at fs, 0 C, but the write slower: A carries the longer gate); MP1 L 0.5 um 6 and 0; MN1 0.42 um 23 and 2; the diode MD L 1.0 um 26 and 2. MA's width moves the write most: it sets how fast and how far A climbs | MA re-centred (entries 54 and 55) |
| 54 | Cell, attempt 1 of 3 (vmin_1v35): MA as two 0.8/0.15 fingers (1.6 um) on the fingered schematic, the rest as drawn: at 1.35 V no sample failed at any corner (1,000 samples); at 1.5 V write_1_over_0 2.21 ns worst (2.94 ns before, CI of c5a6492), write_unassisted_fails 200 of 200 samples failing, write_0_over_1 and the write pattern met, write_margin 151.4 mV (121.2 mV before), hold_margin_mean at least 382.0 mV and sigma at most 5.78 mV, every write_bound_* row met (least slack 5.3 ps, write_bound_t_write1 at ff_hot, 0 C), one_phase_lift_collapse 52.4 mV (`signoff sim signoff/bidport.toml vmin write hnm write_twin write_1phase --schematic` in a copy of the tree, 2026-12-25). Not taken: it cannot be drawn in the cell's 7.20 x 3.08 um | the cell's nfet row has no room for a third separate diffusion; joined in one diffusion (A, MAa, WBL, MAb, A, MN1, VSL), MN1's 0.55 um gate sits beside the 0.8 um strip that it shares with MAb, and its poly's end would touch that diffusion (poly spacing to diffusion, 0.075 um) | MN1 at the fingers' height (entry 55) |
| 55 | Cell, attempt 2 of 3 (vmin_1v35): MA as two 0.8/0.15 fingers and MN1 0.8/0.15, the three in one diffusion (drawn: DRC and LVS clean, the cell still 7.20 x 3.08 um). On the fingered schematic no sample failed at 1.35 V at any corner (1,000), and at 1.5 V every bound held (write_1_over_0 2.30 ns, write_margin 145.5 mV, hold_margin_mean at least 382.4 mV, sigma at most 5.73 mV, least write_bound_* slack 5.6 ps). On the extracted column 2 of 200 samples failed at fs_cold (7 and 144: A 630 and 602 mV at 29 ns, B through vdd/2 8.6 and 8.8 ns after WWL's rise), none at the other corners; the write time at fs_cold: mean 4.82 ns, largest 8.78 ns (`signoff sim signoff/bidport.toml vmin write hnm write_twin write_1phase lone1`, with and without `--schematic`, in a copy of the tree, 2026-12-25) | the trial runs of entry 53 wrote MA as one 1.6 um device, and the kit's nfet_01v8 gives a narrow device much less current a um: at the plateau's bias (fs, 0 C, Vgs 0.77 V, Vsb 0.58 V; DC run of one device) 0.28 uA/um at W = 0.8 um, 0.33 at 1.0, 0.43 at 1.2 and 0.57 at 1.6 um, so two 0.8 um fingers give half the current of one 1.6 um device; and the drawn wiring loads A (2.04 fF) and B (2.78 fF) | the fingers as tall as the nwell allows, 0.85 um, and a shorter MP1 (entry 56; trial runs on this extraction with those sizes: none of 400 failed, fs_cold mean 4.52 ns, largest 7.99 ns). A single wide MA drawn on its side (1.6 um: largest 5.4 ns in the trial runs) does not fit the 7.20 um pitch with its gate contact; it was not drawn |
| 56 | Cell, attempt 3 of 3, taken (vmin_1v35): MA as two 0.85/0.15 fingers (1.7 um), MN1 0.85/0.15 in the same diffusion, MP1 0.42/0.5 in place of 0.42/1; the cell stays 7.20 x 3.08 um (the A and B buses moved up 0.04 um over the taller fingers). At 1.35 V no sample fails: 0 of 400 on the fingered schematic (fs_cold and ss_cold), 0 of 1,000 on the extracted column at all five corners; the write time on the extracted column at fs_cold: mean 4.44 ns, sigma 0.94 ns, 97th percentile 6.12 ns, largest 8.51 ns (one sample; W1 ends 9.4 ns after WWL's rise), at ss_cold mean 3.51 ns and largest 6.44 ns. Write deck at fs_cold, 0 C, 1.35 V, nominal: plateau 648 mV, INV2's trip 507 mV, DC margin 141 mV, '1' written in 4.56 ns (627 mV, 512 mV, 115 mV and 6.23 ns before). At 1.5 V: write_1_over_0 2.11 ns worst (fs_cold, 0 C, sample 143), write_unassisted_fails 200 of 200, write_0_over_1 0 of 2,000, write_margin 149.4 mV, hold_margin_mean at least 380.2 mV, sigma at most 5.72 mV, write_bound_* least slack 4.6 ps (t_write1) and 1.38 ps (t_write0), one_phase_lift_collapse 55.5 mV, lone_one_margin 927.3 mV (`signoff sim signoff/bidport.toml vmin write hnm write_twin write_1phase lone1` and `vmin --schematic --corner fs_cold,ss_cold` in a copy of the tree, 2026-12-25) | | the cell as drawn; the whole sign-off in CI (README, Results) |
| 57 | Sign-off time: CI's run of 1974be6 (issue 15's cell) took 46.2 minutes of `.ci/run` against the 45 on 8 cores, and 295.4 of its 300 core-minutes (`make runtimes`); CI's run of c5a6492 had taken 44.2 minutes and 288.3 core-minutes | the cell's second MA finger: 16 more transistors a column, 4,240 in the macro in place of 3,984, and a whole-macro run costs its time points times its devices (the macro bench 82.2 core-minutes against 78.0, at 10,996 time points a run against 10,944); with a run-to-run spread of some 6 % between CI runs (c5a6492 and 3376db2, the same runs: 288.3 and 272.2 core-minutes), the 45 minutes held by 0.8 before had no room for it | not fixed: listed in `signoff/pending` (signoff_wall_time) with the cuts not yet tried |
| 58 | Plots (own fault, `make plots`): the read plot stopped with `signoff sim ... read --corner tt` exiting 1, and the script took the first prepared deck it found, of three (the plain read and the two with RA's lead of the ra_setup rows) | `signoff sim` exits 1 where a row held at another corner is forced to tt and misses (ra_setup_inside_fails); the script asked for the exit status, and for any deck | `docs/plots.py` takes the prepared decks whatever the exit status and plots the one plain run at tt, 1.5 V, 27 C, failing unless there is exactly one |
| 59 | Layout (bp_core, Magic's full DRC of the first assembly, 2026-12-26): 270 li.3 errors (local interconnect spacing under 0.17 um), two at each of the 15 junctions between abutted columns on each of the 9 VSS rails | bp_cell's ptap li stops 0.04 um short of each side edge, so two abutted columns leave 0.08 um between their li; the column alone is clean, and no check had abutted it | `layout/bp_core.tcl` closes each gap with li on every VSS rail (the same net); Magic's full rules and the kit's KLayout deck then find nothing in the core. The column could take its ptap li to its edges instead |
| 60 | Bench (write_twin, design-review finding 24): with the drawn bp_wldrv's extraction in both halves, write_bound_guard was missed at ff_hot, 85 C, 1.5 V: the sampled deck's guard (WWL below 0.45 V to WBL0 rising) 0.379 ns against the macro's 0.374 ns, slack -4.8 ps (0.6 ps at ff_hot, 0 C; 22.6 ps with the schematic driver in the same tree, `--schematic`) | the drawn driver's own wiring: some 1.25 fF on each EN input (to G, P, the rails and WLB) and 2.5 fF on WLB. Sixteen EN inputs slow the macro's WEN, whose fall lifts WLB through the one 0.84 um PMOS of EN, so the macro's WWL reached 0.45 V 75 ps later than on the schematic driver; the bounded EN falls in 10 ps on all three inputs, and its WWL only 20 ps later | the bounded EN falls at 12.90 ns in place of 12.85 (`benches/write_phases.inc`); every write_bound_* row met at the ten conditions, least slacks: guard 44.8 ps (ff_hot, 85 C), '0' window 0.511 ns (ss_cold, 0 C; 0.561 ns at 12.85), W1 overlap 0.728 ns, WWL rise 4.1 ps (ss_cold, 0 C), WWL fall 26.9 ps (fs_cold, 85 C), '1' write 8.87 ps (sf_hot, 0 C), '0' write 1.36 ps (ff_hot, 85 C) (`signoff sim signoff/bidport.toml write_twin -j 3`, 2026-12-26) |
| 61 | Predecoder (bp_predec alone at its loads, predec bench, 2026-12-26): as split from bp_dec4to16 (same devices), an unselected output rose to 334 mV at tt on the first drawing's extraction and to 330 mV at ff_hot on the schematic (row predec_glitch, at most 200 mV); G2 and P2 at the step from code 3 to 0, both bits falling | a true bit falls at once while the other bit's complement rises one inverter later: for that long both NOR2 inputs are low. In P2 and G2 the complement's PMOS sat next to VDD, already on, so the stack's middle node stood at VDD and dumped its charge into the output as the true bit's PMOS opened | in every NOR2 the complement's PMOS next to the output (P2, G2 swapped): 121 to 144 mV worst on the schematic at ff_hot and sf_hot; the inverters' PMOS 1.68 um in place of 0.84 (a complement rises sooner): 73 mV (`signoff sim` of the bench at the five corners on schematic variants) |
| 62 | Predecoder, delay (same runs): drawn with the fixes of entry 61 and 1.68 um NOR2 PMOS, the extracted predecoder took 0.92 ns at ss_cold against the 0.898 ns that bp_ctrl allows from the registered write address to WEN's rise (0.444 ns against 0.490 at tt, 0.348 against 0.383 at ff_hot); the schematic had taken 0.78 ns | the drawn outputs' wiring and the strip's bus line (some 11 fF a line, 3.4 fF of it to each neighbour and 5.5 fF from P0 to EN) on the NOR2's series hvt PMOS; the slowest step is the complement's fall (inverter NMOS 0.42 um) then the NOR2's rise | NOR2 PMOS 2.52 um (the pfet row 2.52 um high, the channel's tracks at 0.34 um pitch to keep the block under the rows): 0.712 ns at ss_cold, but the unselected peak rose to 164 mV at ff_hot (extracted); the inverters' PMOS then 2.52 um: 0.726, 0.364, 0.291, 0.519, 0.330 ns at ss_cold, tt, ff_hot, fs_cold, sf_hot (slack 0.17, 0.13, 0.09, 0.16, 0.12 ns) and 110.9 mV worst peak (`signoff run signoff/bp_predec.toml`) |
| 63 | Macro timing on the drawn decoders (the strip's extraction in every macro bench, 2026-12-26): model_table_drift 2.2 to 11.1 % against its 2 % (`signoff sim signoff/bidport.toml model --at blocks_only=1`), and setuphold_check 2 cycles failed at ss_cold, 1.5 V (RA at its 0.5 ns setup and 0.1 ns beyond: the read word line 148 and 242 ps late against 50 ps; `signoff sim signoff/bidport.toml setuphold_check --corner ss_cold --at vdd=1.5`) | the drawn strip is slower than its schematic: CLK to RWL15 at ss_cold, 1.5 V, 0 C 1.20 ns against 0.89 ns on the schematic decoders (the block run of the tree before, d018d79), and on the drawn strip CLK to REN is 0.75 ns with a 0.62 ns rise (the strip's EN wire, some 27 fF, and 16 drivers' EN inputs with their own wiring on REN); a late RA reaches the predecode outputs later against REN (not taken apart further) | the table written again from block runs on the drawn decoders (`make model-table`): drift 0 at the five corners by construction, t_access at ss_cold, 1.5 V 3.11 ns in place of 2.77; the sweep run again (`make setuphold-sweep`): RA's setup 1.0 ns in place of 0.5, and the ra rows at 1.0 and 0.8 ns; the check then met at ss_cold, fs_cold and sf_hot, 1.5 V. The core's and the driver's rows take the slower REN (0.63 ns rise, bounds 1.75 and 0.55 ns). Left open: bp_ctrl's REN and RA drive could be sized for the drawn load |
| 64 | Power (locked power_50mhz, CI's run of 8c9ee55, the strip extracted in the power bench): 414.6 uW at tt, 1.8 V, 27 C against the 400 uW limit (382.8 uW on the schematic decoders, CI's run of 44395be) | the drawn decoders switch some 200 fF more a cycle (0.64 pJ at 1.8 V): both enables pulse every cycle, each strip's EN with some 27 fF of bus wire and 16 drivers' EN inputs with their own wiring, the predecode lines with some 11 fF of bus wire each, and the predecoder's input inverters and NOR2 with 2.52 um PMOS for its glitch and delay rows (entries 61 and 62); how the 31.8 uW divide was not run | not fixed: listed in `signoff/pending` (bidport:spec:power_50mhz) with the candidates, the strip's EN and bus wire and the predecoder's sizes against its glitch row |
