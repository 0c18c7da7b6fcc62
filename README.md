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

This is the first cut: every block on transistors, working at the typical corner. The
other corners, the mismatch rows, the drawn column, the timed model, the March C- self-test
and the datasheet are later work; everything not met or not built is listed in
`signoff/pending`, which CI prints.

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
| bp_cell | 5T write core + 2T read buffer; INV2 skewed low (lvt MN2 4/0.15, MP2 0.42/0.5), long MP1 (0.42/1) |
| bp_srcctl | per-row source control: switch NMOS grounds VSL except while WWL and W1 are high; then a diode-connected NMOS holds it |
| bp_wdrv | inverter write driver, WBL = not WDB |
| bp_rsense | precharge PMOS, half-latch keeper (0.42/1), trip-high sense inverter |
| bp_column | 16 bp_cell, bp_rsense, bp_wdrv and one bp_srcctl: the block to be drawn |
| bp_dec4to16 | static 4-to-16 decoder with word-line drivers (hvt PMOS), for WWL and RWL |
| bp_dio | D register, WDB = W2 and not D, Q latch (kit standard cells) |
| bp_ctrl | input registers and latches, clock phases W1, W2 (self-timed), LAT, PCHB (kit standard cells) |
| bp_rf16x16 | the macro |

Benches are plain ngspice decks in `benches/`; the macro benches' port stimulus in
`benches/stim/` is written by `benches/stimulus.py` (`make stim`). Notes: `docs/devices.md`
(one-device figures), `docs/review.md` (review table), `docs/failures.md` (design failures,
each with cause and fix).

## Results

RESULTS_TABLE

## Use

The project needs `signoff`, the project's sign-off command (installed on this kind of
machine with ngspice and the SKY130 kit under `$PDK_ROOT`). Its last line is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list `signoff/pending`; that is where the first cut stands.

- `make` runs the main job: the 50 MHz function bench of the whole macro at tt (about 13
  minutes on one core) and prints its pattern check (`errors = 0`).
- `make test` runs the tests, the same command that `.ci/run` calls: the stimulus files
  are what their generator writes, two timed samples of each sampled bench and one timed
  macro run, and the whole sign-off `signoff run signoff/bidport.toml`.
- `bash .ci/run` installs what it uses (make, patch, bc, python3), runs `make test`,
  prints `signoff/pending` and passes only on SIGNOFF OPEN or PASS.

## Run time

RUNTIME_TEXT
