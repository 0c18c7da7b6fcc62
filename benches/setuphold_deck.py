#!/usr/bin/env python3
"""Setup and hold of D, WA, WE, RA and RE against CLK, judged by what the macro does:
two lanes of 20 ns cycles on bp_ctrl, both decoders, one bp_column and its bp_dio
(docs/benches.md, setuphold; design-review finding 16)."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests"))
from model_limits import setuphold_figures  # noqa: E402

PERIOD, T0, EARLY, EDGE = 20.0, 10.0, 5.0, 0.2   # ns; CLK rises at T0 + c PERIOD
DT = 0.01                                        # ns, the grid that the checks read (linearize)
LIMIT_WL = 0.2                                   # V, unselected word line and LAT peak
BK_STEP, BK_WINDOW = 0.04, (0.4, 2.2)            # ns: time points across the word-line edges (RWL 50 % at 0.5 to 1.0 ns, WWL at 0.9 to 2.0 ns);
# each point is a breakpoint, after which ngspice restarts from a tenth of the gap: 40 ps in place
# of 20 ps took 39 % of the time points away (46,948 to 28,602 at tt, 1.5 V) and moved one figure
# of the 100 (sf_hot, 1.5 V: hold_d 0.1 to 0 ns, D changing at CLK's edge, below the window)
# the check holds its steps to some 40 ps there by sines on capacitors at four phases (their charges'
# truncation error; benches/stimulus.py, FORCED) in place of breakpoints, some 28 points a ns
# against 57 for breakpoints 80 ps apart (docs/failures.md)
CHECK_HZ = 3.3e9
LIMIT_T = 50e-12                                 # s, selected word line against its reference

# The sweeps' offsets in ns, largest first; setup before CLK, hold after it (negative: the
# other side of CLK). The boundaries found at ss_cold 1.5 V and ff_hot 1.95 V lie inside each
# list, 0.1 ns apart near them.
GRID = {
    "d":  ([0.5, 0.3, 0.2, 0.1, 0.0], [0.4, 0.2, 0.1, 0.0, -0.1]),
    "we": ([0.4, 0.2, 0.1, 0.0, -0.1], [0.6, 0.4, 0.3, 0.2, 0.1]),
    "wa": ([0.4, 0.2, 0.1, 0.0, -0.1], [0.6, 0.4, 0.3, 0.2, 0.1]),
    "ra": ([1.0, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.0, -0.1], [0.3, 0.2, 0.1, 0.0]),
    "re": ([0.6, 0.4, 0.3, 0.2, 0.1, 0.0, -0.1, -0.2], [0.3, 0.2, 0.1, 0.0]),
}
# The hold parts of the WE and WA sweeps take their word lines' references from two cycles of
# their own pattern with the input leaving this long after CLK (within CLK high, long after the
# flops have taken it): the word line's time depends a little on the pattern around it.
HOLD_REF = 3.0
ROW_D, ROW_WE, PAIR_WA, PAIR_RA = 5, 10, (0, 15), (0, 15)
PINS = ["d", "wa", "we", "ra", "re"]
STEP = 0.1                           # ns, the sweep's grid step: the check also tests one step beyond


def check_grid(path):
    """The check deck's offsets from the model's figures: each setup and one step earlier, each
    hold and one step later; and a line for the deck naming the figures."""
    figs = setuphold_figures(path)
    grid = {x: tuple([round(f + STEP, 3), round(f, 3)] for f in figs[x]) for x in PINS}
    return grid, [f"the model's figures, {path}: " + ", ".join(f"{x} {figs[x][0]:g}/{figs[x][1]:g}" for x in PINS)]
INIT = [r % 2 for r in range(16)]    # the cells' A by .ic: row 0 holds '0', row 15 '1'


def clk(c):
    return T0 + c * PERIOD


def idx(t):
    return int(round(t / DT))


class Lanes:
    """Builds the two lanes' cycles: per cycle the captured values and the swept input."""

    def __init__(self, grid, spacers=True):
        self.grid, self.spacers = grid, spacers
        self.mem = list(INIT)
        self.q = 0
        self.w, self.r = [], []   # write lane: (we, wa, d, test); read lane: (re, ra, test)
        self.wref, self.refs = {}, []   # row -> its reference's name; (name, port, row, cycle)
        self.wuse = []                  # per write-lane cycle: the reference its word line is judged by

    # ---- write lane
    def write(self, we, wa, d=None, test=None, ref=False):
        if d is None:
            d = 1 - self.mem[wa]          # every write flips its cell; a stray write shows
        if we:
            self.mem[wa] = d
        if ref:
            name = f"wwl{wa}c{len(self.w)}"
            self.refs.append((name, "wwl", wa, len(self.w)))
            self.wref[wa] = name
        self.wuse.append(self.wref.get(wa))
        self.w.append((we, wa, d, test))

    def reference(self, rows):
        """Early writes in the sweep's own pattern, each row's reference for the part that follows:
        the write word line's time depends a little on the row and on the rows written before
        (1.92 to 1.95 ns after CLK at ss_cold, 1.5 V)."""
        for r in rows:
            self.write(1, r, ref=True)

    def sweep_d(self):
        self.reference([ROW_D, ROW_D])
        for kind, offs in zip(("setup", "hold"), self.grid["d"]):
            for o in offs:
                for _ in range(2):
                    self.write(1, ROW_D, test=("d", kind, o))
            if self.spacers:
                self.write(1, ROW_D)       # spacer, all early

    def sweep_we(self):
        self.reference([ROW_WE, ROW_WE])
        we = self.w[-1][0]
        for kind, offs in zip(("setup", "hold"), self.grid["we"]):
            if kind == "hold":
                # the hold part's own references: its pattern with WE leaving HOLD_REF after CLK
                for _ in range(2):
                    self.write(we, ROW_WE, test=("we", "hold", HOLD_REF), ref=we == 1)
                    we = 1 - we
            for o in offs:
                for _ in range(2):
                    we = 1 - we if kind == "setup" else we
                    self.write(we, ROW_WE, test=("we", kind, o))
                    we = 1 - we if kind == "hold" else we
            if self.spacers:
                self.write(we, ROW_WE)
                we = self.w[-1][0]

    def sweep_wa(self):
        a, b = PAIR_WA
        self.reference([b, a, b])          # the first swept edge goes from row 15 to 0
        wa = b
        for kind, offs in zip(("setup", "hold"), self.grid["wa"]):
            if kind == "hold":
                # the hold part's own references: its pattern with WA leaving HOLD_REF after CLK
                # (in the early pattern the selected WWL rose 20 to 53 ps later than in the hold
                # pattern at ff_hot, 1.5 V, and one hold cycle read 53 ps early)
                for _ in range(2):
                    self.write(1, wa, test=("wa", "hold", HOLD_REF), ref=True)
                    wa = b if wa == a else a
            for o in offs:
                for _ in range(2):
                    if kind == "setup":
                        wa = b if wa == a else a
                    self.write(1, wa, test=("wa", kind, o))
                    if kind == "hold":
                        wa = b if wa == a else a
            if self.spacers:
                self.write(1, wa)
                wa = self.w[-1][1]

    # ---- read lane
    def read(self, re, ra, test=None):
        if re:
            self.q = INIT[ra]
        self.r.append((re, ra, test))

    def other_row(self):
        """The read row whose data differs from Q: a read changes Q, a stray read shows."""
        return PAIR_RA[1] if self.q == 0 else PAIR_RA[0]

    def sweep_ra(self):
        a, b = PAIR_RA
        ra = self.r[-1][1]
        for kind, offs in zip(("setup", "hold"), self.grid["ra"]):
            for o in offs:
                for _ in range(2):
                    if kind == "setup":
                        ra = b if ra == a else a
                    self.read(1, ra, test=("ra", kind, o))
                    if kind == "hold":
                        ra = b if ra == a else a
            if self.spacers:
                self.read(1, ra)
                ra = self.r[-1][1]

    def sweep_re(self):
        re = self.r[-1][0]
        for kind, offs in zip(("setup", "hold"), self.grid["re"]):
            for o in offs:
                for _ in range(2):
                    re = 1 - re if kind == "setup" else re
                    self.read(re, self.other_row(), test=("re", kind, o))
                    re = 1 - re if kind == "hold" else re
            if self.spacers:
                self.read(re, self.other_row())
                re = self.r[-1][0]


