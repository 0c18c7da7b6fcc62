# Bidport datasheet

**Bidport, bp_rf16x16: 16-word by 16-bit two-port register file, SKY130, 1.5 to 1.95 V, 50 MHz**

One synchronous write port and one synchronous read port, one write and one read each cycle,
for the sample buffer of a wearable ECG/PPG chip. A single-ended 5T write core with a 2T read
buffer a cell; the row being written has its cells' source lifted by a diode-connected NMOS
(writing '1' over '0'), and the write takes two phases of one cycle. With it come a timed
SystemVerilog model and a March C- self-test controller that goes through the kit's stock
OpenROAD flow.

Every figure here is from one sign-off run, **CI's run of commit 1974be6, 2026-12-25** (`bash .ci/run` on a clean clone:
`signoff run signoff/bidport.toml` and `signoff run signoff/bp_column.toml`), unless its line
names another. "Extracted" marks a row whose bench simulates the drawn column's extraction
(capacitance) with the rest of the macro on the schematic; "schematic" a row on the schematic
cell, as the specification names it. Each macro bench's time step was shown not to move its
figures by more than 2 % (design-review findings 19 and 21, `docs/review.md`; `make
stepcheck`): the macro, read and power benches and the model's reference read against a fixed
0.1 ns step at tt and their worst corner; standby and lone1 against a quarter of their step
before. The setup and hold check's forced steps (40 ps or less) were compared with breakpoints
at tt and ss_cold, 1.5 V (0 failures and the same sense trip at both, `docs/failures.md`
entry 51). The model bench's block runs, which give the model's table below, were not
step-checked.

## At a glance

| | min | typ (tt; its supply and temperature in brackets) | max | unit |
|---|---|---|---|---|
| supply VDD | 1.5 | 1.8 | 1.95 | V |
| temperature | 0 | 27 | 85 | C |
| clock | | 50 | 50 | MHz |
| read access, CLK to valid Q, 1.5 V, 20 fF (extracted) | | 2.32 (1.5 V, 0 C) | 3.00 (ss_cold, 0 C) | ns |
| Q hold, CLK to Q's first change in a read (extracted) | 0.49 (ff_hot, 1.95 V) | | | ns |
| write '1' over '0', worst of 200 mismatch samples, 1.5 V (schematic cell) | | | 2.01 (fs_cold, 0 C) | ns |
| power, one read and one write a cycle, alternating data, 50 MHz (extracted; the limit is 400) | | 414.6 (1.8 V, 27 C) | | uW |
| standby, whole macro, clock stopped, ff_hot, 1.95 V, 85 C | | | 2.67 | uA |
| hold noise margin, mean - 4 sigma of 200 samples, 1.5 V | 359 | | | mV |
| drawn column, bp_column (16 cells and its periphery), bounding box | | 458.6 | | um2 |
| drawn core, bp_core (16 columns and both decoders), 148.28 x 61.28 um drawn | | 9,087 (35.5 a bit) | | um2 |

## Pins

| pin | dir | what | setup / hold against CLK rising (ns, worst of every corner, 1.5 and 1.95 V) |
|---|---|---|---|
| CLK | in | clock; both ports act at its rising edge | |
| WE | in | write enable: WE = 1 at the edge writes D into word WA | 0 / 0.3 |
| WA0..WA3 | in | write address | 0 / 0.3 |
| D0..D15 | in | write data | 0.2 / 0.1 |
| RE | in | read enable: RE = 1 at the edge reads word RA onto Q | 0.3 / 0.1 |
| RA0..RA3 | in | read address | 1.0 / 0.1 |
| Q0..Q15 | out | read data, latched: valid from t_access after a read edge until t_q_min after the next one; held in cycles with RE = 0 | |
| VDD, VSS | | supply, 1.5 to 1.95 V; ground | |

