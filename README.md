# Bidport

Bidport is a 16-word by 16-bit two-port register file on SKY130: one synchronous write
port and one synchronous read port, one write and one read each cycle at 50 MHz, from
1.95 V down to 1.5 V, 0 to 85 C. It is the sample buffer of a wearable ECG/PPG chip,
whose filter core runs from a low, drooping supply; its cell, inside the write's phases,
writes, reads and holds down to 1.35 V with no failure in 200 samples at every corner.

Its cell is a single-ended 5T write core with a 2T read buffer. Writing '1' over '0'
through one NMOS access is the cell's weak point at low voltage; a per-row source control
lifts the source of the bitline-side driver by about one threshold (a diode-connected
NMOS) while the row is written, and grounds it in read and standby. The write takes two
phases in one cycle: W1 (CLK high) writes every '0' of the row to '1' with the lift, W2
(CLK low, self-timed) writes the '0' bits back with the source grounded.

Every block is on transistors and signed off at every corner, with the mismatch rows. The
core is drawn in Magic from the kit's device generators: the column (bp_column: 16 cells,
precharge, keeper, sense, write driver and one row's source control), the word-line driver
bp_wldrv and the predecoder bp_predec as leaves, the decoder strip at the row pitch, and the
core (16 columns between the write and the read strip), each DRC and LVS clean in its own
sign-off configuration; every macro bench simulates the columns' and the strips' extraction
with bp_ctrl and bp_dio on the schematic. A timed
SystemVerilog model (`model/bp_rf16x16.sv`) takes its access times from block runs at each
corner and its setup and hold checks from a bench that judges each input by what the macro
does; it is held to the transistors at every corner. A March C- self-test controller
(`rtl/bp_bist.sv`) runs around the model in Icarus with faults placed in its array, and goes
alone through the kit's stock OpenROAD flow with its macro-facing pins constrained by the
macro's setup, hold and access rows. The datasheet is `docs/datasheet.md`. Everything not met
is listed in `signoff/pending`, which CI prints.

## Blocks

```
  CLK WE WA[3:0] D[15:0]                       RE RA[3:0]
   |   |    |       |                            |    |
 +-v---v----v-------|----------------------------v----v--+
 | bp_ctrl: address/enable registers, clock phases        |
 +--+--------+--------+-------+------------+-------+------+
    |WAQ,WEN |W1      |W2,LAT |PCHB        |RAQ,REN
 +--v-------+|        |       |         +--v---------+
 |bp_dec4to16||       |       |         |bp_dec4to16 |
 | write    ||        |       |         | read       |
 +--+-------+|        |       |         +--+---------+
    |WWL[15:0]        |       |            |RWL[15:0]
 +--v--------v--------|-------v------------v-----------+
 | 16 x bp_column: 16 x bp_cell on WBL and RBL,         |
 |   bp_rsense, bp_wdrv, and row k's bp_srcctl -> VSL[k] |
 +--------+------------------------------+-------------+
          |WDB[15:0]                     |SO[15:0]
 +--------+------------------------------v-------------+
 | 16 x bp_dio: D register, WBL gating in W2, Q latch   |
 +------------------------------+----------------------+
                                Q[15:0]
```

| block (`cells/`) | what it is |
|---|---|
| bp_cell | 5T write core + 2T read buffer; access MA 1.7/0.15 as two 0.85 um fingers on one WBL strip, for the write of '1' down to 1.35 V; INV2 skewed low (lvt MN2 4/0.15 as two 2 um fingers, one instance a finger as drawn; MP2 0.42/0.5); INV1 MP1 0.42/0.5, MN1 0.85/0.15 |
| bp_srcctl | per-row source control: switch NMOS grounds VSL except while WWL and W1 are high; then a diode-connected NMOS holds it |
| bp_wdrv | inverter write driver, WBL = not WDB |
| bp_rsense | precharge PMOS, half-latch keeper (0.42/1), trip-high sense inverter |
| bp_column | 16 bp_cell, bp_rsense, bp_wdrv and one bp_srcctl: the drawn block (`layout/bp_column.tcl`) |
| bp_wldrv | one row's word-line driver: NAND3 of the enable and two predecoded lines, driver of five 1 um hvt PMOS fingers and three 0.5 um NMOS fingers; drawn (`layout/bp_wldrv.tcl`) |
| bp_predec | 2-to-4 predecode of both address pairs: input inverters and eight NOR2; drawn (`layout/bp_predec.tcl`) |
| bp_dec4to16 | static 4-to-16 decoder, for WWL and RWL: bp_predec and 16 bp_wldrv, drawn as one strip at the row pitch (`layout/bp_dec4to16.tcl`) |
| bp_core | the 16 columns between the write and the read decoder strips: the drawn core (`layout/bp_core.tcl`) |
| bp_dio | D register, WDB = W2 and not D, Q latch (kit standard cells) |
| bp_ctrl | input registers and latches, clock phases W1, W2 (self-timed), LAT, PCHB (kit standard cells) |
| bp_rf16x16 | the macro |

