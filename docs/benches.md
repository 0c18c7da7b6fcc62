# Benches

Each bench is a plain ngspice deck in `benches/` (or a Python command that writes and runs
decks), run by `signoff sim` and `signoff run` through `signoff/bidport.toml`. A deck prints its
figures as `name = number`; a time whose event never happens prints 99. This page gives what
each deck simulates, how it judges, and the reasons for its settings; the decks themselves
carry only short labels.

## write

The sampled deck of the write rows (200 samples a corner and temperature). On transistors it
holds what the write goes through: the row (`write_row.inc`: 16 bp_cell on one VSL, the row's
bp_srcctl, 16 bp_wdrv and the bitlines), row 0's word-line driver of the write decoder and
column 0's WDB gate (`write_phases.inc`). The phases whose timing bp_ctrl sets come from ideal
sources bounded to be no kinder than the macro's own bp_ctrl, write decoder and bp_dio at every
corner and temperature, with a sink on VDD for the control's supply current (design-review
finding 14); the nominal twin `write_twin.sp` runs both drives side by side and holds each
interval and each write time (rows write_bound_*). The deck prints its own intervals by the same
probes (`write_intervals.inc`).

The cell under test, x0, starts at '0' and the other 15 at '1' (`.ic`, no `uic`). Cycle 1 (CLK
rising at 0, 20 ns period) writes 0xFFFF: x0 is written '1' over '0' in W1 while the other 15
hold '1', the weakest lift of VSL. Cycle 2 writes x0 '0' (W2) and the others '1'. With
assist = 0, W1 is held low at the source control's input and VSL stays grounded.

| figure | meaning |
|---|---|
| t_write_ns | WWL 50 % rising to x0's B falling through vdd/2, cycle 1 |
| failed | 1 if x0 does not hold '1' at 19.5 ns (after WWL fell, before cycle 2) |
| t_write0_ns | x0's WBL 50 % falling (start of its W2) to B rising through vdd/2, cycle 2; 99 also when B was already high before W2 |
| failed0 | 1 if x0 does not hold '0' at 39.8 ns |
| vsl_peak_mv | VSL's peak in cycle 1 (W1) |
| w2_width_ns | W2's width in cycle 2, its area over vdd |
| w1_overlap_ns, w0_window_ns, guard_ns, wwl_rise_ns, wwl_fall_ns | the intervals the cell sees (`write_intervals.inc`) |
| pattern_errors | cells of the row that end wrong (x0 '0', x1 to x15 '1') at 39.8 ns |
| plateau_mv | A's W1 plateau (DC), 40 to 80 ns: WWL and the source control's W1 input forced to vdd, B of x0 forced to vdd (MP1 off, MN1 on), the other 15 holding '1'; A where MA's pull-up meets MN1 and the row's diode |
| trip_mv | INV2's trip (DC), 80 to 82 ns (WWL low, VSL grounded): A forced to follow B, so INV2 biases itself where B = A |
| margin_mv | plateau_mv - trip_mv, the DC write margin |

VSL (37.1 fF) creeps up the diode's exponential tail with a time constant of about 7.3 ns at
fs_cold, 0 C: A at 79.9 ns is within 1 mV of the DC operating point (0.44 mV below it in the
worst sample of the margin row, fs_cold sample 140, which read 3.9 mV low at 63.9 ns; settled
by a run of this deck with the plateau held to 300 ns). The trip's loop is stable (B falls as A
rises) and settles well within 1 ns; A is read at 81.9 ns.

Probes that must cross are built to cross: past the judging time an offset pushes them through
the level, and a crossing found there prints 99. Forcing is by switched transconductances (1 kS
when on, 0 until 40 ns). Steps are 1 ns at most; trtol = 4 (7 by default) resolves the logic's
edges better for about 13 % more iterations; xmu = 0.4 damps the trapezoidal rule's ringing of
the self-biased INV2 (a stiff node). With `noopiter` the start's operating point goes straight
to gmin stepping (plain Newton fails here after its 100 iterations), in about half the
iterations, to the same point.

## column