def build(grid=GRID, spacers=True):
    L = Lanes(grid, spacers)
    # c0 warm-up (not judged); c1..c4 reference cycles, all early: each word line that a sweep
    # selects rises once here (rows 0 and 15 written with the data they hold)
    # (the read lane's references: RWL0 in cycle 1, RWL15 in cycle 2)
    L.write(1, ROW_D); L.read(1, 15)
    L.write(1, ROW_WE, ref=True); L.read(1, 0)
    L.write(1, ROW_D, ref=True); L.read(1, 15)
    nref = len(L.w)
    L.sweep_d(); L.sweep_we()
    while len(L.r) < nref + 2:
        L.read(1, L.other_row())           # early reads beside the write lane's reference cycles
    L.sweep_ra(); L.sweep_re()
    while len(L.r) < len(L.w):
        L.read(1, L.other_row())           # early reads while the write lane finishes D and WE
    while len(L.w) < len(L.r):
        L.write(1, ROW_D)
    L.sweep_wa()
    while len(L.r) < len(L.w):
        L.read(0, L.r[-1][1])              # idle read lane (RE low) while WA writes rows 0 and 15
    # two closing cycles, all early (counted in errors with the reference cycles): rows 0 and 15
    # written against the WA part's references, each beside a read of the other row
    L.write(1, PAIR_WA[0]); L.read(1, PAIR_RA[1])
    L.write(1, PAIR_WA[1]); L.read(1, PAIR_RA[0])
    assert len(L.w) == len(L.r)
    return L, nref


