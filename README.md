# Bidport

Bidport is a 16-word by 16-bit two-port register file on SKY130: one synchronous write
port and one synchronous read port, one write and one read each cycle at 50 MHz, from
1.95 V down to 1.5 V, 0 to 85 C. It is the sample buffer of a wearable ECG/PPG chip,
whose filter core runs from a low, drooping supply.

Its cell is a single-ended 5T write core with a 2T read buffer. Writing '1' over '0'
through one NMOS access is the cell's weak point at low voltage; a per-row source control
lifts the source of the bitline-side driver by about one threshold (a diode-connected
NMOS) while the row is written, and grounds it in read and standby. The write takes two
phases in one cycle: W1 (CLK high) writes every '0' of the row to '1' with the lift, W2
(CLK low, self-timed) writes the '0' bits back with the source grounded.

Every block is on transistors and signed off on the schematic at every corner, with the
mismatch rows; the drawn column, the timed model, the March C- self-test and the datasheet
are later work. Everything not met or not built is listed in `signoff/pending`, which CI
prints.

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
| bp_cell | 5T write core + 2T read buffer; INV2 skewed low (lvt MN2 4/0.15 as two 2 um fingers, one instance a finger as it will be drawn; MP2 0.42/0.5), long MP1 (0.42/1) |
| bp_srcctl | per-row source control: switch NMOS grounds VSL except while WWL and W1 are high; then a diode-connected NMOS holds it |
| bp_wdrv | inverter write driver, WBL = not WDB |
| bp_rsense | precharge PMOS, half-latch keeper (0.42/1), trip-high sense inverter |
| bp_column | 16 bp_cell, bp_rsense, bp_wdrv and one bp_srcctl: the block to be drawn |
| bp_wldrv | one row's word-line driver: NAND3 of the enable and two predecoded lines, hvt PMOS driver |
| bp_dec4to16 | static 4-to-16 decoder: predecode and 16 bp_wldrv, for WWL and RWL |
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
finding 14). Notes: `docs/devices.md` (one-device figures), `docs/review.md` (review table),
`docs/failures.md` (design failures, each with cause and fix).

## Results

Figures from CI's whole sign-off run of 2026-12-24 (`bash .ci/run` on a clean clone of commit
b998998, which runs `make test` and so `signoff run signoff/bidport.toml`; its table is
`build/signoff/bidport/spec/table.md`), on the schematic with hand-added wire loads (bp_column
is not drawn yet). "tt" is the nominal run at tt from `signoff sim signoff/bidport.toml BENCH
--corner tt --samples 0` where the row holds no tt; "worst" is over every corner, temperature
and sample that the row names.

| row (limit) | conditions | tt | worst (where) | status |
|---|---|---|---|---|
| write_1_over_0 (<= 5 ns) | 200 samples, 5 corners, 1.5 V, 0 and 85 C | 0.88 ns (worst sample, 0 C) | 2.48 ns (fs_cold, 0 C, sample 187) | met |
| write_unassisted_fails (share >= 0.005) | fs_cold, 0 C, 1.5 V, source control tied to ground, 200 samples | fails (t_write 99, 27 C, nominal) | 200 of 200 fail (share 1) | met |
| write_0_over_1 (0 samples wrong) | 200 samples, 5 corners, 1.5 V, 0 and 85 C | 0 | 0 in all 2,000 | met |
| read_access (<= 6 ns; stretch <= 4 ns) | 5 corners, 1.5 V, 0 and 85 C | 1.88 ns (0 C), 1.73 ns (85 C) | 2.33 ns (ss_cold, 0 C) | met |
| hold_margin_mean (>= 120 mV) | 200 samples, 5 corners, 1.5 V, 0 and 85 C | 462 mV (0 C), 440 mV (85 C) | 385 mV (sf_hot, 85 C) | met |
| hold_margin_sigma (<= 25 mV, stretch) | as above | 6.2 mV (0 C), 6.0 mV (85 C) | 6.3 mV (ss_cold, 0 C) | met |
| hold_margin_4sigma (goal, >= 120 mV) | mean - 4 sigma | | 359 mV | met |
| standby_current (<= 6 uA) | ff_hot, 1.95 V, 85 C, larger of all zeros and all ones | 0.016 uA (1.95 V, 27 C, nominal) | 1.00 uA (all zeros; all ones 0.033 uA) | met |
| lone_one_margin (>= 200 mV) | ff_hot and sf_hot, 1.95 V | 1009 mV (1.95 V, 27 C, nominal) | 939 mV (ff_hot); sf_hot 1020 mV | met |
| power_50mhz (<= 400 uW) | tt, 1.8 V, 27 C | 327 uW | | met |
| function_50mhz (0 words wrong) | every corner | 0 | 0 at all 5 corners | met |
| function_50mhz_tt (project, 0 words wrong) | tt | 0 | | met |
| vmin_1v35 (0 failures, stretch) | 200 samples, 5 corners, 1.35 V | 0 | 2 (fs_cold, sample 122) | missed (stretch; `signoff/pending`) |
| model_access_error, model_behaviour | timed model | | | not built (`signoff/pending`) |
| bist_function, bist_setup_slack, bist_hold_slack, bist_route_violations | March C- controller | | | not built (`signoff/pending`) |