One bp_column alone, under ideal word-line, phase and precharge drive: the column's own
sign-off bench (architecture, "bp_column drawn"), run on the schematic or on the column's
extraction, with nothing of the periphery but the column. Writes take one row a 20 ns cycle,
as bp_ctrl times its phases: W1 (WBL high, row 0's VSL lifted by the column's own source
control) writes '1', then W2 with WDB high pulls WBL low and writes '0'; the word line spans
both. Row 0 is written '1' in cycle 0, rows 1 to 15 '0' in cycles 1 to 15. The precharge stays
on (PCHB low) through the writes. Edges are 0.2 ns. SO drives bp_dio's latch input in the macro
(the kit cell's D pin, 1.8 fF in its typical Liberty): 2 fF.

| figure | meaning |
|---|---|
| pattern_errors | cells not holding what was written through the ports, 4 ns before the first read (each cell starts at the opposite value, so a write that does not flip its cell shows) |
| t_rwl_so_ns | read of the farthest cell, cell 15 (the most bitline between its stack and the sense), holding '0': RWL15 50 % rising to SO 50 % rising; 99 if SO does not rise; the architecture's budget is 1.2 ns |
| margin_mv | the lone '1': cell 0 holds '1' under 15 zeros and is read with RWL0 high for 20 ns; the lowest RBL from RWL0's 50 % rise to 1 ns after its fall (before the precharge opens), less trip_mv. Only the keeper holds RBL, against the 15 leaking '0' stacks and RWL0's edges; cell 0 sits next to the sense, so its RWL edges reach the sense's input through the least bitline |
| trip_mv | the sense trip: the RBL at which SO crosses vdd/2, from a DC sweep of RBL forced through a switch (closed in the sweep, 1e13 Ohm in the transient) on this same column; 99 V if SO does not cross, so that the margin fails rather than voids; rbl_min_mv is printed beside it |

The largest step, tmax, is 0.05 ns as in the macro's lone '1' bench (a coarser step rings on
SO's read edge); a row's or `--at` value overrides it, and a run at tmax/4 shows that the
figures do not depend on it (design-review finding 19).

## wldrv

One bp_wldrv alone driving a read word line across 16 columns: the leaf's own sign-off bench
(`signoff/bp_wldrv.toml`, architecture, "The core drawn"), on the driver's extraction. P and G
are high, as the predecode has settled before the enable; EN rises at 1 ns as a 0.78 ns ramp
(10-90 % 0.62 ns, REN's slowest rise in `benches/model_clk_wl.sp` with REN probed and the strip
extracted, ss_cold, 0 C, 1.5 V) and falls at 6 ns. The supply is 10 Ohm from the source, as in the macro benches. The
word line leaves the driver's metal2 bar through the core's gap, one via2 and 1.50 um of
metal3, then crosses 16 columns, each 7.20 um of metal3 0.40 wide (0.85 Ohm at the kit's
47 mOhm/sq), the column's own wire on RWLk (2.31 fF, every capacitor on the net in the drawn
column's extraction, its couplings to lines that stay still in a read taken to ground) and the
cell's MR1 gate (nfet_01v8 0.55/0.15, drain on a precharged RBL of its own source, source low).

| figure | meaning |
|---|---|
| t_en_wl_ns | EN 50 % rising to the far end's WL 50 % rising (row wldrv_delay: at most 0.55 ns, the read budget's 1.3 ns CLK to RWL less bp_ctrl's 0.746 ns CLK to REN) |
| t_en_wl_fall_ns | EN 50 % falling to the far end's WL 50 % falling |

Steps are 5 ps at most.

## predec

bp_predec alone at its loads (`signoff/bp_predec.toml`; architecture, "The core drawn"), run on
its extraction. Each output carries four NAND3 inputs of bp_wldrv (one nfet 1.5/0.15 and one hvt
pfet 0.84/0.15 an input, from cells/bp_wldrv.spice, their channels on their rails: in the
unselected, low state the NAND3's stack nodes sit near VSS and its PMOS is on, as here) and the
strip's own wiring of its bus line as capacitors (Magic's flat extraction of the strip less its
leaves' own, net by net), with EN's coupling to ground, since EN stays low while the
address changes. The inputs are driven through 1 kOhm with 0.2 ns edges, all four together, as
the registers drive them. (A1,A0) and (A3,A2) both step through 0 1 3 2 0 3 0 1 2 1 every 4 ns
from 6 ns: each bit rises and falls alone, two bits rise and fall together, and two change in
opposite directions.

| figure | meaning |
|---|---|
| t_addr_ns | over every step of both halves: from the first input's 50 % crossing to the last 50 % crossing of an output that changes (the newly selected rising, the deselected falling); 99 if one does not change within 4 ns |
| t_sel_ns, t_desel_ns | the same, the selected outputs' rise and the deselected outputs' fall apart |
| peak_mv | the highest peak, within a step's 4 ns, of an output that is unselected before and after it |
| pattern_errors | outputs not settled 0.1 ns before the next step: the selected under 90 %, another over 10 % of vdd |

The step is 10 ps at most (the delays are some 100 ps).

## core_read

The far column's farthest cell read through the read decoder, on the drawn core
(`signoff/bp_core.toml`, the core's extraction). Column 0 is the far end of the read word lines
from the read strip, cell 15 the far end of RBL from the sense. RAQ = 15 is set; REN rises as
bp_ctrl raises it, and PCHB goes high (precharge off) ahead of it as bp_ctrl times it. Every
cell of row 15 holds '0', so that all 16 read bitlines fall under RWL15; rows 0 to 14 hold '1',
so no other stack pulls RBL down. It prints t_ren_so_ns, REN 50 % rising to SO0 50 % rising (99
if SO0 does not rise), and beside it t_ren_rwl_ns and t_rwl_so_ns, split at RWL15's 50 %. The
edges come from the model bench's block run with the strip extracted (`benches/model_clk_wl.sp`
run again with REN measured, 1.5 V, each corner at its temperature, 2026-12-26): REN's 10-90 %
rise 0.39 to 0.62 ns (ss_cold), PCHB's 0.09 to 0.12 ns, PCHB's 50 % ahead of REN's by 0.30
(ff_hot) to 0.52 ns; the deck takes the slowest edges (0.63 and 0.13 ns) and a shorter lead
(0.25 ns) at every corner. Row core_read: at most 1.75 ns, the read budget's CLK to RWL and RWL
to SO (2.5 ns) less bp_ctrl's CLK to REN (0.75 ns at ss_cold).

## lone1

A lone '1' under 15 zeros on one bp_column with its bp_dio bit. Words 0 to 14 are written '0'
and word 15 '1' through the ports, in real two-phase write cycles (W1 with the row's VSL lifted
by its bp_srcctl, then W2 with WDB), one row a cycle. Then word 0 (a '0') is read:
t_rwl_so_ns, RWL 50 % rising to SO 50 % rising, shows that the keeper loses to one read stack;
t_pre_ns is the precharge after it. Then word 15 is read with its RWL high for 20 ns (CLK high
stretched to 22 ns): only the keeper holds RBL against the 15 other stacks (RWL low, cell '0',
so MR2 on and MR1 leaking) and against the selected RWL's edges (MR1's overlap, and charge
sharing with the stack's middle node). margin_mv is the lowest RBL from RWL's 50 % rise to 1 ns
after its fall (21.1 ns, before PCHB opens) less trip_mv, the RBL at which SO crosses vdd/2 in
a DC sweep of RBL on this same bp_rsense, forced through a switch closed for the sweep (run
first) and open (1e13 Ohm) in the transient. The phases are ideal sources timed as bp_ctrl
times them (CLK rising at 5 ns of each 20 ns cycle); WDB comes from the bp_dio bit (W2 and not
D). Edges are 0.2 ns.

The transient's step stays 0.05 ns: at 0.1 ns the trapezoidal rule rings on SO's read edge, 90
mV over VDD at ff_hot. tmax, taken into the control block's tran by `.csparam`, is overridden by
a row's or `--at` value, and a run at tmax/4 shows that the figures do not depend on it
(design-review finding 19). The trip is found in two sweeps, 0.05 V steps over 0 to 2 V, then
0.002 V steps over the 0.1 V around the coarse crossing (SO falls monotonically with the forced
RBL), since each DC point of this circuit costs some 37 Newton iterations under the sign-off's
HSPICE compatibility. A time whose event never happens prints 99, a trip that cannot be found
99 V (99000 mV), which fails the margin rather than voiding it.

## write_twin

The nominal twin of the sampled write deck (design-review finding 14). Two copies of the write
row (`write_row.inc`) run side by side: row xrr driven by the macro's own bp_ctrl, write
bp_dec4to16 and bp_dio (`write_drive.inc`, subscript r), and row xrb driven by the sampled
deck's bounded sources (`write_phases.inc`, subscript b). Both start with x0 at '0' and x1 to
x15 at '1' (`.ic`, no `uic`), and both write cycle 1 (0xFFFF) and cycle 2 (D0 = 0) as the write
bench does. Each drive and its row have their own 10 Ohm from the supply, as the write bench's
row has: on one shared 10 Ohm the macro's control drooped the bounded row's supply too, which
the sampled deck never sees (it hid up to 0.7 ps of a faster bounded '0' write). The same probes
(`write_intervals.inc`) measure each drive's intervals at the cell. Each slack is real less
bounded for a window (the real one may not be shorter) and for WWL's falling edge (the real one
may not be faster), and bounded less real for WWL's rising edge and for the write times (the
bounded one may not be faster).