def edges(values, tests, name, toggle, inside=None):
    """PWL edges of one input: (50 % time in ns, new value, shift) from the captured value of each
    cycle and the cycles in which it is swept; shift names the deck parameter that moves a tested
    edge towards CLK (inside: the tested offsets, check deck only), or is empty."""
    out, cur = [], values[0]
    for c, v in enumerate(values):
        t = tests[c] if tests[c] and tests[c][0] == name else None
        sh = f"{t[1]}_in_{name}" if inside and t and t[2] in inside[t[1]] else ""
        if t and t[1] == "setup":
            assert cur != v, f"{name}: cycle {c} has no edge to sweep"
            out.append((clk(c) - t[2], v, sh and "+" + sh))
        elif cur != v:
            out.append((clk(c) - EARLY, v, ""))
        cur = v
        if t and t[1] == "hold":
            cur = toggle(v)
            out.append((clk(c) + t[2], cur, sh and "-" + sh))
    return values[0], out


def pwl(v0, edges_, level):
    pts = [f"0 {level(v0)}"]
    v = v0
    for t, new, *sh in edges_:
        for tt, lv in ((round(t - EDGE / 2, 4), v), (round(t + EDGE / 2, 4), new)):
            pts.append(f"{{({tt:g}{sh[0]})*1e-9}} {level(lv)}" if sh and sh[0] else f"{tt:g}n {level(lv)}")
        v = new
    return "pwl(" + " ".join(pts) + ")"


SWEEP_HEAD = """\
setuphold: setup and hold of D, WA, WE, RA and RE against CLK, judged by what the macro does
* Generated by benches/setuphold_deck.py (make setuphold-sweep); edit that script, not this file."""
CHECK_HEAD = """\
setuphold_check: D, WA, WE, RA and RE at the model's setup and hold and 0.1 ns beyond, judged by what the macro does
* Generated by benches/setuphold_deck.py check (make setuphold-check-deck) from FIGURES;
* edit that script, not this file."""
HEAD = """\
* bp_ctrl, both bp_dec4to16, one bp_column (simulated as its extraction) and its bp_dio at the
* macro's loads (architecture, "Setup, hold and the model's timing"; design-review finding 16).
* Inputs through 1 kOhm with 0.2 ns edges, VDD through 10 Ohm; CLK rises at 10 ns + c 20 ns.
* Offsets are between the sources' 50 % points (the read bench's ra_lead is taken the same way).
* Write lane: D swept on row 5, then WE on row 10, then WA between rows 0 and 15 (all four bits
* rise or fall). Read lane: RA swept between rows 0 ('0') and 15 ('1'), then RE, beside the
* write lane's D and WE; RE low while WA is swept. Cycles 1 to 4 are the reference cycles.
.param vdd=1.8
* tmax: the largest time step (the step check runs a quarter of it, design-review finding 19);
* the word-line edges get forced time points whatever tmax (below)
.param tmax=1n
.options klu
VSUP vsup 0 {vdd}
RSUP vsup vdd 10
VREF vref 0 {vdd}"""