Setup and hold are judged by what the macro does, not by what a register captured
(design-review finding 16): word-line glitches below 200 mV, the selected word line's 50 %
point within 50 ps of its time with early inputs, RBL above the sense trip in an unselected
'1' column, the data written and read, LAT and Q still when RE is late and low. The figures
come from the setup and hold sweep (`make setuphold-sweep`, `benches/setuphold_deck.py`), each
input's edge stepped towards CLK over successive cycles, both directions, at every corner, 1.5
and 1.95 V; the table holds the worst of its ten runs, rounded up to 0.05 ns, as
`model/setuphold_figures.csv` keeps them. Its run: `make setuphold-sweep` of 2026-12-26 on the
drawn decoders (the tree committed as 8c9ee55; the file names its base d018d79 with the changes
then uncommitted), each figure the offset nearest CLK that passed at its worst run. RA's 1.0 ns
(0.5 ns before the decoders were drawn) is set at ss_cold, 1.5 V by the selected read word line
more than 50 ps late, with Q still right: on the drawn decoders a late RA reaches the
predecode outputs later against REN. The run has not been taken apart further; the candidates
are the predecoder's larger input devices (its glitch and delay fixes) on bp_ctrl's RA latches
(dlxtp_1) and the strip's bus wire (some 11 fF a predecode line). One reference cycle of
the fs_cold, 1.5 V run failed its pattern check (the write word line 51.5 ps early against the
50 ps criterion, after the failing WE hold cycles): the sweep records it, and the check below
passes at that corner. A hold or setup of 0 means that the
sweep's offset at the edge passed. Every sign-off checks the table: the setup and hold check
(row setuphold_check) changes each input, both directions, exactly at its setup and 0.1 ns
earlier, and exactly at its hold and 0.1 ns later, at every corner, 1.5 and 1.95 V, and must
count 0 failures. The timed model checks the same figures, and the self-test flow takes them
as its constraints. Each input is driven through
1 kOhm with 0.2 ns edges in every bench; each Q drives 20 fF.

## Cycle timing (CLK rising at 0, period 20 ns)

| signal | CLK high, 0 to 10 ns | CLK low, 10 to 20 ns |
|---|---|---|
| REN, RWL | selected row high from about 1 ns, if RE | low |
| LAT | Q latch transparent, only in a read cycle | closed, holds Q |
| PCHB | off | precharge on, only after RWL is low and LAT closed |
| WEN, WWL | selected row high from about 1 ns, if WE | high until 10 ns + t_W2 (self-timed) |
| W1, VSL | W1 high: the row's VSL lifted (cells written '1' with the assist) | W1 low: VSL grounded |
| W2, WBL | all WBL high | W2 high: the '0' bits' WBL low, written '0' over '1'; all high again only after WWL is below threshold |

Rules of use:
- A read and a write of one address in one cycle is a collision: the read sees W1's all-ones
  state. Reads of other words overlap writes freely.
- A word never written reads unknown.
- Q changes only in read cycles: from t_q_min after the edge (the hold of whatever samples it)
  to t_access it may move; from t_access it is the word read.
- Standby: CLK held low, WE = RE = 0, inputs at fixed levels; the data stay.
- Below 1.5 V no write is guaranteed by the macro: the mismatch write rows, the control's
  phases and the model's table start at 1.5 V, and the model returns X below it. The cell
  alone, under the phases' timing, writes, reads and holds with no failure in 200 samples down
  to 1.35 V (below, "Minimum supply").

Read access and Q hold as the timed model's table holds them (`model/bp_rf16x16_timing.svh`,
written by `make model-table` on the drawn decoders, 2026-12-26, the tree committed as 8c9ee55):
the model bench's block runs at 1.5 V, the corner's own supply and 1.95 V, each taken with the
table's guard of 6 % (t_access times 1.06, t_q_min times 0.94), so that the model is never
optimistic (design-review findings 22 and 23).

| corner (temperature) | t_access 1.5 V | t_q_min 1.5 V | corner supply | t_access there | t_q_min there | t_access 1.95 V | t_q_min 1.95 V |
|---|---|---|---|---|---|---|---|
| tt (27 C) | 2.36 | 0.79 | 1.8 V | 1.57 | 0.55 | 1.37 | 0.49 |
| ss_cold (0 C) | 3.11 | 1.04 | 1.5 V | 3.11 | 1.04 | 1.63 | 0.59 |
| ff_hot (85 C) | 1.86 | 0.64 | 1.95 V | 1.20 | 0.44 | 1.20 | 0.44 |
| fs_cold (0 C) | 2.38 | 0.83 | 1.5 V | 2.38 | 0.83 | 1.36 | 0.50 |
| sf_hot (85 C) | 2.29 | 0.74 | 1.95 V | 1.37 | 0.48 | 1.37 | 0.48 |