| figure | meaning |
|---|---|
| w1_overlap_slack_ns, w0_window_slack_ns, guard_slack_ns, wwl_rise_slack_ns, wwl_fall_slack_ns, t_write1_slack_ps, t_write0_slack_ps | each at least 0 (rows write_bound_*, every corner, 1.5 V, 0 and 85 C) |
| *_r, *_b | the intervals themselves, ns |
| t_write_ns, t_write0_ns of each drive | as the write bench takes them |

Steps are 0.01 ns at most: the two drives share the word-line driver, so WWL's edges agree to
within a ps or two, and a coarser step (0.05 ns) put more than that between them.

## hnm

Hold noise margin of one bp_cell (butterfly, largest square in the smaller lobe) at hold bias:
WWL = RWL = 0, VSL = 0, WBL = RBL = vdd. The two curves of the butterfly, in the plane x = A,
y = B, are C1: B = f2(A) (INV2) and C2: A = f1(B) (INV1, with MA's leakage from WBL). Both fall
monotonically, so the largest axis-parallel square in a lobe has one corner on each curve, on a
line of slope +1 (y = x + c). Each DC sweep runs c from -vdd to vdd and solves the curve's
crossing with that line directly: sweep 1 forces A = v(B) - c (B free, so B = f2(A)),
x1(c) = v(A); sweep 2 forces B = v(A) + c (A free, so A = f1(B)), x2(c) = v(A). The square on
line c has side x1 - x2: positive in the A = 0 lobe, negative in the A = 1 lobe. Outside the
lobes the wrong-signed side is only a rail offset (a few mV), so each lobe is the largest side
of its sign. Both forcings act on the same instance through a switched transconductance (1 kS
when on, 0 when off), so one mismatch draw serves both curves.

The step is 0.02 of vdd (101 points a sweep): under the sign-off's HSPICE compatibility each DC
point costs some 14 Newton iterations however close it is to the last, so the point count sets
the run time. The side is smooth near each lobe's peak (it falls about 0.3 mV 0.01 of vdd away
from it), so the peak is refined by a parabola through the largest point and its two
neighbours: within 0.1 mV of a 0.001 sweep.