BLOCKS = """\
* ---- the blocks: the column's own source control serves row 0
XCTL clk we re wa0 wa1 wa2 wa3 ra0 ra1 ra2 ra3 waq0 waq1 waq2 waq3 raq0 raq1 raq2 raq3 wen ren w1 w2 lat pchb vdd 0 bp_ctrl
XDW waq0 waq1 waq2 waq3 wen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 bp_dec4to16
XDR raq0 raq1 raq2 raq3 ren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 bp_dec4to16
XCOL wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vsl0 vsl1 vsl2 vsl3 vsl4 vsl5 vsl6 vsl7 vsl8 vsl9 vsl10 vsl11 vsl12 vsl13 vsl14 vsl15 wdb pchb so wwl0 w1 vsl0 vdd 0 bp_column
XDIO clk d w2 so lat wdb q vdd 0 bp_dio
* Q: the specification's 20 fF
CQ q 0 20f
* ---- the sense trip: a bp_rsense with its precharge off, its RBL swept from vdd down to 0 V over
* the whole run (a quasi-static sweep: about 1 mV a ns, where the inverter answers within a ns).
* A dc sweep in the same deck took some 4 minutes of gmin stepping on the whole deck at ss_cold.
XTRIP rbt vdd sot vdd 0 bp_rsense
VRBT rbt 0 pwl(0 {vdd} 5n {vdd} TSTOP 0)
* ---- the other 15 columns as loads, from the drawn column's extraction (signoff extract
* signoff/bidport.toml bp_column; wiring capacitors a column, times 15): each WWL 0.97 fF to
* ground (1.08 row 0, 1.24 row 15) and 0.57 fF to its RWL; odd WWL 2j+1 0.56 fF to WWL 2j+2;
* each RWL 1.15 fF to ground and 0.56 fF to its VSL; each VSL 0.94 fF, even VSL 2j 0.55 fF to
* VSL 2j+1. Devices a column, estimated as in the write deck (one-device run, tt, 1.5 V,
* 27 C): MA's two gates 1.49 fF on WWL, MR1 gate (0.55/0.15) 0.51 fF on RWL, MN1 source 0.2 fF on VSL.
* Rows 1 to 15 get their own bp_srcctl (in the macro, column k's serves row k) with its
* wiring: 1.18 fF on WWL, 0.73 fF WWL to VSL, 1.58 fF on VSL."""

WIRE_WWL = {0: 1.075, 15: 1.244}
TAIL_LOADS = """\
* W1: 15 columns' SCW1 wiring, 1.63 fF and 0.22 fF to WWL0, 27.7 fF (the source controls' gates
* are in the deck); PCHB: 15 columns' wiring 1.30 + 0.28 + 0.09 fF and the precharge gate (0.88 fF,
* estimated), 38.3 fF; the other 15 bp_dio, estimated as in the write deck: CLK 30 fF (flop clock
* pins), W2 33 fF (and2 inputs and wire), LAT 40 fF (latch gates and wire)
CW1 w1 0 27.7f
CPC pchb 0 38.3f
CCK clk 0 30f
CW2 w2 0 33f
CLT lat 0 40f"""