Against the whole macro's reference read (extracted column and decoders) at every corner, 1.5
and 1.95 V, the table's t_access is 0.039 to 0.115 ns later than the transistors' and its
t_q_min 0.040 to 0.085 ns earlier (rows model_access_late and model_q_min_early with their
_1v5 and _1v95 rows), 3.2 to 4.9 % off at each corner's supply (row model_access_error), in
CI's run of 14f8929.

## The specification's rows

Limits are the specification's (locked); figures from CI's run of 14f8929 (the drawn decoders). "Where" names the corner,
temperature and sample of the worst figure.

| row | limit | figure (where) | netlist | status |
|---|---|---|---|---|
| write_1_over_0: write '1' over '0', worst of 200 samples, 1.5 V, 0 and 85 C | <= 5 ns | 2.01 ns (fs_cold, 0 C, sample 155) | schematic cell, extracted wire loads and driver | met |
| write_unassisted_fails: the same with the source control tied to ground, fs_cold, 0 C | share >= 0.005 | 1 (200 of 200 fail) | schematic | met |
| write_0_over_1: '0' over '1' in the macro's cycle, 200 samples | 0 samples wrong | 0 of 2,000 | schematic | met |
| read_access: clock to valid data, 1.5 V, 0 and 85 C | <= 6 ns | 3.00 ns (ss_cold, 0 C) | extracted column and decoders | met |
| read_access_4ns (stretch) | <= 4 ns | 3.00 ns | extracted column and decoders | met |
| hold_margin_mean: hold noise margin, mean of 200 samples, 1.5 V | >= 120 mV | 380 mV (sf_hot, 85 C) | schematic | met |
| hold_margin_sigma | <= 25 mV | 5.7 mV (ss_cold, 0 C) | schematic | met |
| hold_margin_4sigma (goal): mean - 4 sigma | >= 120 mV | 359 mV (sf_hot, 85 C) | schematic | met |
| standby_current: whole macro, 1.95 V, ff, 85 C | <= 6 uA | 2.67 uA (all zeros; all ones 0.052 uA) | extracted column and decoders | met |
| lone_one_margin: RBL above the sense trip for 20 ns, 1.95 V, 85 C | >= 200 mV | 927 mV (ff_hot); sf_hot 1005 mV | extracted column | met |
| power_50mhz: one read and one write a cycle, alternating data, 1.8 V, tt, 27 C | <= 400 uW | 414.6 uW (382.8 uW on the schematic decoders) | extracted column and decoders | **missed** (`signoff/pending`) |
| function_50mhz: checkerboard and inverse on all words, reads overlapping writes, every corner | 0 words wrong | 0 at all five | extracted column and decoders | met |
| model_access_error: the timed model against the transistors, every corner | <= 15 % | 4.87 % (tt, 1.8 V; the model later) | model against extracted column and decoders | met |
| model_behaviour: X rules of the model | 0 failed checks | 0 of 78 | model | met |
| bist_function: March C- around the model | 0 failed checks | 0 of 750 checks | controller and model | met |
| bist_setup_slack: routed controller, slow and fast corners, 5 % derate | >= 0 ns | 1.946 ns (slow corner; fast 8.60 ns) | OpenROAD | met |
| bist_hold_slack | >= 0 ns | 0.153 ns (fast corner; slow 1.36 ns) | OpenROAD | met |
| bist_route_violations: route DRC and antenna | 0 | 0 (route DRC 0, antenna 0) | OpenROAD | met |
| vmin_1v35 (stretch): no failed write, read or hold in 200 samples at 1.35 V | 0 | 0 at all five corners (1,000 samples) | extracted column | met |

The drawn column's own sign-off (`signoff/bp_column.toml`, CI's run of 1974be6): DRC (the kit's KLayout deck
and Magic's rules) and LVS clean (156 devices and 56 ports matched), the farthest cell's read, RWL to SO,
0.94 ns worst (ss_cold, 85 C; limit 1.2 ns), SIGNOFF PASS. The project's own rows (the setup and
hold check, the model's signed errors, word-line glitches, the write deck's bounds, pattern checks) are in the README's results.

## Minimum supply