## vmin

One cell written, read and held at the row's supply (the row vmin_1v35 sets 1.35 V), on a column
with mismatch in every device, judged inside the 50 MHz phases. Cell 0 of a bp_column starts at
'0' (`.ic`, never `uic`); the other 15 cells hold '0', so their read stacks leak onto RBL.
Cycle c has CLK rising at 10 + 20c ns: c0 writes '1' over '0' (W1 with the row's VSL lifted by
the column's own bp_srcctl, the only cell on that VSL, which is the weakest lift), c1 reads it,
c2 writes '0' over '1' (W2 pulls WBL low), c3 reads it. The phases are ideal sources timed as
bp_ctrl times them at tt: W1 from 0.5 ns after CLK rises to 0.5 ns after it falls; WWL from 1 ns
to 10 ns + tw2; W2 from 10.5 ns for tw2 + 1 ns, so it ends after WWL; RWL from 1 ns to 10.5 ns;
PCHB off while CLK is high and 1.5 ns after it falls. A read is judged on SO at CLK's fall
(where LAT closes), a write on A after its WWL has fallen. Hold: the butterfly of cell 0 at hold
bias, by two DC sweeps through switched forcing (as the hnm bench), against a floor of 50 mV,
the least square that leaves room for supply and coupling noise at this supply. It prints
failures (writes, reads and the hold that failed, 0 to 5) and the analog levels that decide
them: A after each write, SO at each read's judging edge, the hold square.

The transient's step is 0.25 ns (its edges are 0.2 ns ramps whose corners are breakpoints, and
every level is judged after it has settled). The hold sweeps take 0.04 of vdd (51 points each)
with the peak refined by a parabola, as the hnm bench: each DC point costs some 15 Newton
iterations of the whole column, so the point count sets the run time. hold_mv is within 1.5 mV
of a 0.001 sweep at 350 to 470 mV; a lobe near the 50 mV floor would span only a few points.

## write fixtures