def netlist(L, nref, check=False):
    n = len(L.w)
    out = (CHECK_HEAD if check else SWEEP_HEAD).splitlines() + HEAD.splitlines()
    if check:
        out += ["* setup_in_X, hold_in_X (ns) move X's tested setup or hold edges that far towards CLK (0: the",
                "* offsets above; a run with RA inside its setup shows that the check can fail)",
                ".param " + " ".join(f"{k}_in_{x}=0" for k in ("setup", "hold") for x in PINS)]
    ins = lambda x: {"setup": L.grid[x][0], "hold": L.grid[x][1]} if check else None
    tests_w = [x[3] for x in L.w]
    tests_r = [x[2] for x in L.r]
    # CLK, centred 0.2 ns edges
    ce = [e for c in range(n) for e in ((clk(c), 1), (clk(c) + PERIOD / 2, 0))]
    lvl = lambda v: "{vdd}" if v else "0"
    out += [f"VCLK clk_s 0 {pwl(0, ce, lvl)}", "RCLK clk_s clk 1k"]
    sources = []
    we = [x[0] for x in L.w]
    sources.append(("we", *edges(we, tests_w, "we", lambda v: 1 - v, ins("we"))))
    d = [x[2] for x in L.w]
    sources.append(("d", *edges(d, tests_w, "d", lambda v: 1 - v, ins("d"))))
    wa = [x[1] for x in L.w]
    wa0, wae = edges(wa, tests_w, "wa", lambda v: PAIR_WA[1] if v == PAIR_WA[0] else PAIR_WA[0], ins("wa"))
    re_ = [x[0] for x in L.r]
    sources.append(("re", *edges(re_, tests_r, "re", lambda v: 1 - v, ins("re"))))
    ra = [x[1] for x in L.r]
    ra0, rae = edges(ra, tests_r, "ra", lambda v: PAIR_RA[1] if v == PAIR_RA[0] else PAIR_RA[0], ins("ra"))
    for b in range(4):
        bit = lambda a: (a >> b) & 1
        for name, a0, ae in (("wa", wa0, wae), ("ra", ra0, rae)):
            e = []
            for t, v, sh in ae:
                if not e and bit(v) == bit(a0) or e and bit(v) == e[-1][1]:
                    continue
                e.append((t, bit(v), sh))
            sources.append((f"{name}{b}", bit(a0), e))
    for name, v0, e in sources:
        out += [f"V{name} {name}_s 0 {pwl(v0, e, lvl)}", f"R{name} {name}_s {name} 1k"]
    out += BLOCKS.splitlines()
    for k in range(16):
        out += [f"CGW{k} wwl{k} 0 {15 * (WIRE_WWL.get(k, 0.968) + 1.49):.1f}f",
                f"CGR{k} rwl{k} 0 {15 * (1.15 + 0.51):.1f}f",
                f"CGV{k} vsl{k} 0 {15 * (0.94 + 0.2):.1f}f",
                f"CWR{k} wwl{k} rwl{k} {15 * 0.568:.2f}f",
                f"CRV{k} rwl{k} vsl{k} {15 * 0.561:.2f}f"]
        if k % 2 == 1 and k < 15:
            out.append(f"CWW{k} wwl{k} wwl{k + 1} {15 * 0.557:.2f}f")
        if k % 2 == 0:
            out.append(f"CVV{k} vsl{k} vsl{k + 1} {15 * 0.548:.2f}f")
        if k > 0:
            out += [f"XSC{k} wwl{k} w1 vsl{k} vdd 0 bp_srcctl", f"CSW{k} wwl{k} 0 1.18f",
                    f"CSV{k} vsl{k} 0 1.58f", f"CSX{k} wwl{k} vsl{k} 0.73f"]
    out += TAIL_LOADS.splitlines()
    # time points every BK_STEP across each cycle's word-line edges: a word line's 50 % point is
    # judged to 50 ps, finer than the steps that the truncation error allows there
    if check:
        env = " ".join(f"{clk(c) + t:.3f}n {v}" for c in range(n) for t, v in
                       ((BK_WINDOW[0] - 0.1, 0), (BK_WINDOW[0], 1), (BK_WINDOW[1], 1), (BK_WINDOW[1] + 0.1, 0)))
        out += [f"* steps of 40 ps or less from {BK_WINDOW[0]:g} to {BK_WINDOW[1]:g} ns after each CLK rise: sines on 1 pF,"
                " gated by vfp", f"vfp fp 0 pwl(0 0 {env})"]
        out += [f"bfp{k} fp{k} 0 v = v(fp)*sin({2 * math.pi * CHECK_HZ:.6g}*time + {math.pi * k / 4:.6f})\ncfp{k} fp{k} 0 1p"
                for k in range(4)]
    else:
        pts, lvl2 = [], 0
        for c in range(n):
            t = clk(c) + BK_WINDOW[0]
            while t <= clk(c) + BK_WINDOW[1] + 1e-9:
                pts.append(f"{t:.3f}n {lvl2}m")
                lvl2 = 1 - lvl2
                t += BK_STEP
        out += [f"* time points every {BK_STEP * 1000:g} ps from {BK_WINDOW[0]:g} to {BK_WINDOW[1]:g} ns after each CLK rise "
                "(a source on a node of its own)", f"VBK bk 0 pwl(0 0 {' '.join(pts)})"]
    out.append("* ---- the cells' data (bp_column's extraction names cell j's A and B xcj_a, xcj_b)")
    for j in range(16):
        a, b = ("{vdd}", "0") if INIT[j] else ("0", "{vdd}")
        out.append(f".ic v(xcol.xc{j}_a)={a} v(xcol.xc{j}_b)={b}")
    tstop = clk(n - 1) + 19.5
    out = [x.replace("TSTOP", f"{tstop:g}n") for x in out]
    out.append(f".tran {DT}n {tstop:g}n 0 {{tmax}}")
    out.append(".save " + " ".join(f"v({s})" for s in SAVES + (["fp"] if check else [])))
    return out, tstop


SAVES = (["vref", "clk", "lat", "q", "xcol.rbl", "rbt", "sot"] + [f"wwl{k}" for k in range(16)]
         + [f"rwl{k}" for k in range(16)] + [f"xcol.xc{j}_a" for j in range(16)])