The vmin bench (`benches/vmin.sp`): one cell of the extracted column written '1' over '0',
read, written '0' over '1' and read inside the 50 MHz phases (ideal sources timed as bp_ctrl
times them at tt), then its hold butterfly against a 50 mV floor; a sample fails on any of the
five. Stretch row vmin_1v35 (1.35 V, every corner, 200 samples): 0 failures at all five corners
in CI's run of 1974be6. `make vmin-sweep` (`benches/vmin_sweep.py`), its run of 2026-12-25 on
commit 1974be6: samples failing in 200 at the two corners where samples failed at 1.35 V before
the cell was re-centred.

| VDD (V) | fs_cold, 0 C | ss_cold, 0 C |
|---|---|---|
| 1.500 to 1.350 (25 mV steps) | 0 | 0 |
| 1.325 | 1 (sample 64) | 0 |
| 1.300 | 31 | 2 |
| 1.275 | 120 | 53 |
| 1.250 | 185 | 144 |
| 1.225 | 199 | 194 |
| 1.200 | 200 | 199 |

The lowest supply with no failure in 200 samples at both corners is **1.35 V**, set by fs_cold
(slow NMOS, fast PMOS, cold). What fails first is the write of '1' over '0': A climbs through MA
to a plateau near VDD less MA's threshold and must pass INV2's trip early enough for B to fall
before W1 ends (`docs/failures.md`, entries 53 to 56). At 1.35 V, fs_cold, the slowest of 200
samples writes '1' 8.5 ns after WWL rises, of the 9.4 ns until W1 ends (trial runs of the vmin
bench with B saved; mean 4.4 ns).

## Curves

From the `spec/values.csv` of CI's run of 1974be6 and of `make curves` (the write and read
curves from its run of 2026-12-25 on commit 1974be6; the standby curve from its run of
2026-12-25 on the tree of commit 54b38a5, before issue 15 changed the cell, not run again: the
locked standby row moved from 2.65 to 2.66 uA between CI's runs of c5a6492 and 1974be6; the
curves gate nothing and are not part of the sign-off) by `docs/datasheet_plots.py` (`make
datasheet-plots`):

![write and read against supply](ds_write_read_vdd.png)

Write '1' over '0' (nominal, on the macro's own drive, 0 C, at the write's slow-NMOS corners,
with the worst of 200 mismatch samples at 1.5 V) and read access (0 C, at ss_cold, with every
corner at 1.5 V) against supply. Rows curve_write_vdd (the nominal twin, `benches/write_twin.sp`)
and curve_read_vdd with write_1_over_0 and read_access. The 200-sample write rows run on the
sampled deck, whose drive is bounded against the macro's at 1.5 V only (review finding 14), so
the mismatch spread is shown at 1.5 V only.

![standby against temperature](ds_standby_temp.png) ![hold margin](ds_hold_margin.png)