Benches are plain ngspice decks in `benches/`; the macro benches' port stimulus in
`benches/stim/` is written by `benches/stimulus.py` (`make stim`). The sampled write deck
(`benches/write.sp`) keeps on transistors only what the write goes through: one row of 16
cells with its bp_srcctl (`write_row.inc`), the 16 bp_wdrv, the row's bp_wldrv and column 0's
WDB gate, driven by sources bounded to be no kinder than the macro (`write_phases.inc`). Its
nominal twin (`write_twin.sp`) runs that drive beside the macro's own bp_ctrl, write decoder
and bp_dio (`write_drive.inc`) and prints the intervals that the cell sees by the same probes
(`write_intervals.inc`): W1's overlap with WWL, the '0' write's window from WBL0 falling to WWL
below 0.45 V, the guard from there to WBL0 rising, and WWL's edges; the project rows
write_bound_* hold the macro's to the bounded ones at every corner, 0 and 85 C (design-review
finding 14). Notes: `docs/benches.md` (each bench: what it simulates, its figures, the reasons
for its settings), `docs/devices.md` (one-device figures), `docs/review.md` (review table),
`docs/failures.md` (design failures, each with cause and fix).

## Layout

`layout/bp_column.tcl` (`make layout`: Magic in batch, about a second) draws bp_cell once from
the kit's device generators, every device with the schematic's finger count and finger width
(MN2 as two 2 um lvt fingers sharing the drain B; MA as two 0.85 um fingers sharing WBL, in one
diffusion with MN1), and places it 16 times as rows 0 to 15,
rows 2j+1 mirrored about the VDD rail and nwell that they share with row 2j. bp_srcctl,
bp_rsense and bp_wdrv sit below the array at the column's 7.20 um pitch. Metal 2 runs
vertical (VDD, RBL, a grounded line between the two bitlines, WBL), metal 3 horizontal (each
row's WWL, RWL and VSL, and PCHB and W1, reaching both side edges so that columns abut);
every port is labelled on metal in the top cell. The GDS and the extraction go to `build/`.

![bp_column](docs/bp_column.png) ![rows 0 and 1](docs/bp_cell_pair.png)

`docs/bp_column.png` is the whole column (the array over the periphery), `docs/bp_cell_pair.png`
rows 0 and 1; both drawn by `docs/layout_png.py` (`make layout-png`) from the GDS.

The core, `layout/bp_core.tcl`, places the 16 columns abutted (x 0 to 115.20 um) between two
decoder strips: the write strip at the array's left edge drives WWL0 to WWL15, the read strip,
the same cell mirrored left to right, at its right edge drives RWL0 to RWL15, each row's strip
on the array's row. Each word line is the columns' metal 3 across all 16 columns, so the far
column's word line is the one the core's row measures. In each 1.50 um gap the script draws the
rails in metal 1 and, a row, a via on the strip's output bar with a metal 3 stub to the row's
WWL or RWL track; metal 4 lines join each column's source control (SCWWL, SCVSL) to its row's
WWL and VSL; W1 and PCHB go down the gaps to the bottom edge, where every port is labelled (the
columns' WDB and SO, the strips' address and enable inputs, VDD and VSS). There is no other
wire and no router. The strip, `layout/bp_dec4to16.tcl`, is a bus zone of eleven metal 2 lines
(VSS, VDD, EN, P0 to P3, G0 to G3) beside 16 bp_wldrv, rows mirrored in pairs about shared rails
as the columns' are, with each row's EN, P and G joined to its lines by metal 1 jumpers, and
bp_predec below the rows, beside the columns' periphery. The 16 drivers are one drawn cell in
one orientation but the mirror, so every row's word line sees the same driver.

| drawn cell | size, drawn edges (um) | area a bit | own configuration |
|---|---|---|---|
| bp_wldrv | 7.24 x 3.08 | | `signoff/bp_wldrv.toml` |
| bp_predec | 13.57 x 11.40 | | `signoff/bp_predec.toml` |
| bp_dec4to16, the strip | 15.04 x 61.28 | | DRC and LVS in `signoff/bp_core.toml` |
| bp_column | 7.20 x 61.28 (441.2 um2) | 27.6 um2 | `signoff/bp_column.toml` |
| bp_core | 148.28 x 61.28 (9,087 um2) | 35.5 um2 | `signoff/bp_core.toml` |

The sign-off's own bounding boxes hold the implants past the drawn edges: bp_column 458.6 um2,
bp_core 9,128.1 um2, bp_wldrv 27.5 um2, bp_predec 154.6 um2. The strips and gaps take 22 % of the
core. `cells/bp_core.spice` is the core's schematic (LVS); `cells/bp_rf16x16.spice` holds the
same blocks flat, since the benches probe them by name. In every macro bench the decoders are
the strip's extraction (bp_predec, the drivers and the wire between them), the columns
bp_column's.

![bp_core](docs/bp_core.png)

![write strip, rows 0 to 3](docs/bp_strip_rows.png)

`docs/bp_core.png` is the whole core (write strip, 16 columns, read strip), labels hidden;
`docs/bp_strip_rows.png` the write strip's rows 0 to 3 (the bus lines, the drivers, the gap)
beside column 0.

## Results

Figures from CI's whole sign-off run of 2026-12-26 (`bash .ci/run` on a clean clone of commit
14f8929, which runs `make test`: `signoff run signoff/bidport.toml` and the drawn cells' own
configurations; the tables are `build/signoff/*/spec/table.md`). Issue 16 drew the decoders,
and every macro bench now simulates the strip's extraction: against CI's run of 44395be on
the schematic decoders, CLK to RWL15 at ss_cold, 1.5 V, 0 C grew from 0.89 to 1.20 ns (REN now
drives the strip's EN wire and the drivers' own wiring; `docs/failures.md` entry 63), so
read_access rose from 2.66 to 3.00 ns and the model's table and RA's setup (0.5 to 1.0 ns)
were taken again; power rose from 382.8 to 414.6 uW, over its 400 uW (entry 64, listed in
`signoff/pending`); the word-line glitches rose from 62.5 and 72.5 to 69.4 and 82.5 mV;
write_1_over_0 fell from 2.11 to 2.01 ns and write_margin rose from 149.4 to 156.2 mV, with
the drawn driver's extraction in the sampled deck and its bounded EN 50 ps later (entry 60);
neither move was taken apart further. Standby moved by 0.01 uA. Issue 15
re-centred the cell for 1.35 V (`docs/failures.md`, entries 53 to 56): MA as two 0.85 um fingers
in place of one of 0.8 um, MN1 0.85/0.15 in place of 0.55/0.15, MP1 0.42/0.5 in place of
0.42/1; the cell and the row pitch stay 7.20 x 3.08 um. Against CI's run of c5a6492, before it:
vmin_1v35 is met (0 of 1,000 samples fail at 1.35 V, against 27), write_1_over_0 fell from 2.94
to 2.11 ns and write_margin rose from 121.2 to 149.4 mV (MA drives A higher and faster in W1);
power rose from 370.6 to 382.8 uW, 96 % of its limit (the second MA gate adds some 0.8 fF a
cell to the write word line and 0.3 fF to WBL, one-device runs; how the 12.2 uW divide among
the lines and the cells was not run); the hold rows moved
by 2 mV or less (mean 380 against 382 mV, sigma 5.7 against 6.2 mV), standby by 0.01 uA, and
read_access, lone_one_margin and function_50mhz not at all. Every
macro bench (read, macro, power, standby, lone1) and the vmin bench simulate the extracted
column (capacitance only) with the rest of the macro on the schematic; signoff's table calls
such a row "met on the schematic", as the other blocks are schematic. The write and hold rows
run on the schematic cell, as the locked rows name it, with the write deck's wire loads taken
from the extraction. "schematic" is CI's run of 2026-12-24 (commit 6f80238), before the column
was drawn, with hand-added wire loads. "tt" is the nominal run at tt of the new run where the
row holds tt; "worst" is over every corner, temperature and sample that the row names.