def crossing_ref(name, port, row, c):
    """Reference time of a word line's 50 % rise after CLK in early cycle c."""
    return t50(port, row, c) + [f"let trf_{name} = t50"]


def t50(port, row, c):
    """t50 = the first 50 % rise of the word line in cycle c's window, less CLK's 50 %; 99 when none."""
    i0, node = idx(clk(c) - 2), f"v({port}{row})"
    return [f"let w = {node}[{i0},{i0 + idx(20)}] ge vh",
            "let k = vecmin(ix + 1e9*(1-w))",
            "let t50 = 99",
            "if k < 1e8",
            "  if k > 0",
            f"    let ka = {i0} + k - 1",
            "    let kb = ka + 1",
            f"    let t50 = (ka + (vh - {node}[ka])/({node}[kb] - {node}[ka]))*dt - {clk(c)}e-9",
            "  end",
            "end"]


def peak(port, selected, i0, i1, ok):
    """Lines that set `ok` when every word line of `port` but the selected one (None: all) stays
    below LIMIT_WL between grid points i0 and i1."""
    out = ["let pk = 0"]
    for r in range(16):
        if r != selected:
            out += [f"let u = vecmax(v({port}{r})[{i0},{i1}])", "let pk = pk + (u-pk)*(u gt pk)"]
    return out + [f"let {ok} = pk lt {LIMIT_WL}"]