`write_row.inc` (subcircuit write_row, shared by write.sp, write_twin.sp and write_1phase.sp)
is one row of the write port: 16 bp_cell on one WWL and one VSL (cell x0 is the cell under
test), the row's bp_srcctl, and each column's bp_wdrv with its write bitline. Each bitline's
load is lumped as cwbk at the far end where the cell under test sits: the wiring of the drawn
column's whole bitline, 18.6 fF (net wbl with its coupling, `signoff run
signoff/bp_column.toml`, extraction), and its other 15 cells' MA drain strip and the overlap of
both fingers' gates, not instantiated here and so estimated (one-device run, tt, 1.5 V, 27 C):
15 x 0.83 fF = 12.5 fF, 31.0 fF in all. The 40 Ohm (rwbk) stays estimated: the extraction is
capacitance only. RBL is precharged (VDD) and RWL low, so the read stacks load B as in the
array.

| port | |
|---|---|
| WWL | the row's word line |
| W1S | the source control's W1 input |
| VSL | the row's source line |
| WDB0..WDB15 | the drivers' inputs |
| WBL0 | cell 0's bitline at the row, for probes |
| VDD | supply |

Probes reach the cells as XROW.X0.A and the other bitlines as XROW.WBLk.

`write_phases.inc` (subcircuit write_phases; ports WWL, W1, W2, WDB0..WDB15, VDD) is the
sampled deck's drive: ideal phase sources into what the write goes through on transistors, row
0's word-line driver of the write decoder (bp_wldrv) and column 0's WDB gate of bp_dio (and2_1:
WDB = W2 and not Dq). Columns 1 to 15 write '1' in both cycles: their WDB stay low. Cycle 1
(CLK rising at 0) writes 0xFFFF; cycle 2 (CLK rising at 20 ns) writes D0 = 0 and D1 to D15 = 1.
Edge times are given in ns after each CLK rise (design-review finding 14): the sources are
bounded to be no kinder to the cell than the macro's own bp_ctrl, write decoder and bp_dio at
every corner and temperature, on the intervals the cell sees (W1's overlap with WWL, the '0'
write's window, the rewrite guard, and WWL's edges, rising no faster and falling no slower) and
on the write times themselves, '1' over '0' and '0' over '1' (no shorter). The nominal twin
runs this drive beside the real one at every corner, 1.5 V, 0 and 85 C, each on its own supply,
and prints each slack (rows write_bound_*); the figures beside the sources are the twin's at the
ten conditions (least slack) in CI's run of 8762e9e.

`write_drive.inc` (subcircuit write_drive; ports WWL, W1, W2, WDB0..WDB15, VDD) is the drive of
the twin's other half through the macro's own blocks: bp_ctrl (phases), the write bp_dec4to16
(WWL of row 0) and column 0's bp_dio (D register, WDB = W2 and not Dq), at the macro's loads.
Each input is driven through 1 kOhm with 0.2 ns edges. Cycle 1: WE = 1, WA = 0, D = 0xFFFF.
Cycle 2: WE = 1, WA = 0, D0 = 0 and D1 to D15 = 1. Reads are off (RE = 0).

`write_intervals.inc` is included inside `.control`, once a drive, with the variable s naming
the drive ("r" the macro's real drive, "b" the bounded sources). It probes the nets wwl_$s (the
row's word line), w1_$s (W1 as bp_ctrl, or its source, drives the source control, before the
bench's assist switch) and wbl0_$s (the cell's bitline), and needs the vectors half (vdd/2) and
vd (vdd). It makes, in ns:

| vector | interval |
|---|---|
| ov_$s | W1's overlap with WWL, cycle 1: W1 falling through vdd/2 less the later of WWL and W1 rising through vdd/2 |
| w0_$s | the '0' write's window, cycle 2: WBL0 falling through vdd/2 to WWL falling through 0.45 V (MA's threshold) |
| gd_$s | the rewrite guard, cycle 2: WWL falling through 0.45 V to WBL0 rising through vdd/2 |
| er_$s | WWL's rising edge, 10 % to 90 % of vdd, cycle 1 |
| ef_$s | WWL's falling edge, 90 % to 10 % of vdd, cycle 2 |

## write_1phase

The write row of write.sp (`write_row.inc`) on ideal phases with the lift on for the whole
write (design-review finding 0): one write, WWL high from 1 to 13 ns (through 300 Ohm, about the
decoder's word-line driver at 1.5 V), the source control's W1 high all through it, and the data
on every WBL at once: cell 0 is written '1' over '0' (WBL0 high) while cells 1 to 15, which hold
'0', are written '0' (WBL at 0 V). Each of those 15 ties VSL to ground through its on MN1 and MA,
so the lift collapses: this is what the two-phase write (W1 then W2) avoids. All 16 cells start
at '0' (`.ic`, no `uic`).

| figure | meaning |
|---|---|
| vsl_peak_mv | VSL's peak while WWL and W1 are high |
| t_write_ns | WWL 50 % rising to cell 0's B falling through vdd/2 (99 if it never does) |
| failed | 1 if cell 0 does not hold '1' at 19.5 ns |

## model

The model bench (command `python3 benches/model_bench.py`, architecture, "The timed model";
design-review findings 12, 18, 22 and 23) is run by `signoff sim` and `signoff run` once per
corner and supply. Its full run makes a fresh macro read (`model_read.sp`) and replays the same
cycles in the committed model in Icarus (`model_read_tb.sv`), and prints the signed differences
access_late_ns (the model's t_access less the transistors') and q_min_early_ns (the transistors'
t_q_min less the model's), and access_error_pct, |model - macro| / macro. With blocks_only = 1
it runs the three block runs below at the corner's temperature and at the table's three
supplies (1.5 V, the corner's own, 1.95 V; once where two are equal), writes this corner's raw
entries to table_entries.csv (model/timing.py makes the table from them) and prints
table_drift_pct, the largest |committed - fresh| / fresh of this corner's entries, both taken
with the table's guard (finding 23). Every ngspice run keeps its run.sp and run.log in a folder
of its own; the bench exits non-zero when a simulation fails or a figure cannot be measured.

`model_read.sp` is the shortest whole-macro read that holds the read bench's measured cycles 1,
2 and 4 (`benches/stimulus.py`, model_read): the read bench's cycle 3 first, unmeasured, then
its cycles 4, 1 and 2, each after the cycle it follows there. t_access is taken in cycle 4 (0
after 1, the word-line path), t_q_min in cycle 2 (1 after 0, LAT opening), as the read bench
takes them (finding 22). Its time points: a coarse largest step (tmax), and the stimulus's sines
gated by vfp (`benches/stimulus.py`, FORCED), no step over 0.1 ns (0.05 ns across Q's edges),
across LAT's fall, WEN's fall, W2's end and PCHB's turn-on in every cycle and across Q's edges in
the measured cycles (finding 21); unforced_edges counts those edges that fell outside the forced
windows and must be 0.

The block runs share one timeline, each replaying the previous one's waveforms, so that the
stage delays add up to t_access (the later of the word-line path and the LAT path, both data
directions) and t_q_min (CLK to Q's first change in a read cycle):

| deck | circuit | prints |
|---|---|---|
| model_clk_wl.sp | bp_ctrl and the read bp_dec4to16 at the macro's loads; two read cycles, CLK rising at 10 and 30 ns, cycle 0 reading word 14 and cycle 1 word 15, the farthest, as the read bench does; supply through 10 Ohm, each input through 1 kOhm from a source with 0.2 ns edges | t_clk1 (CLK rising in cycle 1), t_rwl15 (RWL15 rising), t_lat1 (LAT rising), absolute ns at 50 %; waves_clk_wl.txt (clk, rwl14, rwl15, pchb, lat on a 10 ps grid) |
| model_wl_so.sp | three bp_column (the sign-off's extraction of the drawn column) read on model_clk_wl's timeline: RWL14, RWL15, PCHB and LAT replayed (model_waves.inc), so the word-line edge is shaped as the decoder gives it at the macro's load; cell 15 read, the farthest from the sense; column F: cell 14 '1', cell 15 '0' (Q falls through RBL and SO); R: cell 14 '0', cell 15 '1' (Q rises through LAT alone); G: cells 14 and 15 '0' (Q glitches up as LAT opens and falls as SO rises); the other cells hold the read bench's checkerboard; SO loaded by a whole bp_dio with Q at 20 fF; write word lines, source lines and source control at ground, WDB low | t_so_f (SO of column F rising through vdd/2 in cycle 1, absolute ns); waves_so.txt (sof, sor, sog on a 10 ps grid) |
| model_so_q.sp | three bp_dio, 20 fF on each Q, CLK and LAT replayed from model_clk_wl, each SO from column F, R or G of model_wl_so (model_so.inc); cycle 0 leaves each Q latch as the read bench's previous cycle does | Q's last crossing of vdd/2 in cycle 1 of each (t_qf_last, t_qr_last, t_qg_last: the access after which Q stays right) and the first of R and G (t_qr_first, t_qg_first: Q's hold time), in the window from CLK's cycle-1 rise to 41 ns (LAT closes at 40 ns) |

## read

Read access and Q's hold time of the whole macro (`benches/stimulus.py`, read). Word 15, the
farthest, is read on both data edges of Q, and each read overlaps a write of the opposite data
to another word (design-review finding 7); cycles 1 to 4 are measured (0 after 0, 1 after 0, 1
after 1, 0 after 1).

| figure | meaning |
|---|---|
| t_access_ns | CLK at 50 % to the last crossing of Q's 50 % level after which Q stays right, worst bit and cycle |
| t_q_min_ns | CLK at 50 % to the first change of any Q in a read cycle (Q's hold time, finding 6) |
| errors | words read wrong at each read cycle's check time (the pattern check) |

## macro

The whole macro at 50 MHz through its source impedance. The checkerboard stands in all 16 words
(`.ic`); its inverse is written to every word, then the checkerboard back, in 35 cycles
(`benches/stimulus.py`, macro). Each read finds data written two cycles or more before, with a
write to another word between, and overlaps a write to another word; each row is read once
while the row facing it is written, so that its write word line takes the coupling of the
written row's and of its own read word line. It prints errors (words read wrong at the check
time of their read cycle), reads, and the peaks of unselected write and read word lines
(design-review finding 8).

## power

Supply power of the whole macro at 50 MHz with one write and one read a cycle, data alternating
0x5555 and 0xAAAA (`benches/stimulus.py`, power). p_uw is vdd times the mean current of the
ideal supply source (ahead of its 10 Ohm) over cycles 1 to 16, 320 ns (cycle 0 leaves the
operating point behind; the words start as the checkerboard, so every read finds alternating
data). errors counts words read wrong at the check time of each read cycle.

## devices

Threshold and off current per micron of the device kinds the cell may use: threshold by
constant current (100 nA x W/L) at |Vds| = 0.1 V, off current at Vgs = 0 and |Vds| = vdd. Each
device is 1 um wide, since nfet_01v8_lvt has no model under 0.42 um.

## standby

Supply current of the whole macro with the clock stopped low, WE = RE = 0 and the inputs at
fixed levels (`benches/stimulus.py`, standby). All zeros stand in the array (`.ic`) while the
clock stays low for 400 ns; then all ones are written through the ports, and the clock stops
again for 1,400 ns: the write that turns B low couples each read stack's middle node below
ground, and MR1 leaks from RBL until that node recovers by leakage, over microseconds
(`docs/failures.md`, entry 9); the all-ones window is the last 200 ns.

| figure | meaning |
|---|---|
| i_zeros_ua, i_ones_ua | mean current of the ideal supply source over the last 200 ns of each stop, ending before the inputs of the next cycle move (5 ns ahead of CLK) |
| i_standby_ua | the larger |
| drift_pct | the larger change between the two halves of a window (the current must be flat) |
| pattern_errors | cells whose node A is not the data written, at the end of each stop |

Node A of cell j in column k is xrf.xcolk.xcj_a: bp_column is simulated as its flat extraction
(the sign-off names an extracted net x1/n as x1_n, and maps schematic names only at the top).

## time points

Each whole-macro deck takes tmax, its largest step, where nothing is measured; a row's or
`--at` value overrides it, and `make stepcheck-BENCH` runs the bench at a fixed 0.1 ns beside
its own step (design-review findings 19 and 21). The stimulus's sines, gated by vfp
(`benches/stimulus.py`, FORCED), hold the forced windows, where no step exceeds 0.1 ns; the run
prints its largest step there (fine_step_ns). The check grid is the tran step, which linearize
takes.

| deck | cycles | forced windows, ns after CLK starts to rise | trtol and its reason |
|---|---|---|---|
| macro | 35, to 710 ns; grid 1 ns | 0.2 to 2.8 (the word lines) and 10.2 to 18.2 (LAT's fall, PCHB's turn-on, WEN's fall and W2's end at every corner from 1.5 to 1.95 V, and the check), every cycle | 3: at the default 7 the word-line peaks moved by 26 to 48 % between 0.25 and 0.0625 ns steps (finding 19) |
| read | 5, to 110 ns (last check 108 ns); grid 10 ps | 0.2 to 3.6 in cycles 1 to 4 (Q's edges, 0.6 to 3.0 ns) at 0.05 ns, and 10.2 to 18.2 every cycle | 7: at a 0.2 ns step everywhere the access read 4 % long and t_q_min 8 % (finding 19) |
| power | 18, to 370 ns; grid 1 ns | 10.2 to 18.2, every cycle | 3: on the extracted column at the default the power read 385.1 uW at 1 ns against 376.7 uW at 0.25 ns (tt, 1.8 V; 2.2 %), the charge of the drawn lines' fast edges integrated over steps that tmax set; at trtol = 3, 372.52 and 372.56 uW |
| standby | 106, to 2130 ns; grid 1 ns | none (tmax 1 ns) | 1: at the default the all-ones current read 33.6, 33.2 and 29.8 nA (ff_hot, 1.95 V) at 1, 0.25 and 0.0625 ns steps, as the coupling of B's fall into R was resolved by the step; at trtol = 1 it reads 33.7 nA at 1 and 0.25 ns and the drift within 0.5 % (finding 19, make stepcheck-standby), for about twice the run time |

## ctrl

bp_ctrl with its two bp_dec4to16 and one bp_dio at the macro's loads (`benches/ctrl.sp`,
generated by `benches/ctrl_deck.py`): the phases of the architecture's table and the order of
their edges, at 50 MHz. Inputs are driven through 1 kOhm with 0.2 ns edges, VDD through 10 Ohm;
CLK rises at 20 ns + k 20 ns. The cycles: c0 idle (sets the registers: WA = 15, RA = 0); c1
writes '1' to word 0 and reads word 15 ('1'); c2 writes '0' to 15 and reads 0 ('0'); c3 is idle
with two address bits of each port changing (no word line may rise, Q and LAT hold); c4 writes
'0' to 5 and reads 10 ('0'); c5 writes '1' to 10 and reads 5 ('1'); c6 idle; then CLK is held
low for the standby current of this periphery. WA runs 15, 0, 15, 10, 5, 10, 0 and RA 0, 15, 0,
5, 10, 5, 0. SO is driven as bp_rsense would drive it: high from 3 ns after CLK's rise in reads
of '0', low again when PCHB precharges RBL; it starts high before c1 (stale), so that the Q
latch sees an SO fall while LAT is open (c1) as well as SO rises (c2, c4), and it rises in c6
while LAT is closed (Q must hold). "Below threshold" is 0.45 V, under the lowest nfet_01v8
threshold of the corners (576 mV at sf_hot) with margin.

## setuphold

Setup and hold of D, WA, WE, RA and RE against CLK, judged by what the macro does (architecture,
"Setup, hold and the model's timing"; design-review finding 16). `benches/setuphold_deck.py`
writes the sweep that finds the figures (`make setuphold-sweep`), the check that holds the macro
to them (`make setuphold-check-deck`, bench setuphold_check) and the figures file
(`model/setuphold_figures.csv`).

The circuit is bp_ctrl with both bp_dec4to16, one bp_column (the drawn one: the sign-off
simulates its extraction) and its bp_dio, at the macro's loads (the other 15 columns and bits as
capacitors on the word lines, VSL, W1, PCHB, W2, LAT and CLK, taken from the extraction). Two
lanes run side by side, one cycle of 20 ns each: the write lane sweeps D (row 5), then WE (row
10), then WA (rows 0 and 15); the read lane sweeps RA (rows 0 and 15), then RE, while the write
lane sweeps D and WE, and stays idle (RE low) while WA is swept, since a WA glitch can write rows
0 and 15, which the read lane reads. A write of row 5 or 10 cannot disturb a read of row 0 or
15, nor a read a write.

In a setup cycle the swept input's 50 % point lies `offset` before CLK's 50 % (it arrives late);
in a hold cycle `offset` after it (it leaves early); every other input changes 5 ns before CLK.
Each input toggles in every cycle of its sweep, so each offset is taken twice, rising and
falling (an address between rows whose bits all rise and rows whose bits all fall). A cycle is
judged by what the macro does, each check against the state at the cycle's start, so that one
failing cycle does not fail the next: unselected WWL and RWL peaks below 200 mV; the selected
word line's 50 % point within 50 ps of its time in the reference cycles (all inputs early; for
the hold parts of the WE and WA sweeps, two cycles of the hold pattern with the input leaving 3
ns after CLK); RBL above the sense trip (a bp_rsense in the same deck, its RBL swept slowly)
unless the row read holds '0'; every cell's A after the cycle; Q at the check time; LAT below
200 mV and Q on its side of vdd/2 when RE is low.

| mode | what it does |
|---|---|
| sweep | the offsets of GRID; a figure is the smallest offset of its sweep at which, and at every larger offset, both cycles passed; 99 when the largest fails (89 cycles) |
| check | the same lanes and judgement at two offsets a side, the model's figure and one grid step beyond, with no spacer cycles; prints the tested cycles that failed, each input's and all (failures), and the early cycles' pattern check (errors) |
| figures | the sweep's runs gathered into the figures file: each input's worst setup and hold, rounded up to 0.05 ns |

The model's side of the reference read is `benches/model_read_tb.sv`: the read bench's cycle 3,
then its cycles 4, 1 and 2, as `benches/stimulus.py` model_read has them, on the same timeline
(CLK rising every 20 ns, inputs changing 5 ns before it, Q checked 18 ns after it); the words
that the deck sets with `.ic` (the checkerboard, words 13 to 15 as 0xFFFF, 0x0000, 0x0000) are
written first through the ports, one a cycle. It prints model_access_ns (CLK rising to the last
change of Q after which Q is right, X not right, worst over the three measured cycles),
model_q_min_ns (CLK rising to Q's first change, least over those cycles) and model_errors (read
cycles whose Q is not the word expected at the check time). It runs as `vvp ... +VDD=<supply>`,
the corner given by -DMODEL_CORNER.

## model_tb

The timed model's own bench in Icarus (`tests/model_tb.sv`, `make model-tb`; architecture, The
timed model; design-review findings 6, 12 and 17): the model at tt, VDD = 1.8 V unless a case
sets it, CLK at 50 MHz. Every case is a counted check; a failed check prints a line naming it,
and the last line is "failures = N", which the row model_behaviour judges. What the checks
expect does not come from the model: setup and hold come from the sweep's figures
(`model/setuphold_figures.csv`) and the minimum write voltage from the sign-off rows, both
through limits.svh (`tests/model_limits.py`), and Q's X window from the timing table,
interpolated by the bench on its own. Any X where a value is expected is a failure
($isunknown: a partly-X word compared with != would match, finding 17).

## bist_tb

The March C- controller (`rtl/bp_bist.sv`) around the timed model in Icarus (`tests/bist_tb.sv`,
`make bist`; architecture, The self-test; design-review findings 11 and 17; second review, case
R2-1). The row bist_function judges its last line, "failures = N", the count of failed checks,
each printed on a FAILED line before it.

Four harnesses run one after the other: the model at ss_cold, 1.5 V (the table's longest
t_access) and at ff_hot, 1.95 V (its shortest t_q_min), each with the controller's
macro-facing outputs delayed by the budget's minimum clock to output (the hold figures,
"early") and by its maximum (period less setup, "late"). The budget is `flow/io_budget.py`'s,
generated into build/bist/io_budget.svh: the flow holds the real delays inside it (finding 17),
so the two runs bound them. CLK is the budget's 20 ns (50 MHz).

In each harness: a clean run, a reset in the middle of a run, and one run for each fault placed
in the model's array. Every run starts with the reset test: three edges in reset with start and
the controller's Q input unknown, three edges out of reset with start low; at each, every output
must be known and idle. Then start is held high until done, and:

- every output is known at every edge; busy is high from the start edge to done;
- every Q that the controller compares (the edge after each read that the model takes) is known
  (an X in one bit would compare as a match, finding 17);
- no edge writes word k while reading k - 1, k or k + 1 (finding 11, and the down elements);
- the accesses that the model takes are March C- over the five backgrounds, in order, as the
  bench lists them (its own list, not the controller's);
- a clean run: done, no fail, 801 cycles from the start edge to done, 400 reads and 400 writes;
  a faulty run: done and fail, with the victim's word and bit, and the element and background
  that must find it (worked out beside each fault);
- after done, four edges with start high and four with it toggling: done, fail and the report
  hold, busy and both enables stay low.

The simulation stops with $fatal only when it cannot run to the end (a harness's cycle count
past its limit); a failed check is counted and the run goes on.