| row (limit) | conditions | schematic, worst | drawn: tt | drawn: worst (where) | status |
|---|---|---|---|---|---|
| read_access (<= 6 ns; stretch read_access_4ns <= 4 ns) | 5 corners, 1.5 V, 0 and 85 C | 2.27 ns (ss_cold, 0 C) | 2.32 ns (0 C), 2.17 ns (85 C) | 3.00 ns (ss_cold, 0 C; 2.66 ns on the schematic decoders) | met |
| lone_one_margin (>= 200 mV) | ff_hot and sf_hot, 1.95 V, 85 C | 939 mV (ff_hot) | | 927 mV (ff_hot); sf_hot 1005 mV | met |
| function_50mhz (0 words wrong) | every corner | 0 | 0 | 0 at all 5 corners | met |
| power_50mhz (<= 400 uW) | tt, 1.8 V, 27 C | 326 uW | 414.6 uW | | **missed** (listed in `signoff/pending`; 382.8 uW on the schematic decoders) |
| standby_current (<= 6 uA) | ff_hot, 1.95 V, 85 C, larger of all zeros and all ones | 2.65 uA | | 2.67 uA (all zeros; all ones 0.052 uA) | met |
| write_1_over_0 (<= 5 ns) | 200 samples, 5 corners, 1.5 V, 0 and 85 C | 2.28 ns (fs_cold, 0 C, sample 117) | 0.92 ns (worst sample) | 2.01 ns (fs_cold, 0 C, sample 155; 2.11 ns on the schematic decoders) | met |
| write_unassisted_fails (share >= 0.005) | fs_cold, 0 C, 1.5 V, source control tied to ground, 200 samples | 1 | | 200 of 200 fail (share 1) | met |
| write_0_over_1 (0 samples wrong) | 200 samples, 5 corners, 1.5 V, 0 and 85 C | 0 | 0 | 0 in all 2,000 | met |
| hold_margin_mean (>= 120 mV) | 200 samples, 5 corners, 1.5 V, 0 and 85 C | 382 mV (sf_hot, 85 C) | 465 mV (0 C), 439 mV (85 C) | 380 mV (sf_hot, 85 C) | met |
| hold_margin_sigma (<= 25 mV, stretch) | as above | 6.2 mV | 5.5 mV (0 C), 5.3 mV (85 C) | 5.7 mV (ss_cold, 0 C) | met |
| hold_margin_4sigma (goal, >= 120 mV) | mean - 4 sigma | 359 mV | | 359 mV (sf_hot, 85 C) | met |
| vmin_1v35 (0 failures, stretch) | 200 samples, 5 corners, 1.35 V | 3 samples fail (fs_cold) | 0 | 0 at all five corners (before issue 15: 25 samples failed at fs_cold, 2 at ss_cold) | met (stretch) |
| model_access_error (<= 15 %) | every corner at its supply: the committed model in Icarus against a fresh macro read (the reference read, `benches/model_read.sp`) | | 4.87 % (1.8 V) | 4.87 % (tt); ss_cold 3.83 %, fs_cold 3.52 %, ff_hot 3.35 %, sf_hot 3.23 %: the model is later than the transistors everywhere, by its 6 % guard less the block runs' early reading | met |
| model_behaviour (0 failed checks) | model_tb in Icarus, 70 checks | | 0 | | met |
| bist_function (0 failed checks) | March C- controller around the model in Icarus, four harnesses, 750 checks | | 0 | | met |
| bist_setup_slack, bist_hold_slack (>= 0 ns) | the controller routed by the stock OpenROAD flow, slow and fast Liberty corners, 5 % derate | | | setup 1.946 ns (slow; fast 8.60), hold 0.153 ns (fast; slow 1.36) | met |
| bist_route_violations (0) | route DRC and antenna | | | 0 and 0 (544 cells after synthesis, 587 placed; the flow 157 s on two threads) | met |