def judge(L, nref, check=False):
    n = len(L.w)
    out = [".control",
           "run",
           "let npts = length(time)",
           'echo "transient of $&npts time points"']
    if check:
        out += ["* the largest step inside the forced windows (v(fp) at 1 V there)",
                "let fpin = (v(fp)[0,npts-2] gt 0.999) * (v(fp)[1,npts-1] gt 0.999)",
                "let fine_step_ns = vecmax((time[1,npts-1] - time[0,npts-2])*fpin)*1e9",
                'echo "fine_step_ns = $&fine_step_ns"']
    out += ["linearize " + " ".join(f"v({s})" for s in SAVES),
            "let vdd = v(vref)[0]",
            "let vh = vdd/2",
            f"let dt = {DT}e-9",
            "* ---- the sense trip: RBL where SO rises through vdd/2 as RBL falls; 99 when it never does",
            "let hit = v(sot) ge vh",
            "let iy = vector(length(hit))",
            "let k = vecmin(iy + 1e9*(1-hit))",
            "let trip = 99",
            "if k < 1e8",
            "  if k > 0",
            "    let ka = k - 1",
            "    let trip = v(rbt)[ka] + (vh - v(sot)[ka])*(v(rbt)[k] - v(rbt)[ka])/(v(sot)[k] - v(sot)[ka])",
            "  end",
            "end",
            f"let ix = vector({idx(20) + 1})",
            "let errors = 0"]
    mem = list(INIT)   # only used to pick nothing: the checks read the cells' own state
    for name, port, row, c in L.refs + [("rwl0", "rwl", 0, 1), ("rwl15", "rwl", 15, 2)]:
        out += crossing_ref(name, port, row, c)
        out.append(f'echo "reference: {port}{row} 50 % at $&trf_{name} s after CLK (cycle {c})"')
    for c in range(1, n):
        we, wa, d, tw = L.w[c]
        re_, ra, tr = L.r[c]
        i0, i1 = idx(clk(c) - 2), idx(clk(c) + 18)
        j0, j1, jq = idx(clk(c) - 1), idx(clk(c) + 19), idx(clk(c) + 18)
        ic, ie = idx(clk(c)), idx(clk(c) + 9.8)
        out.append(f"* ---- cycle {c}: write lane WE={we} WA={wa} D={d} {tw or 'early'}; read lane RE={re_} RA={ra} {tr or 'early'}")
        # write lane: unselected WWL peak, selected WWL time, cells' data
        out += peak("wwl", wa if we else None, i0, i1, "okpk")
        out += ["let okt = 1", "let dtw = 0"]
        if we:
            out += t50("wwl", wa, c) + [f"let dtw = (t50 - trf_{L.wuse[c]})*1e12", f"let okt = abs(dtw) le {LIMIT_T * 1e12:g}"]
        out.append("let okd = 1")
        for r in range(16):
            want = str(d) if we and r == wa else f"(v(xcol.xc{r}_a)[{j0}] gt vh)"
            out.append(f"let okd = okd * ((v(xcol.xc{r}_a)[{j1}] gt vh) eq {want})")
        out.append(f"let fw{c} = (1-okpk) + 2*(1-okt) + 4*(1-okd)")
        # read lane: unselected RWL peak, selected RWL time, RBL, Q, LAT and Q when RE is low
        out += peak("rwl", ra if re_ else None, i0, i1, "okpr")
        out += ["let okrt = 1", "let dtr = 0"]
        if re_:
            out += t50("rwl", ra, c) + [f"let dtr = (t50 - trf_rwl{ra})*1e12", f"let okrt = abs(dtr) le {LIMIT_T * 1e12:g}"]
            out.append(f"let zero = v(xcol.xc{ra}_a)[{j0}] lt vh")
            out.append(f"let want = v(xcol.xc{ra}_a)[{j0}] gt vh")
            out.append("let okl = 1")
        else:
            out.append("let zero = 0")
            out.append(f"let want = v(q)[{j0}] gt vh")
            out.append(f"let okl = (vecmax(v(lat)[{i0},{i1}]) lt {LIMIT_WL}) * (vecmax(abs(v(q)[{i0},{i1}] - v(q)[{j0}])) lt vh)")
        out.append(f"let rbmin = vecmin(v(xcol.rbl)[{ic},{ie}])")
        out.append("let okb = ((rbmin gt trip) + zero) gt 0")
        out.append(f"let okq = (v(q)[{jq}] gt vh) eq want")
        out.append(f"let fr{c} = (1-okpr) + 2*(1-okrt) + 8*(1-okb) + 16*(1-okq) + 32*(1-okl)")
        # the pattern check: each lane's checks in its cycles with every input early, and in the
        # hold parts' reference cycles
        if not tw or tw[2] == HOLD_REF:
            out.append("let errors = errors + (1-okpk) + (1-okt) + (1-okd)")
        if not tr:
            out.append("let errors = errors + (1-okpr) + (1-okrt) + (1-okb) + (1-okq) + (1-okl)")
        out.append(f'echo "cycle {c}: write {tw[0] + " " + tw[1] + " " + str(tw[2]) if tw else "early"} fail code $&fw{c} (WWL $&dtw ps); '
                   f'read {tr[0] + " " + tr[1] + " " + str(tr[2]) if tr else "early"} fail code $&fr{c} (RWL $&dtr ps, RBL min $&rbmin V)"')
    names = []
    if check:
        out.append("* ---- failures: tested cycles with any check failed, each input's and all")
        out.append("let failures = 0")
    else:
        out.append("* ---- figures: the smallest offset at which, and at every larger offset of the sweep, both cycles passed")
    for x, lane in (("d", "w"), ("wa", "w"), ("we", "w"), ("ra", "r"), ("re", "r")):
        tests = [t[3] for t in L.w] if lane == "w" else [t[2] for t in L.r]
        if check:
            names.append(f"failures_{x}")
            out.append(f"let failures_{x} = 0")
        for kind in ("setup", "hold"):
            name = f"{kind}_{x}_ns"
            if not check:
                names.append(name)
                out += ["let ok = 1", f"let {name} = 99"]
            for o in L.grid[x][0 if kind == "setup" else 1]:
                cyc = [c for c, t in enumerate(tests) if t == (x, kind, o)]
                assert len(cyc) == 2, (x, kind, o, cyc)
                if check:
                    out.append(f"let failures_{x} = failures_{x} + " + " + ".join(f"(f{lane}{c} ne 0)" for c in cyc))
                    continue
                out.append("let ok = ok * " + " * ".join(f"(f{lane}{c} eq 0)" for c in cyc))
                out.append(f"let {name} = ok*({o}) + (1-ok)*{name}")
        if check:
            out.append(f"let failures = failures + failures_{x}")
    if check:
        names.insert(0, "failures")
    judged = n - 1
    out.append(f"let cycles = {judged}")
    out.append("let trip_mv = trip*1000")
    for name in names + ["errors", "cycles", "trip_mv"]:
        out.append(f'echo "{name} = $&{name}"')
    return out + ["rusage all", ".endc", ".end"]


USAGE = """usage: python3 benches/setuphold_deck.py sweep OUT             the sweep (make setuphold-sweep)
       python3 benches/setuphold_deck.py check FIGURES OUT     the check (make setuphold-check-deck)
       python3 benches/setuphold_deck.py figures RUNS OUT COND...  the sweep's figures file"""


