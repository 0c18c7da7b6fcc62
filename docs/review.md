# Review table

The project's table of review findings: each finding of the design review of the plan
(findings 0 to 24, the design review's own numbers) and each case of the second review
(cases R2-1 and R2-2), with the run or test that shows it handled and its status.
"signoff run" is `make test` (the whole `signoff run signoff/bidport.toml`, as CI runs it);
a figure names its run. Status words: **shown** (the run exists and its result is
as the fix needs), **open** (the run exists and is not met yet; the row is in
`signoff/pending`), **later** (the part is not built yet; its rows are in `signoff/pending`).

## Design review of the plan

| # | finding | run or test | result | status |
|---|---|---|---|---|
| 0 | Single-phase lift collapses | `benches/write_1phase.sp` (same row, lift on for the whole write, 15 zeros written) against `benches/write.sp` (two phases, the other 15 cells holding '1') | see the figures below this table | shown |
| 1 | The kit's sf and fs are swapped from their names | `benches/devices.sp` at every corner (`docs/devices.md`); write and hnm rows at fs_cold and sf_hot in signoff run | fs_cold: nfet 764 mV, pfet 693 mV (slow N, fast P); sf_hot: nfet 576 mV, pfet 690 mV (fast N, slow P) | shown |
| 2 | The '0' write in W2 was never held over mismatch | write bench cycle 2 (`failed0`, `t_write0_ns`), locked row write_0_over_1 (200 samples, every corner, 0 and 85 C); W2's width printed (`w2_width_ns`) | tt, 1.5 V, 27 C, nominal: t_write0 0.73 ns, W2 4.18 ns as `w2_width_ns` reads it (`signoff sim ... write --corner tt --samples 0 --at vdd=1.5 --at temp=27`); every corner, 0 and 85 C, 200 samples each: failed0 = 0 in all 2,000 (signoff run of 2026-12-24) | shown on the schematic |
| 3 | The write bench could pass a write that the macro fails | write bench driven by the macro's own bp_ctrl, write bp_dec4to16 and bp_dio (`benches/write_drive.inc`), judged after WWL falls, 99 ns when B never crosses, `assist = 0` holds W1 low at the source control; `[[fault]] srcctl_diode_short` (`tests/faults/srcctl_diode_short.patch`) | signoff run of 2026-12-24, check faults: the fault is caught (2 of 2 faults). The same run showed that a failed cycle 1 voided the run instead of failing it (write_unassisted_fails: 200 of 200 runs gave no value); after the fix of `docs/failures.md` entry 8, fs_cold, assist = 0, 200 samples: 200 fail with a value (`signoff sim ... write --corner fs_cold --at vdd=1.5 --at assist=0`) | shown |
| 4 | INV2's trip has a window | write bench prints `plateau_mv`, `trip_mv`, `margin_mv`; project row write_margin (>= 100 mV, worst of 200 samples, fs_cold, 1.5 V, 0 C) | tt, 1.5 V, 27 C, nominal: plateau 757 mV, trip 488 mV, margin 269 mV; fs_cold, 1.5 V, 0 C, nominal: margin 192 mV (both `signoff sim signoff/bidport.toml write --samples 0`); fs_cold, worst of 200 samples: 110 mV (sample 187; signoff run of 2026-12-24) | shown on the schematic |
| 5 | Write and hold were never run slow and hot | the locked rows write_1_over_0, write_0_over_1 and hold_margin_* at 0 and 85 C on every corner, on the schematic cell (the locked write rows name the schematic); on the extraction: the column bench (`signoff/bp_column.toml`) writes all 16 drawn cells through the ports at every corner, 1.5 V, 0 and 85 C, and reads them back; the macro bench writes and reads every word at every corner | signoff run of 2026-12-24, on the schematic: write_1_over_0 worst 2.48 ns (fs_cold, 0 C, sample 187), write_0_over_1 0 samples wrong, hold_margin_mean worst 385 mV (sf_hot, 85 C). Extracted column (`signoff run signoff/bp_column.toml`, 2026-12-24): column_pattern 0 cells wrong at all five corners and both temperatures, the farthest cell's read RWL to SO worst 0.94 ns (ss_cold, 85 C; limit 1.2 ns). The write deck's wire loads now come from the extraction (WBL 26.8 fF, VSL 35.8 fF, WWL 34.3 fF, W1 73.8 fF; `benches/write_row.inc`, `write_drive.inc`): write_1_over_0 worst 2.94 ns at fs_cold, 0 C (sample 117; 2.28 ns with the former guesses), write_0_over_1 0 wrong, hold_margin_mean worst 382 mV (CI's run of 2026-12-25, commit 8762e9e). The cell under test itself stays the schematic cell: with the drawn cell's own wiring on A, B and R (1.96, 2.83 and 0.44 fF from the extraction) added in a trial run of sample 117 the write took 3.49 ns (fs_cold) and 3.08 ns (ss_cold), within the 5 ns limit | shown; the locked write rows on the schematic cell as they name it |
| 6 | Q goes to all ones after every CLK rise | LAT open only in read cycles (bp_ctrl); read bench prints `t_q_min_ns`; project row q_hold_time (ff_hot, 1.95 V); ctrl bench checks that Q and LAT hold in idle cycles; the timed model drives X from t_q_min to t_access and holds Q otherwise, and model_tb checks read, idle, read | tt, 1.5 V: t_q_min 0.92 ns; ctrl bench at tt: Q peak 0.14 mV in an idle cycle after a '0' read, LAT peak 0.83 mV in idle cycles; ff_hot, 1.95 V: 0.5 ns (signoff run of 2026-12-24). model_tb (`make model-tb`): both reads give their words and Q, sampled every 50 ps through the idle cycle, never moves; Q's X window at 1.5, 1.65, 1.8 and 1.95 V (16 checks); 0 of 70 checks fail. The model's t_q_min is 2 to 6 % earlier than the macro's at every corner (model bench, `signoff sim signoff/bidport.toml model`, all five corners), the safe side for a hold. model_tb compares against the model's table, not a macro trace | shown |
| 7 | W2's falling WBLs couple into RBL while LAT is open | LAT closes before W2 pulls any WBL low (ctrl bench `t_lat_close_to_wbl_ns`); read bench reads word 15 with an opposite-data write to another word in the same cycle, on the extracted column: the drawn WBL and RBL (metal 2) run 4 um apart with the grounded VSS line between them | ctrl bench at tt: LAT closes 0.76 ns before the first WBL falls. Extraction of bp_column (`signoff run signoff/bp_column.toml`, pex): WBL to RBL 0 fF (the schematic had guessed 4 fF); RBL's wiring 17.6 fF, of which 5.2 fF to VDD, 2.4 fF to VSS, 0.26 fF to each RWL. Read bench on the extracted column: 0 words wrong at ss_cold, 1.5 V, 0 and 85 C, access 2.70 and 2.52 ns (`signoff sim signoff/bidport.toml read --corner ss_cold --at vdd=1.5 --at temp=0,85`); CI's sign-off run of 2026-12-25 (commit 8762e9e): 0 words wrong at every corner, 0 and 85 C, access worst 2.67 ns (ss_cold, 0 C) | shown on the extracted column |
| 8 | The function bench could not see a disturbed word, and WEN could glitch | WEN and REN rise after the address settles (bp_ctrl's t_en); macro bench reads every word after writes to the others and prints word-line peaks; project rows wwl_glitch and rwl_glitch (<= 200 mV) | macro at tt, 1.8 V: 0 of 48 reads wrong, WWL peak 4.4 mV, RWL peak 3.6 mV; every corner (signoff run of 2026-12-24): 0 words wrong, WWL peak at most 7.9 mV and RWL 6.5 mV (sf_hot). On the extracted column (every macro bench since the column is drawn) the peaks are some ten times higher: macro at tt, 1.8 V, 0 of 48 reads wrong, WWL peak 48.4 mV, RWL peak 53.6 mV (`signoff sim signoff/bidport.toml macro --corner tt`, trtol = 1; 48.4 and 54.9 mV at trtol = 3): the drawn lines couple, each column adding 0.57 fF between a row's RWL and WWL (adjacent metal 3 tracks) and 0.56 fF between the WWLs of two rows that face each other across a VSS rail; still under half the 200 mV limit. CI's sign-off run of 2026-12-25 (commit 8762e9e), every corner at trtol = 3: 0 words wrong, WWL peak at most 64.7 mV and RWL 75.0 mV (sf_hot) Issue 14 cut the pattern to 35 cycles (`benches/stimulus.py`, macro): the inverse written to every word and the checkerboard back, each read finding data written two cycles or more before with a write to another word between (34 cycles is the least for that, and the 35th reads the last words written), each row read once while the row whose write word line faces it is written. CI's run of c5a6492, every corner: 0 of 35 reads wrong, WWL peak at most 65.9 mV and RWL 74.5 mV (sf_hot); tt 56.1 and 60.5 mV | shown on the extracted column |
| 9 | Standby and lone '1' depend on data that nobody set | standby bench: all zeros by `.ic` (no `uic`), all ones written through the ports, pattern check; lone1: 15 zeros and a '1' written through the ports, pattern check; `[[fault]] standby_skip_writes` (`tests/faults/standby_skip_writes.patch`) | standby at ff_hot 1.95 V: 0 cells wrong; lone1 at ff_hot and sf_hot: 0 cells wrong; the fault is caught (signoff run of 2026-12-24, check faults) | shown |
| 10 | Off PMOS leakage can break 6 uA on its own | `benches/devices.sp` at ff_hot (pfet_01v8 49 nA/um at L = 0.15, 0.0027 nA/um at L = 1); long cell PMOS; hvt PMOS in the decoders; standby of the periphery alone in the ctrl bench | standby of the whole macro at ff_hot, 1.95 V: all zeros 1.00 uA, all ones 0.033 uA (`signoff sim ... standby --corner ff_hot --samples 0 --at vdd=1.95`; before the window fixes of `docs/failures.md` entries 5 and 9 the windows read all zeros 1.50 uA and all ones 0.046 uA); periphery (bp_ctrl, two decoders, one bp_dio) at tt: 0.009 uA  With MN2 folded as two 2 um fingers (finding 15): all zeros 2.65 uA, all ones 0.034 uA (`make stepcheck-standby`) | shown |
| 11 | The self-test's overlapped schedule misses neighbour coupling faults | `rtl/bp_bist.sv`: each read and each write of an element in its own cycle, no read in a cycle that writes; its bench `tests/bist_tb.sv` (`make bist`, row bist_function) plants idempotent up and down and inversion coupling on 5 to 6, 6 to 5 and 2 to 13 (one column) and checks each report's word and bit, and counts any read of k - 1, k or k + 1 at an edge that writes k; planted fault `tests/faults/bist_overlap.patch` (the next address read in the cycle that writes k) | `make -s bist`: 750 checks, failures = 0, each of the nine coupling faults reported with the victim's word and bit at ss_cold 1.5 V and ff_hot 1.95 V, outputs at the budget's earliest and latest clock to output; with the patch applied in a clone, `signoff sim signoff/bidport.toml bist`: failures = 184, row bist_function missed; the idempotent faults 5 to 6 and 6 to 5 end with fail 0 in all four harnesses, the far pair is still found | shown |
| 12 | The model's X voltage and timing were tied to nothing | VMIN_WRITE = 1.5 V in the model, the lowest supply of the locked mismatch write rows, which `tests/model_limits.py` reads from the configuration for model_tb; the table at 1.5 V and at each corner's supply from the model bench's block runs (`model/timing.py`); the reference a fresh macro read run (model bench) | model_tb: a write at 1.49 V reads back X, one at 1.5 V its data; a read at 1.49 V gives X; the planted `tests/faults/model_vmin_low.patch` (VMIN_WRITE 50 mV low) makes model_tb count 2 failures (run on a patched copy, `make model-tb`). Access against the fresh macro read, both supplies, all five corners: worst 2.46 % (fs_cold, 1.5 V; `signoff sim signoff/bidport.toml model`, 2026-12-25) | shown |
| 13 | Sign-off run time was not budgeted | `make runtimes` after the sign-off in CI (`make test`) prints each run's time from the sign-off's run folders, every bench's sum and the core time; README's Run time gives them with the whole run's wall time. `make timing` (two samples of each sampled bench and one macro run, one core each) made the first projection and is no longer part of CI | see README, "Run time" | shown |
| 14 | The bounds on the sampled write deck's ideal phases do not bound the '0' write's real window | the sampled write deck (`benches/write.sp`) on bounded sources (`benches/write_phases.inc`); its nominal twin `benches/write_twin.sp` (the macro's bp_ctrl, write decoder and bp_dio beside the same bounded sources, one run) prints W1's overlap with WWL, the '0' window (WBL0 through vdd/2 to WWL through 0.45 V), the guard (WWL through 0.45 V to WBL0 rising) and WWL's 10-90 % edges by the same probes (`benches/write_intervals.inc`); project rows write_bound_w1_overlap, write_bound_w0_window, write_bound_guard, write_bound_wwl_rise, write_bound_wwl_fall (slack >= 0: macro's interval less the bounded one, or the reverse for the rising edge) | twin at 5 corners, 1.5 V, 0 and 85 C (`signoff sim signoff/bidport.toml write_twin -j 4`, fingered cell): least slacks W1 overlap 0.55 ns (ss_cold, 0 C: macro 8.86, bounded 8.30 ns), '0' window 0.17 ns (ss_cold, 0 C: 2.32 against 2.15 ns), guard 0.15 ns (ff_hot, 85 C: 0.43 against 0.29 ns), WWL rise 4.0 ps and fall 0.2 ps (ff_hot, 0 C; the same bp_wldrv in both halves). The sampled deck's own intervals, nominal, every corner, 0 and 85 C (`signoff sim signoff/bidport.toml write hnm vmin -j 8`): W1 overlap 8.35 to 8.41 ns, '0' window 2.06 to 2.17 ns, guard 0.28 to 0.33 ns, WWL rise 0.19 to 0.30 ns, fall 0.11 to 0.15 ns. The first bounded sources were kinder than the macro (`docs/failures.md` entry 11). With the drawn column's wire loads in the fixture (`docs/failures.md` entries 24 and 25) the bounded drive wrote '1' over '0' up to 15 ps faster than the macro's while every interval row was met, so the write times are bounded too: project rows write_bound_t_write1 and write_bound_t_write0 (the bounded write no shorter than the macro's), each drive of the twin on its own supply, the bounded W1 along the lower envelope of the macro's W1, WEN on all three inputs of the bounded word-line driver rising in 1.2 ns, and a 0.15 mA sink for the control's supply current. Twin at 5 corners, 1.5 V, 0 and 85 C (`signoff sim signoff/bidport.toml write_twin --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 --at vdd=1.5 --at temp=0,85`): least slacks W1 overlap 0.985 ns (ss_cold, 0 C), '0' window 0.385 ns (ss_cold, 0 C), guard 0.028 ns (ff_hot, 85 C), WWL rise 6.08 ps (sf_hot, 0 C), fall 22.6 ps (fs_cold, 85 C), '1' write 10.3 ps (ff_hot, 0 C), '0' write 1.45 ps (ff_hot, 85 C); the same least slacks in CI's run of 2026-12-25 (commit 8762e9e). Not bounded: the sampled deck's own 1 ns largest step reads its nominal '1' write 28 to 69 ps long (the unkind side) and its '0' write 21 ps short against its 0.01 ns twin; no row takes the '0' write's time (write_0_over_1 counts failures), and its window has 0.385 ns of slack at least | shown on the schematic cell with the drawn loads; the '0' write's time step open as said |
| 15 | MN2 folded into narrow fingers raises INV2's trip, and no row sees it | MN2 drawn as two 2 um fingers either side of a shared drain, one instance a finger in `cells/bp_cell.spice` (every other cell device is one finger); write, write_margin, hnm and vmin rerun on that cell | fs_cold, 1.5 V, 0 C, nominal: trip 554 mV unfolded, 564 mV folded; plateau 746 mV in both; margin 192 mV unfolded, 182 mV folded. Worst of 200 samples on the new write deck: 141.4 mV unfolded, 121.6 mV folded (sample 140 in both; mean 190.5 and 181.8 mV, sigma 25.4 and 25.7 mV), against 110.5 mV (sample 187) on the old deck and unfolded cell, whose deck had other instances and so other draws; no re-centring (limit 100 mV). On the folded cell, all rows of write, hnm and vmin (`signoff sim signoff/bidport.toml write hnm vmin -j 8`): write_1_over_0 worst 2.28 ns (fs_cold, 0 C, sample 117), write_0_over_1 0 wrong, hold_margin_mean worst 382 mV (sf_hot, 85 C), sigma worst 6.2 mV, mean - 4 sigma worst 359 mV; vmin_1v35 (stretch) 3 samples failing at fs_cold, 1.35 V (samples 15, 122 and 168; the unfolded cell failed in sample 122 only in CI's run of 2026-12-24, and a cell with another instance count draws its mismatch otherwise). Standby of the whole macro at ff_hot, 1.95 V: all zeros 2.65 uA folded against 1.00 uA unfolded (limit 6 uA): the kit's 2 um bin leaks 2.6 nA/um off against 0.9 for 4 um (`make stepcheck-standby`; `cells/bp_cell.spice`). LVS of the drawn column (`signoff run signoff/bp_column.toml`, 2026-12-24): 140 devices and 56 ports match; every device is drawn one finger at a time with the schematic's finger width (`layout/bp_column.tcl`), and the extraction holds 32 nfet_01v8_lvt of w = 2, l = 0.15 (two a cell, ad 0.29 and as 0.58 as in the schematic) and no other width of MN2. LVS alone would pass a 4 um MN2 too (it merges parallel devices), so the extraction's device list is what shows the fingers. Issue 15 folded MA too, as two 0.85 um fingers on one WBL strip, with the schematic one instance a finger; the same rows ran on that cell before and after drawing it (`docs/failures.md`, entries 54 to 56) | shown |
| 16 | Setup and hold judged by what the registers captured misses the read port's real failure | the setup and hold bench (`benches/setuphold.sp`, written by `benches/setuphold_deck.py`): bp_ctrl, both decoders, the extracted bp_column and its bp_dio at the macro's loads, each input's edge stepped over successive cycles in both directions, judged by word-line peaks, the selected word line's 50 % point within 50 ps of its time with early inputs, RBL against the sense trip, the data written and read, LAT and Q in cycles without a read; rows setup_* and hold_* at every corner, 1.5 and 1.95 V; the confirming macro read runs at ss_cold, 1.5 V (rows ra_setup_confirm, ra_setup_inside_fails) | worst of the ten runs (`signoff sim signoff/bidport.toml setuphold`, commit beb3832): setup/hold of D 0.2/0.1, WA 0/0.3, WE 0/0.3, RA 0.5/0.1, RE 0.3/0.1 ns, RA's setup set by the selected read word line more than 50 ps late at ss_cold, 1.5 V; pattern check 0 at all ten. The read bench with RA 0.5 ns before CLK reads every word right (t_access 2.68 ns); with RA 0.3 ns before it (0.2 ns inside) also right, 0.15 ns slower (2.83 ns); the data fail only from 0.1 ns (3 of 5 reads wrong; 0.2 ns: right, 3.22 ns). The setup and hold bench itself, whose RA moves all four bits between rows 0 and 15, reads the '1' row right at 0.3 and 0.2 ns too (RBL stays at 1.496 V; only the word line's time fails, 153 and 257 ps late) and fails its data from 0.1 ns (ss_cold, 1.5 V). Its forced time points were then spaced 40 ps in place of 20 ps (`docs/failures.md` entry 41; 39 % fewer time points): at all ten runs every figure was the same but one, D's hold at sf_hot, 1.5 V (0.1 to 0 ns: D changing at CLK's edge itself, before the forced window), and each row's worst figure is unchanged (`signoff sim signoff/bidport.toml setuphold`, 2026-12-25). Issue 14 took the sweep out of the sign-off (`make setuphold-sweep`, which writes `model/setuphold_figures.csv` with the figures above) and put in its place the setup and hold check (`benches/setuphold_deck.py check`, row setuphold_check): each input, both directions, changing exactly at the model's setup and 0.1 ns earlier and exactly at its hold and 0.1 ns later, by the same criteria, 40 cycles: 0 failures and 0 pattern errors at all ten conditions (CI's run of c5a6492); with RA's tested setup 0.2 ns nearer CLK (`--at setup_in_ra=0.2`, ss_cold, 1.5 V) it counts 2 failures, the read word line late | open: ra_setup_inside_fails missed, listed in `signoff/pending` with three recorded attempts |
| 17 | Icarus does not run `$setup`/`$hold` | the timed model's behavioural checks: each input's last change kept, compared with the setup at CLK rising and the hold after it, the captured value made X; model_tb's cases at each input's setup and hold plus and minus 20 ps, placed from the rows' figures (not from the table), every expected value checked with `$isunknown` | model_tb: 29 setup and hold checks of D, WA, WE, RA and RE, 0 fail (70 checks in all); the planted `tests/faults/model_setup_halved.patch` (SETUP_RA 0.5 to 0.25 ns in the generated table) makes model_tb count 3 failures (run on a patched copy). The self-test's bench (`tests/bist_tb.sv`, `make bist`) delays the controller's macro-facing outputs by the earliest and by the latest clock to output that the flow holds them to (`flow/io_budget.py`: the hold rows' maxima; the period less the setup rows' maxima) and counts any X on a compared Q as a failure, so that an X which the controller's compare would take as a match still fails: 750 checks, 0 fail (`signoff sim signoff/bidport.toml bist`). Its first runs counted up to 400 of 400 reads X with outputs exactly at the budget's edges: the model's checks compared `$realtime` differences by rounding, and now allow half a 1 ps tick (`docs/failures.md` entry 36); 1 ps outside the window every compared read is X (256 failures), 1 ps inside none | shown |
| 18 | The model row tests a freshly generated table, not the committed one | the model bench (`benches/model_bench.py`): block runs at the corner at 1.5 V and the corner's supply, the committed table's drift from them (row model_table_drift, at most 2 %, every corner, the block runs alone), then the committed model in Icarus against a fresh macro read run at both supplies (model_access_error, the worse of the two) | drift 0 % at all five corners; access error 1.8 % (tt), 2.2 % (ss_cold), 2.5 % (ff_hot), 2.5 % (fs_cold), 1.7 % (sf_hot), the model 1 to 2.5 % earlier than the macro everywhere (`signoff sim signoff/bidport.toml model`, 2026-12-25). The planted `tests/faults/read_path_slip.patch` (bp_dio's output buffer inv_1) moved the fresh entries 14.4 % from the committed table at ss_cold (t_q_min 1.106 to 1.291 ns). Since issue 14 (findings 22 and 23) the block runs give three supplies (1.5 V, the corner's and 1.95 V), each entry taken with the table's 6 % guard, fresh entries too before the drift is taken, and the fresh macro read is the reference read (`benches/model_read.sp`): CI's run of c5a6492: drift at most 0.009 % (sf_hot); model_access_error 3.7 to 4.9 % (tt, 1.8 V: 1.426 against 1.36 ns), the model now later than the transistors at every corner. The planted read-path slip is still caught (model_table_drift fails on it in the same run) | shown |
| 19 | A whole-macro transient with coarse time steps can flip a latch numerically | `make stepcheck` (Makefile): each macro bench at tt and at the corner of its worst figure, at its largest step (tmax, a deck parameter) and at a quarter of it, one thread a run, on the cell with MN2 folded; the report compares every figure the deck prints (counts equal, others within 2 %). Runs of 2026-12-24 in `build/stepcheck/` | macro (tt 1.8 V; sf_hot 1.95 V, 85 C), trtol = 1, 1 against 0.25 ns: 0 of 48 words wrong at both; WWL peak 5.73 against 5.70 mV (tt), 7.19 against 7.18 mV (sf_hot); RWL peak 3.67 against 3.73 mV (tt), 4.51 against 4.57 mV (sf_hot). At the default trtol the word-line peaks moved by up to 48 % between 0.25 and 0.0625 ns (`docs/failures.md` entry 15), so the bench now runs at trtol = 1. A trial at trtol = 3 (tt, run in a copy of the tree) also agreed at 1 and 0.25 ns, with some 40 % fewer time points, but read the peaks at 6.40 and 4.30 mV, 12 to 17 % above trtol = 1: the few-mV peaks are good to about 15 %, some 25 times under their 200 mV limit. read (tt and ss_cold, 1.5 V, 0 C), 0.05 against 0.0125 ns: 0 words wrong; t_access 1.80 against 1.77 ns (tt), 2.27 against 2.27 ns (ss_cold); t_q_min 0.87 against 0.86 ns, 1.13 against 1.12 ns; at the former 0.2 ns step the access read 4 % and t_q_min 8 % long (entry 14), so its step is now 0.05 ns. power (tt, 1.8 and 1.5 V), 1 against 0.25 ns: 326.2 against 325.5 uW and 221.6 against 221.4 uW, 0 words wrong. standby (ff_hot 1.95 V, 85 C; tt 1.95 V), trtol = 1, 1 against 0.25 ns: all zeros 2.652 uA at both (ff_hot), all ones 33.68 against 33.68 nA, drift 1.36 against 1.36 %, 0 cells wrong; at the default trtol the all-ones current moved with the step (entry 16), so the bench now runs at trtol = 1 (these four runs were made by the same `signoff sim` command in a copy of the tree holding this deck). lone1 (ff_hot and tt, 1.95 V), 0.05 against 0.0125 ns: margin 938.6 against 938.6 mV (ff_hot), 1008.3 against 1004.2 mV (tt), RWL to SO 0.307 against 0.309 ns, 0 cells wrong. On the extracted column (runs of 2026-12-24, `make stepcheck-read stepcheck-lone1 STEPCHECK=build/stepcheck_ext`): read, 0.05 against 0.0125 ns: 0 words wrong; t_access 2.12 against 2.10 ns (tt, 1.5 V, 0 C), 2.70 against 2.69 ns (ss_cold, 0 C); t_q_min 0.87 against 0.86 ns, 1.13 against 1.12 ns. lone1, 0.05 against 0.0125 ns: margin 927.36 against 927.36 mV (ff_hot, 1.95 V, 85 C), 997.19 against 997.20 mV (tt, 1.95 V), RWL to SO 0.382 against 0.382 ns and 0.442 against 0.444 ns, 0 cells wrong. The read bench now ends at 110 ns (its last check is at 108 ns); these runs went to 130 ns. The column bench of `signoff/bp_column.toml`, 0.05 against 0.0125 ns, on the schematic: RWL to SO within 0.6 %, margin within 0.1 % (ss_cold and ff_hot, 1.5 and 1.95 V). Macro at trtol = 3 on the extracted column (`make stepcheck-macro STEPCHECK=build/stepcheck_t3`), 1 against 0.25 ns: tt, 1.8 V: 0 of 48 words wrong at both, WWL peak 48.35 against 48.13 mV, RWL 54.94 against 54.57 mV, 8,011 and 9,169 time points (trtol = 1: 13,888 points, 48.42 and 53.65 mV); sf_hot, 1.95 V, 85 C: 0 of 48 wrong at both, WWL peak 56.50 against 56.50 mV, RWL 67.67 against 67.67 mV, 8,229 and 9,519 time points. power on the extracted column (tt, 1.8 V; `signoff sim signoff/bidport.toml power --corner tt --at tmax=...`): at the default trtol 385.1 against 376.7 uW at 1 and 0.25 ns (2.2 %, failed: `docs/failures.md` entry 23); at trtol = 3, the bench's setting now, 372.52 against 372.56 uW, 0 words wrong (trtol = 1: 372.11 and 371.96 uW); at 1.5 V, default trtol, 253.80 against 253.79 uW. The four macro runs above still had the former 7 fF hand-added load on each word line in `cells/bp_rf16x16.spice`, taken out after them as doubled by the extraction; the sign-off's own figures are CI's (README) Since issue 14 the step check compares each changed deck against a fixed 0.1 ns step (finding 21, row below) | shown |
| 20 | The 250 core-minute budget cannot be met by the listed cuts | `make runtimes` (`tests/runtimes.py`, part of `make test`): from each deck's own run profile (`rusage all`), per bench the runs, the wall time a run, time points, iterations, transient time, peak memory, runs at once and core-minutes beside the architecture's budget line; it fails on a run with no profile. The cuts: the curves out of the sign-off (`make curves`), the setup and hold check in place of the sweep, the model's reference read (cycles 3, 4, 1, 2 of the read bench), forced time points by sines in place of breakpoints, the operating point's `.ic` on each cell's A with gmin stepping from the start, the macro pattern in 35 cycles (`docs/failures.md` entries 43 to 51) | CI's run of c5a6492 on 8 cores: 288.3 core-minutes (budget 300; aim 250): macro 78.0, write 36.8, vmin 24.1, read 34.3, model 38.6, setup and hold check 25.4, standby, power, lone1, devices, write_1phase and ctrl 18.4, write_twin 9.2, hnm 7.9, faults 15.4; over their lines: model (budget 30), the setup and hold check (12) and faults (13). `.ci/run` took 44.2 minutes (budget 45; aim 40); CI's run of 3376db2, the same runs and time points, 272.2 core-minutes and 42.0 minutes. On issue 15's cell (4,240 transistors in the macro): CI's run of 1974be6, 295.4 core-minutes and 46.2 minutes; CI's run of 44395be, with the signed model rows split by supply (11 reference reads in place of 15), 282.2 core-minutes and 44.3 minutes; with the decoders drawn and extracted (issue 16), CI's run of 14f8929, 309.5 core-minutes and 46.9 minutes, both over (in `signoff/pending`) | open: 300 and 45 met on the schematic decoders (44395be), missed since the decoders were drawn |
| 21 | Coarse steps away from the measured edges reopen finding 19 | forced windows in each changed macro deck (`benches/stimulus.py`, FORCED): sines on capacitors, gated by the windows' envelopes, hold every step inside them to 0.1 ns or less (0.05 ns across Q's edges) through their charges' truncation error, with tmax 1 ns elsewhere, in place of breakpoints (`docs/failures.md` entries 44 and 49); windows 10.2 to 18.2 ns after CLK in every cycle (LAT's fall, PCHB's turn-on, WEN's fall and W2's end at every corner from 1.5 to 1.95 V, and the check; 16.35 ns in the model's reference read, which counts latch edges outside its windows), across the word lines (macro, 0.2 to 2.8 ns) and across Q's edges (read cycles 1 to 4; the reference read's measured cycles from CLK's rise); each deck prints its largest step inside the windows (fine_step_ns; q_step_ns across the read's Q edges), held by rows forced_step_macro, forced_step_read, forced_step_read_q and forced_step_power at the runs the benches make (and forced_step_setuphold, 0.045 ns, on the setup and hold check), and the model bench fails a reference read over 0.1 or 0.05 ns. `make stepcheck` against tmax 0.1 ns with the windows kept, at tt and the worst corner, one thread a run, eight runs at once (2026-12-25, build/stepcheck of the merged tree) | macro (35 cycles), tt, 1.8 V: WWL peak 56.10 against 56.08 mV, RWL 60.46 against 60.46 mV, 0 of 35 reads wrong at both, 9,354 against 11,835 time points; sf_hot, 1.95 V, 85 C: 65.86 against 65.86 mV, 74.54 against 74.54 mV, 0 wrong, 9,459 against 11,996 points. read (the runs of its RA 0.3 ns row, which the step check then compared), tt, 1.5 V, 0 C: t_access 2.12 against 2.13 ns, t_q_min 0.87 at both; ss_cold: 2.81 and 1.12 ns at both; 0 wrong. power, tt: 370.56 against 372.75 uW (1.8 V), 252.79 against 253.26 uW (1.5 V), 0 wrong. model reference read (the transistors' figures): tt, 1.5 V: t_access 2.04 and t_q_min 0.855 ns at both; ff_hot, 1.95 V: 1.135 at both, t_q_min 0.49 against 0.485 ns (with Q windows from 0.3 ns and a 10 ps grid it read 0.47 and then 0.49 against 0.48 ns, one grid step: the windows now start at CLK's rise and the grid is 5 ps). Largest step inside the windows 0.087 to 0.088 ns in every deck. standby and lone1 are unchanged and were not run again | shown |
| 22 | A reference read cut to the cycles that set t_access loses t_q_min, and two corners' tables do not follow the supply | the reference read `benches/model_read.sp`: the read bench's cycle 3, unmeasured, then its cycles 4, 1 and 2, each after the cycle it follows there (`benches/stimulus.py`, model_read), 88.6 ns; the table at 1.5 V, the corner's supply and 1.95 V at every corner, linear between neighbouring entries; model_tb's Q window at six supplies from 1.5 to 2.0 V (78 checks); rows model_access_late and model_q_min_early (at least 0 ns) at every corner, 1.5 and 1.95 V | CI's run of c5a6492: model_access_late 0.043 ns at least (ff_hot, 1.95 V: the model 1.178 against 1.135 ns) and 0.109 ns at most (ss_cold, 1.5 V); model_q_min_early 0.040 ns at least (fs_cold, 1.95 V) and 0.086 ns at most (ss_cold, 1.5 V); t_q_min is set in cycle 2 (ss_cold, 1.5 V: 1.125 ns against the model's 1.039); model_tb 0 failures | shown |
| 23 | A guard band in the committed table would fail model_table_drift | one guard, 6 % (`model/timing.py`, GUARD): the table's t_access is the block runs' times 1.06, its t_q_min times 0.94, and the model bench takes its fresh entries with the same guard before the drift; 6 % covers the block runs' earliest reading against the reference read (3.3 %, ff_hot, 1.95 V) and the 2 % drift | CI's run of c5a6492: model_table_drift at most 0.009 % at every corner (limit unchanged, 2 %); model_access_error 4.85 % at most (limit 15 %); the planted read-path slip fails model_table_drift (faults 6 of 6 caught in the same run) | shown |
| 24 | A drawn decoder voids finding 14's write bounds | bp_wldrv drawn once as a leaf (`layout/bp_wldrv.tcl`) with its own layout key in `signoff/bidport.toml`: the sampled write deck and the twin's bounded half simulate its extraction, the twin's macro half the strip's (the same drawn driver, with the strip's wire); the twin and the bound rows run again before the key went in (`docs/failures.md`, entry 60: the guard was missed by 4.8 ps at ff_hot, 85 C, and the bounded EN now falls 50 ps later) | CI's runs of 8c9ee55 and 14f8929 (the same figures), the strip extracted in both decoders: write_bound_* met at every corner, 1.5 V, 0 and 85 C; least slacks W1 overlap 0.725 ns (ss_cold, 0 C), '0' window 0.512 ns (ss_cold, 0 C), guard 44.5 ps (ff_hot, 85 C), WWL rise 3.9 ps (ss_cold, 0 C), WWL fall 27.1 ps (fs_cold, 85 C), '1' write 8.8 ps (sf_hot, 0 C), '0' write 1.36 ps (ff_hot, 85 C) | shown |

## Second review (cases from reading the plan)

| case | what | run or rule | status |
|---|---|---|---|
| R2-1 | March C- with solid data misses coupling between bits of one word | `rtl/bp_bist.sv` runs March C- over 0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF, '1' the complement of each; the bench checks the accesses against its own list of them and plants bit 3 forcing bit 4 of word 10 beside the faults between words | `make -s bist`: the in-word fault passes background 0x0000 and is reported in background 1 (0x5555), element 1, word 10, bit 4, in all four harnesses | shown |
| R2-2 | Macro input setup and hold are never measured | the setup and hold bench at every corner, 1.5 and 1.95 V (finding 16's row); each figure's row holds it to the value that the model's checks use (the table carries the rows' maxima) and that the self-test flow will take as its constraints | see finding 16: every figure within its row at all ten runs; the confirming read at RA's printed setup reads right; the read 0.2 ns inside does not fail (listed miss) | shown for the figures; the failing case open (finding 16) |

## Figures of finding 0

The same row at tt, 27 C, nominal, written two ways (runs:
`signoff sim signoff/bidport.toml write_1phase --corner tt --samples 0` and
`signoff sim signoff/bidport.toml write --corner tt --samples 0`, each at vdd 1.5 and 1.8):

| supply | one phase, lift on for the whole write, 15 zeros written: VSL peak | two phases (write bench, `vsl_peak_mv`), the other 15 cells holding '1' | cells of the row still '1' after the two-phase write |
|---|---|---|---|
| 1.5 V | 33 mV | 499 mV | 15 of 15 |
| 1.8 V | 45.5 mV | 498 mV | 15 of 15 |

With one phase each of the 15 cells that ends at '0' ties VSL to ground through its on MN1
and on MA while the lift is meant to hold it, and VSL stays within tens of mV of ground; with
two phases only cells holding '1' share VSL in W1, and the diode holds it near 0.5 V.