The project's own rows (`signoff/bidport.toml`), same runs:

| row (limit) | conditions | schematic, worst | drawn: tt | drawn: worst (where) | status |
|---|---|---|---|---|---|
| wwl_glitch, rwl_glitch (<= 200 mV) | macro bench, every corner | 8.0 mV, 5.1 mV (ff_hot) | 58.1 mV, 69.2 mV | 69.4 mV, 82.5 mV (ff_hot; 62.5 and 72.5 mV at sf_hot on the schematic decoders) | met: the drawn word lines couple (`docs/review.md`, finding 8) |
| read_pattern (0 words) | read bench, 5 corners, 1.5 V, 0 and 85 C | 0 | 0 | 0 | met |
| q_hold_time (>= 0.1 ns, stretch) | ff_hot, 1.95 V | 0.49 ns | | 0.49 ns (0.50 ns in CI's run of 818bffe, one step of the read bench's 10 ps grid) | met |
| power_pattern, standby_pattern, lone1_pattern (0) | as their benches | 0 | 0 | 0 | met |
| standby_flat (<= 2 %) | ff_hot, 1.95 V | 1.36 % | | 1.10 % | met |
| write_margin (>= 100 mV) | fs_cold, 0 C, 1.5 V, 200 samples | 121.6 mV (sample 140) | | 156.2 mV (sample 114; 149.4 mV on the schematic decoders) | met |
| write_1_over_0_nominal (<= 5 ns) | 5 corners, 1.5 V, 0 and 85 C, no mismatch | 1.40 ns (fs_cold, 0 C) | 0.72 ns (0 C), 0.55 ns (85 C) | 1.40 ns (fs_cold, 0 C) | met |
| write_bound_w1_overlap, _w0_window, _guard, _wwl_rise, _wwl_fall (slack >= 0) | nominal twin, 5 corners, 1.5 V, 0 and 85 C | 0.55 ns, 0.17 ns, 0.15 ns, 4.0 ps, 0.2 ps | 1.01 ns, 2.29 ns, 0.122 ns, 6.0 ps, 39.8 ps (0 C) | 0.725 ns (ss_cold, 0 C), 0.512 ns (ss_cold, 0 C), 44.5 ps (ff_hot, 85 C), 3.9 ps (ss_cold, 0 C), 27.1 ps (fs_cold, 85 C), the drawn driver in both halves (finding 24) | met |
| write_bound_t_write1, _t_write0 (slack >= 0) | as above: the sampled deck's write time less the macro's | | 21.4 ps, 2.4 ps (0 C) | 8.8 ps (sf_hot, 0 C), 1.36 ps (ff_hot, 85 C) | met |
| write_pattern (0 cells) | 200 samples, as write_1_over_0 | 0 | 0 | 0 | met |
| one_phase_lift_collapse (<= 100 mV, stretch) | tt, 1.5 and 1.8 V | 33 mV, 46 mV | 43 mV, 55 mV | | met: the lift collapses with one phase |
| device_* (stretch, printed) | one device, each corner | | nfet 680 mV, pfet 730 mV | `docs/devices.md` | printed |
| model_table_drift (<= 2 %) | model bench's block runs alone, every corner, 1.5 V, the corner's supply and 1.95 V, against the committed table, both with the 6 % guard | | 0.0043 % | 0.0077 % (ff_hot; the table was written again on the drawn decoders, `make model-table`) | met |
| model_access_late, model_q_min_early, each with its _1v5 and _1v95 rows (>= 0 ns) | the committed model against the reference read, every corner at its own supply and at 1.5 and 1.95 V: its t_access less the transistors', the transistors' t_q_min less its | | 0.073 ns, 0.047 ns (1.8 V); 0.093 ns, 0.069 ns (1.5 V); 0.052 ns, 0.050 ns (1.95 V) | 0.039 ns (ff_hot, 1.95 V), 0.040 ns (fs_cold, 1.95 V) | met: the model is never optimistic |
| forced_step_macro, forced_step_read, forced_step_power (<= 0.1 ns), forced_step_read_q (<= 0.05 ns), forced_step_setuphold (<= 0.045 ns) | the largest time step inside each bench's forced windows, at the runs of its rows above (design-review finding 21) | | macro 0.087 ns; read 0.088 and 0.044 ns (0 C); power 0.087 ns; setup and hold check 0.040 ns (1.5 V) | macro 0.087 ns; read 0.089 ns, across Q's edges 0.045 ns; setup and hold check 0.041 ns | met |
| setuphold_check (0 cycles failed, new) | setup and hold check, every corner, 1.5 and 1.95 V: each input at the model's setup and hold and 0.1 ns beyond, both directions | | 0 (1.5 and 1.95 V) | 0 at all ten | met |
| setuphold_check_pattern (0 checks, new) | as above | | 0 | 0 | met |
| ra_setup_confirm (0 words) | read bench, ss_cold, 1.5 V, RA 0.5 ns before CLK | | | 0 (t_access 2.67 ns) | met |
| ra_setup_inside_fails (at least 1 word) | the same, RA 0.3 ns before CLK | | | 0 (t_access 2.81 ns) | missed: listed in `signoff/pending` with three recorded attempts (design-review finding 16) |
| curve_hold_margin_samples (printed, for the datasheet) | the hold rows' 200 samples at tt, 0 and 85 C | | the locked hold rows' own runs | | printed (`docs/datasheet.md`) |