Standby of the whole macro at ff_hot, 1.95 V against temperature (curve_standby_temp with
standby_current); the hold noise margin of 200 mismatch samples at 1.5 V at tt, 0 and 85 C
(curve_hold_margin_samples, which ran at tt only: its runs are the locked hold rows' own at tt).
The lowest mean over every corner is 382 mV at sf_hot, 85 C, sigma at most 6.2 mV (the table
above). At ss_cold, 1.95 V the macro draws 6.4 uA in standby at 27 C (a trial run outside any
row): the kit's ss model of the W2 delay cells' hvt PMOS (dlygate4sd3_1, 0.42/0.5 um) falls in
a bin whose parameters BSIM4's own check rejects (`docs/failures.md` entry 42); no row holds
standby at ss_cold.

![bp_column](bp_column.png)

The drawn column: 16 cells over the precharge, keeper, sense, write driver and one row's
source control, 7.20 um wide (`layout/bp_column.tcl`; `docs/layout_png.py`).

![bp_core](bp_core.png)

The drawn core, 148.28 x 61.28 um (9,087 um2, 35.5 um2 a bit against the column's 27.6): the
write decoder strip at the left drives WWL0 to WWL15, the read strip, mirrored, at the right
drives RWL0 to RWL15, each word line the columns' metal 3 across all 16 columns; the ports are
on the bottom edge (`layout/bp_core.tcl`). Each drawn cell has its own sign-off configuration
(CI's run of 14f8929):

| cell | size (um) | DRC, LVS | its row | figure, worst (where) | limit |
|---|---|---|---|---|---|
| bp_wldrv | 7.24 x 3.08 | clean; 14 devices | EN to the far end's WL, 16 columns' load, 1.5 V | 0.467 ns (ss_cold, 0 C) | 0.55 ns |
| bp_predec | 13.57 x 11.40 | clean; 40 devices | address to outputs at the corner's supply; unselected peaks | 0.726 ns (ss_cold; its limit 0.89), peaks 111 mV (ff_hot) | each corner's allowance; 200 mV |
| bp_core | 148.28 x 61.28 | clean; 3,024 devices, 46 ports | REN to SO0, column 0's cell 15 through the read strip, 1.5 V | 1.49 ns (ss_cold, 0 C) | 1.75 ns |

## The timed model

`model/bp_rf16x16.sv`, for simulating the chip around the macro in Icarus (`iverilog -g2012`):

    iverilog -g2012 -I model -o sim.vvp model/bp_rf16x16.sv your_tb.sv && vvp sim.vvp

    bp_rf16x16 #(.CORNER("ss_cold")) u_rf (.CLK(clk), .WE(we), .WA(wa), .D(d),
                                           .RE(re), .RA(ra), .Q(q), .VDD(vdd));

`VDD` is an `input real` in volts; `CORNER` one of tt, ss_cold, ff_hot, fs_cold, sf_hot. It
writes at CLK rising; gives Q X from t_q_min to t_access after a read edge and holds it
otherwise; X on a read and a write of one address in one cycle; X for a word written below
1.5 V or never written; and makes the captured value X when an input breaks the setup or hold
of the pin table (Icarus runs no `$setup`/`$hold`, so the model checks each input's last
change itself). Its t_access is never earlier and its t_q_min never later than the transistors'
at any corner, 1.5 or 1.95 V, and its read access is within 4.9 % of theirs (CI's run of
1974be6, rows model_access_late, model_q_min_early and model_access_error); the README's "Timed
model" gives every rule.

## The self-test

`rtl/bp_bist.sv`, bp_bist: a March C- controller, one clock, synchronous active-high reset,
synthesisable (Yosys `synth`: 261 cells; 544 after the flow's synthesis to sky130hd and 587 placed, `bist_flow`). March C-
(up/down w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; up/down r0) over the data backgrounds
0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF, '1' being each background's complement; each read
and each write in its own cycle, never reading k or k + 1 in the cycle that writes k
(design-review finding 11), 800 accesses in all. Its macro-facing outputs are registers that
drive WE, WA, D, RE, RA directly; it compares Q two edges after issuing a read.

| port | what |
|---|---|
| clk, rst | clock (the macro's CLK), synchronous reset, active high |
| start | a run starts at the first clk with start = 1 after reset |
| busy, done, fail | running; finished; a mismatch was found (done and fail hold until reset) |
| fail_addr, fail_bit, fail_elem, fail_bg | the first mismatch: word, lowest failing bit, March element 0 to 5, background 0 to 4 |
| mem_we, mem_wa, mem_d, mem_re, mem_ra, mem_q | to and from the macro's WE, WA, D, RE, RA and Q |

Its bench (`tests/bist_tb.sv`, `make bist`, row bist_function) runs it around the timed model
at ss_cold, 1.5 V and ff_hot, 1.95 V, with its outputs delayed by the earliest and the latest
clock to output that the flow holds them to, and faults placed in the model's array: stuck-at
0 and 1, idempotent and inversion coupling between neighbouring words both ways and a far
pair, and bit 3 of a word forcing its bit 4; each is reported with the victim's word and bit.
Its flow (`flow/`, `make bist-flow`, rows bist_*): the controller alone through the stock
OpenROAD flow (sky130hd), the slow (ss, -40 C, 1.40 V) and fast (ff, -40 C, 1.95 V) Liberty
corners, a 5 % derate, its macro-facing pins constrained by the pin table's setup and hold and
by the read access limit (6 ns) and Q hold (0.1 ns) rows (`flow/io_budget.py`).

## Open

`signoff/pending` lists everything not met: power_50mhz, 414.6 uW at tt, 1.8 V against the
specification's 400 uW since the decoders were drawn (382.8 uW on the schematic decoders; the
drawn strips' enable and predecode wire and the predecoder's sizes, `docs/failures.md` entry
64); the listed miss ra_setup_inside_fails (a read with RA 0.2 ns inside its setup still reads
right: the setup figure is set by the word line's time, not by the data, review finding 16);
and the sign-off's time (the README's "Run time").