The project's own rows (`signoff/bidport.toml`), same run:

| row (limit) | conditions | tt | worst (where) | status |
|---|---|---|---|---|
| write_margin (>= 100 mV) | fs_cold, 0 C, 1.5 V, 200 samples | plateau 757, trip 488, margin 269 mV (1.5 V, 27 C, nominal) | 110 mV (sample 187) | met |
| write_1_over_0_nominal (<= 5 ns) | 5 corners, 1.5 V, 0 and 85 C, no mismatch | 0.57 ns (0 C), 0.42 ns (85 C) | 1.26 ns (fs_cold, 0 C) | met |
| write_pattern (0 cells) | 200 samples, as write_1_over_0 | 0 | 0 | met |
| one_phase_lift_collapse (<= 100 mV, stretch) | tt, 1.5 and 1.8 V | 33 mV, 46 mV (two-phase write: 499, 498 mV) | | met: the lift collapses with one phase |
| wwl_glitch, rwl_glitch (<= 200 mV) | macro bench, every corner | 4.4 mV, 3.6 mV | 7.9 mV, 6.5 mV (sf_hot) | met |
| read_pattern (0 words) | read bench, 5 corners, 1.5 V, 0 and 85 C | 0 | 0 | met |
| q_hold_time (>= 0.1 ns, stretch) | ff_hot, 1.95 V | 0.92 ns (1.5 V, 27 C) | 0.5 ns | met |
| power_pattern, standby_pattern, lone1_pattern (0) | as their benches | 0 | 0 | met |
| standby_flat (<= 2 %) | ff_hot, 1.95 V | 2.4 % (1.95 V, 27 C, nominal: the all-ones window, 9.7 to 9.5 nA, recovers more slowly with less leakage; the row holds ff_hot only) | 1.14 % (an earlier run, before the window fix of `docs/failures.md` entry 9, read 9.9 %) | met |
| device_* (stretch, printed) | one device, each corner | nfet 680 mV, pfet 730 mV | `docs/devices.md` | printed |

tt figures at 1.5 V and 27 C named "nominal" come from `signoff sim signoff/bidport.toml BENCH
--corner tt --samples 0`. Plots (`make plots`, `docs/plots.py`): `docs/write_tt_1v5.png` (the
two-phase write at tt) and `docs/read_tt_1v5.png` (reads of both data edges at tt).

## Use

The project needs `signoff`, the project's sign-off command (installed on this kind of
machine with ngspice and the SKY130 kit under `$PDK_ROOT`). Its last line is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list `signoff/pending`; that is where the first cut stands.

- `make` runs the main job: the 50 MHz function bench of the whole macro at tt (about 10
  minutes on one core: 519 s at tt in CI's sign-off run of 2026-12-24, with 8 runs sharing
  the machine) and prints its pattern check (`errors = 0`).
- `make test` runs the tests, the same command that `.ci/run` calls: the stimulus files
  are what their generator writes, two timed samples of each sampled bench and one timed
  macro run, and the whole sign-off `signoff run signoff/bidport.toml`.
- `bash .ci/run` installs what it uses (make, patch, bc, python3), runs `make test`,
  prints `signoff/pending` and passes only on SIGNOFF OPEN or PASS.

## Run time

Measured in CI's run of 2026-12-24 on this machine's 8 cores: `make test` took 58 minutes, of
which the whole `signoff run signoff/bidport.toml` took 56.3 minutes (spec 52.2, faults 4.1).
The budget is 60 minutes (CI has 120): met, with under 4 minutes to spare. An earlier whole run,
with one-thread plot and bench runs sharing the machine, took 71.5 minutes.

Where the time goes, from the CI run's folders (each run's deck written to its log last written,
one thread each):

| bench | runs | one run (median) | core time | budget a run |
|---|---|---|---|---|
| write | 2,210 | 7.7 s | 17,560 s | 2 s (unmet, `signoff/pending`) |
| macro (function, glitches) | 5 | 503 s (at most 519 s) | 2,490 s | 10 min |
| read | 11 | 145 s | 1,460 s | 10 min |
| vmin | 1,000 | 1.2 s | 1,200 s | |
| hnm | 2,000 | 0.2 s | 480 s | 0.5 s |
| power, standby, lone1, devices, write_1phase | 11 | | 540 s | |
| all | | | 23,700 s = 49 minutes on 8 cores | |

The write deck is 74 % of it: its row of 16 cells with the macro's own bp_ctrl, decoder and
bp_dio is about 800 kit transistors and some 2,000 Newton iterations a sample. At its 2 s budget
the whole run would project to about 22 minutes, which leaves room for the model, self-test and
extracted-column runs still to come. `make test` times one run of the sampled benches (two
samples, which `signoff sim` needs at the least: write 43.6 s, vmin 4.7 s, hnm 1.4 s in CI) and
one whole-macro transient (the read bench, 114 s) on one core before the sign-off, and prints
each whole-macro run's wall time after it (`make runtimes`); CI's log holds both.