def gather(runs, out, conds):
    """The figures file from the sweep's runs, RUNS/spec/setuphold/CORNER_vdd_V/run.log (signoff
    sim ... --out RUNS), at the corners and supplies given (comma lists): each input's worst
    setup and hold, rounded up to 0.05 ns. Fails where a run or a figure is missing; fails after
    writing the file where a figure found no passing offset (99) or an early cycle failed."""
    if len(conds) != 2:
        sys.exit(USAGE)
    names = [f"{k}_{x}_ns" for x in PINS for k in ("setup", "hold")] + ["errors"]
    got, bad = {}, []
    for corner in conds[0].split(","):
        for vdd in conds[1].split(","):
            log = Path(runs) / "spec" / "setuphold" / f"{corner}_vdd_{vdd}" / "run.log"
            try:
                lines = log.read_text().splitlines()
            except OSError:
                sys.exit(f"setuphold figures: no run at {corner}, {vdd} V ({log})")
            vals = {}
            for x in lines:
                f = x.split(" = ")
                if len(f) == 2 and f[0] in names:
                    vals[f[0]] = float(f[1])
            if sorted(vals) != sorted(names):
                sys.exit(f"setuphold figures: {log} lacks {sorted(set(names) - set(vals))}")
            got[(corner, vdd)] = vals
            bad += [f"{n} = {v:g} at {corner}, {vdd} V" for n, v in vals.items()
                    if v >= 99 or n == "errors" and v != 0]
    up = lambda v: math.ceil(round(v / 0.05, 6)) * 0.05
    worst = {n: max(v[n] for v in got.values()) for n in names}
    head = [f"# Setup and hold of the macro's inputs against CLK's 50 % point, ns: the timed model's figures.",
            "# Generated by make setuphold-sweep (benches/setuphold_deck.py figures); do not edit.",
            "# Each figure is the worst of the sweep's runs, rounded up to 0.05 ns.",
            f"# Run: signoff sim signoff/bidport.toml setuphold --corner {conds[0]} --at vdd={conds[1]}",
            f"# ({runs}, {os.popen('date -u +%Y-%m-%d').read().strip()}, commit "
            f"{os.popen('git rev-parse --short HEAD').read().strip() or 'unknown'}"
            f"{' with changes' if os.popen('git status --porcelain -uno').read().strip() else ''});"
            f" failures: {'; '.join(bad) if bad else 'none (pattern errors 0, every figure found)'}.",
            "# Each run, ns: setup/hold of d, wa, we, ra, re; pattern errors"]
    for (corner, vdd), v in got.items():
        head.append(f"#   {corner} {vdd} V: " + ", ".join(f"{v[f'setup_{x}_ns']:g}/{v[f'hold_{x}_ns']:g}" for x in PINS)
                    + f"; {v['errors']:g}")
    rows = ["input,setup_ns,hold_ns"] + [f"{x},{up(worst[f'setup_{x}_ns']):g},{up(worst[f'hold_{x}_ns']):g}" for x in PINS]
    Path(out).write_text("\n".join(head + rows) + "\n")
    print(f"setuphold figures: wrote {out} from {len(got)} runs")
    if bad:
        sys.exit("setuphold figures: " + "; ".join(bad))


def main():
    a = sys.argv[1:]
    if len(a) == 2 and a[0] == "sweep":
        L, nref = build()
        check, out = False, a[1]
    elif len(a) == 3 and a[0] == "check":
        grid, source = check_grid(a[1])
        L, nref = build(grid, spacers=False)
        check, out = True, a[2]
    elif len(a) >= 3 and a[0] == "figures":
        return gather(a[1], a[2], a[3:])
    else:
        sys.exit(USAGE)
    net, _ = netlist(L, nref, check)
    if check:
        net = [x.replace("from FIGURES;", f"from {a[1]};") for x in net]
        net[3:3] = [f"* {x}" for x in source] + ["* offsets tested, ns (setup before CLK, hold after it): "
                    + "; ".join(f"{x} {'/'.join(f'{o:g}' for o in grid[x][0])} and {'/'.join(f'{o:g}' for o in grid[x][1])}" for x in PINS[:3]),
                    "*   " + "; ".join(f"{x} {'/'.join(f'{o:g}' for o in grid[x][0])} and {'/'.join(f'{o:g}' for o in grid[x][1])}" for x in PINS[3:])]
    with open(out, "w", newline="\n") as f:
        f.write("\n".join(net + judge(L, nref, check)) + "\n")


if __name__ == "__main__":
    main()