The drawn column's own configuration (`signoff/bp_column.toml`, kind analog, same five corners),
same CI run: **SIGNOFF PASS**. DRC (the kit's KLayout deck and Magic's full rules): no
violation. LVS: 156 devices and 56 ports match (140 before issue 15's second MA finger). Area
(bounding box) 458.6 um2 (7.45 x 61.6 um with implants; the pitch is 7.20 um, the cell 7.20 x
3.08 um, both unchanged by issue 15). Wiring 197.0 fF in all: WBL 18.6 fF, RBL 17.6 fF, WBL to
RBL 0 fF (a grounded metal 2 line runs between them), each row's WWL 1.9 to 2.1 fF, RWL 2.3 fF
and VSL 2.2 fF a column. Its rows:

| row (limit) | conditions | tt | worst (where) | status |
|---|---|---|---|---|
| column_read (<= 1.2 ns, the architecture's RWL-to-SO budget) | column alone, ideal drive: the farthest cell's read, RWL to SO, 5 corners, 1.5 V, 0 and 85 C | 0.75 ns (0 C), 0.76 ns (85 C) (schematic: 0.61 ns) | 0.94 ns (ss_cold, 85 C; schematic 0.77 ns) | met |
| column_lone_one (>= 200 mV) | ff_hot and sf_hot, 1.95 V, 85 C | | 927 mV (ff_hot) | met |
| column_pattern (0 cells) | every corner | 0 | 0 | met |
| planted fault column_rbl_via_missing (`tests/faults/`) | bp_cell drawn without the via between MR1's drain and RBL | | caught by LVS | caught |

The drawn leaves' and the core's own configurations (kind analog, the same five corners), same
CI run, each **SIGNOFF PASS**, DRC (the kit's KLayout deck and Magic's full rules) and LVS
clean:

| configuration | LVS | row (limit) | conditions | tt | worst (where) | status |
|---|---|---|---|---|---|---|
| `signoff/bp_wldrv.toml` | 14 devices, 6 ports | wldrv_delay (<= 0.55 ns: the read budget's 1.3 ns CLK to RWL less bp_ctrl's 0.746 ns CLK to REN) | EN 50 % to the far end's WL 50 %, 16 columns' read word line as an RC ladder, EN a 0.78 ns ramp, 5 corners, 1.5 V, 0 and 85 C | 0.384 ns (0 C), 0.359 ns (85 C) | 0.467 ns (ss_cold, 0 C) | met |
| `signoff/bp_predec.toml` | 40 devices, 14 ports | predec_delay_CORNER (each corner's time from the registered address to WEN in bp_ctrl) | address change to the outputs' last 50 % crossing, four NAND3 inputs and the bus line on each output, the corner's supply | 0.364 ns (limit 0.49) | 0.726 ns (ss_cold; limit 0.89) | met |
| | | predec_glitch (<= 200 mV), predec_pattern (0) | unselected outputs' peaks; outputs settled | | 111 mV (ff_hot); 0 | met |
| `signoff/bp_core.toml` | 3,024 devices, 46 ports | core_read (<= 1.75 ns: 2.5 ns of CLK to RWL and RWL to SO less 0.75 ns of CLK to REN) | column 0's cell 15 read through the read strip, REN 50 % to SO0 50 %, the core's extraction, 5 corners, 1.5 V, 0 and 85 C | 1.19 ns (0 C), 1.16 ns (85 C) | 1.49 ns (ss_cold, 0 C) | met |
| | | planted fault core_wl_open (`tests/faults/`) | the read strip's WL0 left without its via and stub | | caught by LVS | caught |

The step of each macro bench is checked by `make stepcheck` (design-review findings 19 and 21;
results in `docs/review.md`). Plots (`make plots`, `docs/plots.py`): `docs/write_tt_1v5.png` (the
two-phase write at tt, on the write deck's bounded sources) and `docs/read_tt_1v5.png` (reads
of both data edges at tt, on the extracted column), both drawn again from the committed benches
after CI's run of 1974be6, and not run again on the drawn decoders; the layout views
`docs/bp_column.png`, `docs/bp_cell_pair.png`, `docs/bp_core.png` and `docs/bp_strip_rows.png`
come from `make layout-png`. The datasheet's curves left the sign-off (issue 14; they gate
nothing): `make curves` runs curve_write_vdd, curve_read_vdd and curve_standby_temp
(`signoff/curves.toml`) with `signoff sim`. Its write and read curves were run again on commit
1974be6 (2026-12-25): write '1' over '0' on the macro's drive 1.31, 0.58, 0.34 and 0.23 ns at
fs_cold and 1.30, 0.61, 0.37 and 0.26 ns at ss_cold (1.5, 1.65, 1.8 and 1.95 V, 0 C; 1.78 to
0.30 and 1.72 to 0.33 ns before issue 15); read access at ss_cold, 0 C 1.66 ns (1.8 V) and
1.43 ns (1.95 V), as before. The standby curve is its run of 2026-12-25 on the tree of commit
54b38a5, not run again: ff_hot, 1.95 V 0.235 uA (27 C) and 0.842 uA (55 C).
`docs/ds_write_read_vdd.png`, `docs/ds_standby_temp.png` and `docs/ds_hold_margin.png` are
drawn by `docs/datasheet_plots.py` (`make datasheet-plots`) from the `spec/values.csv` of CI's
run of 1974be6 and of those curves runs.

## Use

The project needs `signoff`, the project's sign-off command (installed on this kind of
machine with ngspice, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`). Its last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list `signoff/pending`; that is where the project stands.

- `make` runs the main job: the 50 MHz function bench of the whole macro at tt (about 15
  minutes on one core; figure in the run-time table) and prints its pattern check
  (`errors = 0`). It draws the column first (`make layout`).
- `make layout` draws the column, bp_wldrv, bp_predec, the strip and the core
  (`layout/*.tcl`, Magic in batch, some 10 seconds) into `build/gds/`; the sign-off extracts
  them.
- `make test` runs the tests, the same command that `.ci/run` calls: the layout, the stimulus
  files and generated decks are what their generators write, the setup and hold check's deck
  (`make setuphold-check-deck`), the whole sign-off of the macro `signoff run
  signoff/bidport.toml`, then each run's profile against the budget (`make runtimes`), and the
  drawn cells' own configurations `signoff/bp_column.toml`, `bp_wldrv.toml`, `bp_predec.toml`
  and `bp_core.toml` (DRC, LVS, extraction, each one's row and the planted layout faults),
  started when the macro's run reaches its faults; it fails if any sign-off or `make runtimes`
  fails.
- `make layout-png` draws the layout views in `docs/` from the GDS (`docs/layout_png.py`).
- `make runtimes` reads the last sign-off run's folders: per bench the runs, the time a run
  (ngspice's own), time points, iterations, transient time, peak memory, how many runs shared
  the machine, and the core-minutes against the architecture's budget; it fails on a run with
  no profile.
- `make curves` runs the datasheet's curves (`signoff/curves.toml`: write and read against
  supply, standby against temperature) with `signoff sim` into `build/curves/` (some 15
  minutes on 4 cores); they gate nothing and are not part of `make test`.
- `make stepcheck` runs each changed macro deck (macro, read, power, the model bench's
  reference read; standby and lone1 by name) at tt and at the corner of its worst figure, at
  its own time points and at a fixed 0.1 ns step, and compares every figure (design-review
  findings 19 and 21; not part of `make test`).
- `make setuphold-sweep` sweeps each input's setup and hold at every corner, 1.5 and 1.95 V
  (some 108 core-minutes) and writes `model/setuphold_figures.csv`, the figures that the model,
  its table, the check and the self-test's constraints read.
- `make vmin-sweep` runs the vmin bench at 200 samples at fs_cold and ss_cold from 1.5 down to
  1.2 V in 25 mV steps, and prints the failing samples and the lowest supply with none (some
  5,200 runs, some 18 minutes on 8 cores; not part of `make test`; its run is in the datasheet).
- `make model-tb` runs the timed model's own bench in Icarus (about a second); `make
  model-table` writes the model's timing table again from block runs at the five corners and
  three supplies (some 2.5 minutes on 5 cores; after a change to a read-path cell).
- `make bist` runs the self-test controller's bench around the timed model in Icarus (some
  seconds); `make bist-flow` takes the controller alone through the stock OpenROAD flow at
  `$FLOW_HOME` and prints its setup and hold slack and violations (some 3 minutes on 2
  threads); `make datasheet-plots` draws the datasheet's curves from the last sign-off's
  `spec/values.csv` and those of `make curves`.
- `bash .ci/run` installs what it uses (make, patch, bc, python3, Icarus; it checks that
  signoff, ngspice, magic, netgen, klayout, yosys, openroad and the stock flow are there),
  runs `make test`, prints `signoff/pending` and passes only when both configurations end in
  SIGNOFF OPEN or PASS.

## Timed model

`model/bp_rf16x16.sv` is the macro's behaviour as its equations, for simulating the chip
around it (Icarus 13, `iverilog -g2012`). One command compiles it with a bench of yours:

    iverilog -g2012 -I model -o sim.vvp model/bp_rf16x16.sv your_tb.sv && vvp sim.vvp

    bp_rf16x16 #(.CORNER("tt")) u_rf (.CLK(clk), .WE(we), .WA(wa), .D(d),
                                      .RE(re), .RA(ra), .Q(q), .VDD(vdd));

Ports: `CLK WE WA[3:0] D[15:0] RE RA[3:0]` in, `Q[15:0]` out, and `input real VDD`, the
supply in volts. `CORNER` is one of tt, ss_cold, ff_hot, fs_cold, sf_hot (the sign-off's
corners); any other stops the run with `$fatal`. Its rules:

- A write at CLK rising with WE = 1 stores D in word WA. Below VMIN_WRITE = 1.5 V (the lowest
  supply at which the locked mismatch write rows are met, design-review finding 12) the word
  becomes X. A word never written reads X.
- A read at CLK rising with RE = 1: Q holds until t_q_min after the edge, is X from t_q_min to
  t_access, then shows the word as it was at the edge. Q holds in cycles with RE = 0. A read
  below 1.5 V gives X.
- A read and a write of one address in one cycle: the read gives X (it sees the row lifted in
  W1); the write happens. A write to an unknown address makes that cycle's read X too.
- t_access and t_q_min come from the table at the corner, linear in VDD between its entries at
  1.5 V, the corner's own supply and 1.95 V, clamped outside.
- Setup and hold are checked by the model itself (Icarus runs no `$setup`/`$hold`,
  design-review finding 17): the time of each input's last change is kept, compared at CLK
  rising with the setup and after it with the hold. A violation of D makes the bits that broke
  it X in the written word; of WA, every word X (a wrong word line may pulse in W1); of WE, the
  addressed word X; of RA or RE, that read's Q X until the next read. An X or Z on an input at
  the edge counts as a violation; a CLK that goes to X may be an edge.

The timing table `model/bp_rf16x16_timing.svh` is generated by `model/timing.py`
(`make model-table`): t_access and t_q_min from the model bench's block runs at each corner
(CLK to RWL15 and to LAT through bp_ctrl and the read decoder at the macro's loads, RWL to SO
on the extracted column, SO and LAT to Q through bp_dio with 20 fF), at 1.5 V, the corner's
supply and 1.95 V, each taken with one guard of 6 %: t_access times 1.06, t_q_min times 0.94
(design-review finding 23; the block runs read up to 3.3 % early against the reference read,
and the table may drift 2 % from fresh block runs). Setup and hold come from
`model/setuphold_figures.csv`, the maxima of the setup and hold sweep at every corner, 1.5 and
1.95 V (`make setuphold-sweep`). Do not edit it.

The model's own checks are `tests/model_tb.sv` (`make model-tb`, row model_behaviour): 78
checks of read, idle, read; the collision; X 10 mV below VMIN_WRITE and none at it; Q's X
window at six supplies from 1.5 to 2.0 V; each input's setup and hold 20 ps either side of the
figures (read from `model/setuphold_figures.csv`, not from the table); a word never written.

## Self-test

`rtl/bp_bist.sv` (bp_bist) is a March C- controller for the macro: one clock, synchronous
reset, synthesisable (Yosys, `read_slang`). It runs March C- over the data backgrounds 0x0000,
0x5555, 0x3333, 0x0F0F and 0x00FF, '1' being each background's complement (second review,
case R2-1), each read and each write of an element in its own cycle and no read in a cycle
that writes (design-review finding 11): 800 accesses. It stops at the first mismatch with
done, fail, the word, the lowest failing bit, the element and the background; the ports are
in `docs/datasheet.md`.

- `tests/bist_tb.sv` (`make bist`, row bist_function): the controller around the timed model
  at ss_cold, 1.5 V and ff_hot, 1.95 V, its outputs delayed by the earliest and the latest
  clock to output that the flow holds them to; a reset test, a clean run, a reset inside a
  run, and stuck-at, idempotent and inversion coupling faults between neighbouring words both
  ways and a far pair, and bit 3 forcing bit 4 of one word, placed in the model's array, each
  checked for its reported word and bit; any X on a compared Q counts as a failure.
- `flow/` (`make bist-flow`, rows bist_setup_slack, bist_hold_slack, bist_route_violations):
  `flow/bist_flow.sh` runs the controller alone through the stock flow (sky130hd,
  `flow/config.mk`) with the hand-written `flow/bp_bist.sdc`, whose macro-facing budgets
  `flow/io_budget.py` writes from `model/setuphold_figures.csv` and the sign-off rows
  (read_access's limit and q_hold_time's), repairs at the slow and fast Liberty corners, routes, and times
  the routed database with one corner loaded at a time and a 5 % derate.
- `tests/faults/bist_overlap.patch` (a deliberate test bug): the overlapped schedule that
  reads k + 1 in the cycle that writes k; bist_function must fail on it.

## Run time

Measured in CI's run of 2026-12-26 (commit 14f8929) on this machine's 8 cores: `bash .ci/run`
took 46.9 minutes, of which `signoff run signoff/bidport.toml` took some 46.8 (spec 37.8,
faults 9.0); the drawn cells' own configurations ran during the faults, on the cores that they
leave idle. Budget (architecture, "Sign-off time, measured again"): 300 core-minutes and 45
minutes of `.ci/run`, both **missed** since the decoders were drawn (309.5 core-minutes; listed
in `signoff/pending`); CI's run of 44395be, on the schematic decoders, took 44.3 minutes and
282.2 core-minutes. Every bench that holds a decoder now simulates the strip's extraction
(264 devices and 637 capacitors a strip, in place of 168 devices): the macro bench took 988 s a
run against 921 s at the same time points, the setup and hold check 179 against 111 s. A run's
time moves by some 6 % between CI runs with nothing changed in it (CI's runs of c5a6492 and
3376db2, 288.3 and 272.2 core-minutes; 8c9ee55 and 14f8929, the same benches but two forced
windows, 311.3 and 309.5). `make runtimes` in the run of 14f8929 (each figure from the deck's
own run profile, `rusage all`; "at once" is the median number of runs that shared the machine
during a run; every run on one thread; no run waited between its deck's write and its start):

| bench | runs | time a run, median (longest) | time points | iterations | transient | peak memory | at once | core-minutes | budget |
|---|---|---|---|---|---|---|---|---|---|
| macro (35 cycles) | 5 | 988 s (1,029 s) | 11,030 | 46,551 | 953 s | 2,929 MB | 7.8 | 81.3 | 80: over |
| write | 2,210 | 1.17 s (2.4 s) | 401 | 1,301 | 0.57 s | 174 MB | 7.7 | 44.8 | 47 |
| vmin | 1,000 | 1.78 s (3.3 s) | 518 | 1,567 | 0.53 s | 136 MB | 7.9 | 30.7 | 29: over |
| read (10 locked, 2 RA, 1 Q hold) | 13 | 163 s (173 s) | 1,369 | 5,858 | 120 s | 2,923 MB | 8.0 | 35.3 | 40 |
| model (11 full runs, 5 blocks-only; ngspice runs) | 44 | 22 s (147 s) | 1,417 | 4,856 | 18 s | 2,927 MB | 7.9 | 33.0 | 30: over |
| setuphold_check | 10 | 179 s (188 s) | 7,726 | 37,922 | 173 s | 890 MB | 8.0 | 29.9 | 12: over |
| standby, power, lone1, devices, write_1phase | 11 | standby 589 s, power 480 s, lone1 20 s | | | | 2,941 MB | 8.0 | 18.5 | 25 |
| write_twin | 10 | 62 s (67 s) | 4,149 | 11,332 | 57 s | 893 MB | 7.7 | 10.2 | 14 |
| hnm | 2,000 | 0.26 s (0.5 s) | | | | 35 MB | 7.5 | 9.1 | 10 |
| faults (six; one standby transient, five corners of block runs) | 44 | 9.2 s (537 s) | 1,807 | 5,132 | 7.6 s | 2,940 MB | 2.0 | 16.8 | 13: over |
| all of bidport | 5,347 | | | | | | | 309.5 | 300: over |

Time points, iterations and transient are a run's medians. Not counted by `make runtimes`
(not ngspice runs): the self-test's flow (some 2.5 minutes on two threads) and the Icarus
benches (seconds). What took the time
down from CI's run of 818bffe (539.8 core-minutes, 77.5 minutes; `docs/failures.md` entries 41
and 43 to 51): the curves out of the sign-off (`make curves`), the setup and hold check (10
runs of 40 cycles) in place of the sweep (`make setuphold-sweep`), the model's reference read
(4 cycles) in place of read bench runs, forced time points by sines in place of breakpoints,
the operating point's `.ic` on each cell's A with gmin stepping from the start, and the macro
bench's pattern in 35 cycles in place of 48. On 2 cores the same work is some 155 minutes of
core time over two; CI's 120 would need the aim of 200 core-minutes.
