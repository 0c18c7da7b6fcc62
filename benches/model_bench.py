#!/usr/bin/env python3
"""The model bench (command `model`; architecture, "The timed model"; design-review findings 12
and 18). Run by `signoff sim|run` once per corner, in the project's root, with SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_DIR, SIGNOFF_HEADER (models, .temp, .param vdd of the corner)
and SIGNOFF_NETLIST (bp_ctrl, bp_dec4to16, bp_dio schematic, bp_column as its extraction) set.

At the corner's temperature, at 1.5 V and at the corner's supply (once where they are equal):
  a. block runs: benches/model_clk_wl.sp (CLK to RWL15 and to LAT), benches/model_wl_so.sp
     (RWL15 to SO on the extracted column), benches/model_so_q.sp (SO and LAT to Q), each
     replaying the previous one's waveforms on one timeline, so that the stage delays add up
     to the table's t_access (the later of the word-line path and the LAT path, both data
     directions) and t_q_min (CLK to Q's first change in a read cycle);
  b. this corner's fresh entries go to $SIGNOFF_DIR/table_entries.csv (model/timing.py makes the
     table from five of them), and table_drift_pct is the largest |committed - fresh| / fresh
     of this corner's entries in the committed model/bp_rf16x16_timing.svh;
  c. a fresh macro read run: the read bench's own deck and stimulus (benches/read.sp,
     benches/rf16x16_top.inc, benches/stim/read.inc) through the same header and netlist;
  d. the committed model in Icarus (benches/model_read_tb.sv) replays the read bench's
     sequence at the corner and supply; access_error_pct is the worse over the supplies of
     |model - macro| / macro.
Prints figures as "name = number" and exits non-zero when a simulation fails or a figure
cannot be measured.

Blocks only (make model-table): with SIGNOFF_BLOCKS_ONLY=1 (signoff's --at blocks_only=1) it
runs a. and b. and prints blocks_only = 1; it never prints access_error_pct or its parts then,
so a row on them finds no figure and fails.
"""

import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
TABLE = ROOT / "model" / "bp_rf16x16_timing.svh"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]  # the table's corner index
LOW = 1.5                                                    # the table's supply index 0, V
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ---- ngspice ---------------------------------------------------------------------------------

def run_ngspice(folder, title, body, vdd, env):
    """Writes folder/run.sp (title, the sign-off's header, the supply, its netlist, then the
    deck's body) and runs it on one thread; returns the figures it echoed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = [f"* {title}, run by benches/model_bench.py",
            f".include {env['SIGNOFF_HEADER']}",
            f".param vdd={vdd}",
            f".include {env['SIGNOFF_NETLIST']}", body]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    took = time.monotonic() - start
    text = (folder / "run.log").read_text(errors="replace")
    if rc != 0:
        raise BenchError(f"{folder.name}: ngspice exited {rc} (see {folder / 'run.log'})")
    for bad in ("Error:", "error:", "Timestep too small", "singular matrix"):
        if bad in text:
            raise BenchError(f"{folder.name}: '{bad}' in {folder / 'run.log'}")
    figs = {m.group(1): float(m.group(2))
            for m in re.finditer(rf"^(\w+) = ({NUM})\s*$", text, re.M)}
    say(f"model: {folder.relative_to(Path(env['SIGNOFF_DIR']))} took {took:.1f} s")
    return figs, took


def deck_body(path):
    """A bench deck without its first (title) line: the run deck puts its own title first."""
    lines = path.read_text().splitlines()
    return "\n".join(lines[1:])


def need(figs, names, where):
    for n in names:
        if n not in figs or not math.isfinite(figs[n]):
            raise BenchError(f"{where}: figure {n} was not measured")
    return [figs[n] for n in names]


# ---- the columns' loads, from the extraction -------------------------------------------------

def column_load(netlist):
    """model_col_load: what one bp_column hangs on RWL14, RWL15 and PCHB, taken from the
    extracted bp_column in the sign-off's netlist: every capacitor on one of them (its other
    end at ground, or kept where it is another of the three), every device with its gate on one
    of them (its drain and source on the read bitline, held at the supply by port RBLX, on VDD,
    or else at ground)."""
    text = netlist.read_text()
    m = re.search(r"^\.subckt bp_column (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError("no bp_column subcircuit in $SIGNOFF_NETLIST")
    keep = {"RWL14": "RWL14", "RWL15": "RWL15", "PCHB": "PCHB"}
    rails = {"VDD": "VDD", "VSS": "VSS", "rbl": "RBLX"}
    out = ["* Generated by benches/model_bench.py from the extracted bp_column in $SIGNOFF_NETLIST.",
           ".subckt model_col_load RWL14 RWL15 PCHB VDD VSS RBLX"]
    caps = devs = 0
    for line in m.group(2).replace("\n+", " ").splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0][0] in "Cc" and len(f) >= 4:
            if f[1] in keep or f[2] in keep:
                a, b = (n if n in keep else ("VDD" if n == "VDD" else "VSS") for n in f[1:3])
                if a != b:
                    out.append(f"C{caps} {a} {b} {f[3]}")
                    caps += 1
        elif f[0][0] in "Xx" and len(f) >= 6 and f[2] in keep:
            d, g, s, b = f[1:5]
            nd = rails.get(d, "VSS")
            ns = rails.get(s, "VSS")
            nb = "VDD" if b == "VDD" else "VSS"
            out.append(f"XD{devs} {nd} {g} {ns} {nb} " + " ".join(f[5:]))
            devs += 1
    out.append(".ends model_col_load")
    if caps == 0 or devs == 0:
        raise BenchError(f"column load: {caps} capacitors and {devs} devices found on RWL15/PCHB")
    return "\n".join(out) + "\n", caps, devs


# ---- waveforms to PWL sources ----------------------------------------------------------------

def read_waves(path):
    """wrdata with wr_singlescale and wr_vecnames: a header, then time and one column a vector."""
    rows = path.read_text().split("\n")
    head = rows[0].split()
    cols = {h: [] for h in head}
    for r in rows[1:]:
        f = r.split()
        if len(f) != len(head):
            continue
        for h, v in zip(head, f):
            cols[h].append(float(v))
    if not cols or len(cols[head[0]]) < 100:
        raise BenchError(f"{path}: no waveform")
    return cols


def simplify(t, v, tol):
    """The points of a piecewise-linear curve within tol (V) of the sampled one: keeps few
    breakpoints where the wave is flat, so that the replay does not force a 10 ps step."""
    keep = [0]
    i = 0
    n = len(t)
    while i < n - 1:
        j = i + 2
        while j < n:
            ok = True
            for k in range(i + 1, j):
                x = v[i] + (v[j] - v[i]) * (t[k] - t[i]) / (t[j] - t[i])
                if abs(x - v[k]) > tol:
                    ok = False
                    break
            if not ok:
                break
            j += 1
        i = j - 1
        keep.append(i)
    return [(t[k], v[k]) for k in keep]


def pwl_sources(cols, names, tol):
    """One PWL source a vector, each driving its node directly (an ideal replay)."""
    t = cols["time"]
    out = []
    for key, node in names:
        pts = simplify(t, cols[key], tol)
        body = " ".join(f"{a:.5e} {b:.5f}" for a, b in pts)
        out.append(f"vw_{node} {node} 0 PWL({body})")
    return "\n".join(out) + "\n"


# ---- a. the block runs -----------------------------------------------------------------------

def block_runs(folder, vdd, env):
    folder.mkdir(parents=True, exist_ok=True)
    load, caps, devs = column_load(Path(env["SIGNOFF_NETLIST"]))
    took = 0.0
    d1 = folder / "clk_wl"
    d1.mkdir(parents=True, exist_ok=True)
    (d1 / "model_col_load.inc").write_text(load)
    f1, t = run_ngspice(d1, "model_clk_wl", deck_body(BENCHES / "model_clk_wl.sp"), vdd, env)
    took += t
    t_clk1, t_rwl15, t_lat1 = need(f1, ["t_clk1_ns", "t_rwl15_ns", "t_lat1_ns"], "model_clk_wl")
    w1 = read_waves(d1 / "waves_clk_wl.txt")
    tol = 1e-3 * vdd
    waves = pwl_sources(w1, [("v(clk)", "clk"), ("v(rwl14)", "rwl14"), ("v(rwl15)", "rwl15"),
                             ("v(pchb)", "pchb"), ("v(lat)", "lat")], tol)
    head = "* Generated by benches/model_bench.py from model_clk_wl's waveforms.\n"
    d2 = folder / "wl_so"
    d2.mkdir(parents=True, exist_ok=True)
    (d2 / "model_waves.inc").write_text(head + waves)
    f2, t = run_ngspice(d2, "model_wl_so", deck_body(BENCHES / "model_wl_so.sp"), vdd, env)
    took += t
    (t_so_f,) = need(f2, ["t_so_f_ns"], "model_wl_so")
    w2 = read_waves(d2 / "waves_so.txt")
    d3 = folder / "so_q"
    d3.mkdir(parents=True, exist_ok=True)
    (d3 / "model_waves.inc").write_text(head + waves)
    (d3 / "model_so.inc").write_text("* Generated by benches/model_bench.py from model_wl_so's waveforms.\n"
                                     + pwl_sources(w2, [("v(sof)", "sof"), ("v(sor)", "sor"), ("v(sog)", "sog")], tol))
    f3, t = run_ngspice(d3, "model_so_q", deck_body(BENCHES / "model_so_q.sp"), vdd, env)
    took += t
    qf, qr, qr1, sof, lat, qerr = need(f3, ["t_qf_last_ns", "t_qr_last_ns", "t_qr_first_ns", "t_sof_ns",
                                             "t_lat1_ns", "q_errors"], "model_so_q")
    if qerr != 0:
        raise BenchError(f"model_so_q: {qerr:g} Q levels wrong before or after cycle 1")
    # G (0 after 0) may glitch or not: with no crossing its Q stays right, and adds nothing
    qg = f3.get("t_qg_last_ns")
    qg1 = f3.get("t_qg_first_ns")
    s = {"t_clk_rwl_ns": t_rwl15 - t_clk1, "t_rwl_so_ns": t_so_f - t_rwl15, "t_so_q_ns": qf - sof,
         "t_clk_lat_ns": t_lat1 - t_clk1, "t_lat_q_ns": qr - lat}
    path_wl = s["t_clk_rwl_ns"] + s["t_rwl_so_ns"] + s["t_so_q_ns"]   # = qf - t_clk1
    path_lat = s["t_clk_lat_ns"] + s["t_lat_q_ns"]                     # = qr - t_clk1
    access = max(path_wl, path_lat, (qg - t_clk1) if qg is not None else 0.0)
    qmin = min([qr1 - t_clk1] + ([qg1 - t_clk1] if qg1 is not None else []))
    s.update({"t_access_ns": access, "t_q_min_ns": qmin, "path_wl_ns": path_wl,
              "path_lat_ns": path_lat, "blocks_s": took})
    return s


# ---- b. the committed table ------------------------------------------------------------------

def committed_entries(corner):
    """This corner's two entries of t_access and t_q_min in the committed table."""
    if not TABLE.exists():
        raise BenchError(f"{TABLE} is missing")
    text = TABLE.read_text()
    c = CORNERS.index(corner)
    out = {}
    for fn in ("tab_vdd", "tab_t_access", "tab_t_q_min"):
        m = re.search(rf"function automatic real {fn}\b.*?endfunction", text, re.S)
        if not m:
            raise BenchError(f"{TABLE}: no function {fn}")
        for s in (0, 1):
            e = re.search(rf"^\s*{c * 2 + s}\s*:\s*(?:return\s+)?({NUM})", m.group(0), re.M)
            if not e:
                raise BenchError(f"{TABLE}: {fn} has no entry {c * 2 + s}")
            out[(fn, s)] = float(e.group(1))
    return out


# ---- c. the macro read run -------------------------------------------------------------------

def macro_read(folder, vdd, env):
    """The read bench's own deck, its includes by their paths in the project."""
    body = deck_body(BENCHES / "read.sp")
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {(BENCHES / m.group(1)).resolve()}",
                  body, flags=re.M)
    top = (BENCHES / "rf16x16_top.inc").read_text()
    if ".include ../cells/bp_rf16x16.spice" not in top:
        raise BenchError("benches/rf16x16_top.inc does not include ../cells/bp_rf16x16.spice as expected")
    figs, took = run_ngspice(folder, "read (the read bench's deck)", body, vdd, env)
    ta, tq, err, reads = need(figs, ["t_access_ns", "t_q_min_ns", "errors", "reads"], "macro read")
    if err != 0 or reads < 5:
        raise BenchError(f"macro read at {vdd} V: errors = {err:g}, reads = {reads:g}")
    if ta <= 0 or tq >= 99:
        raise BenchError(f"macro read at {vdd} V: t_access_ns = {ta:g}, t_q_min_ns = {tq:g}")
    return ta, tq, took


# ---- d. the committed model in Icarus ---------------------------------------------------------

def model_read(folder, corner, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "model_read_tb.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-I", str(ROOT / "model"),
           f"-DMODEL_CORNER=\"{corner}\"", str(BENCHES / "model_read_tb.sv"),
           str(ROOT / "model" / "bp_rf16x16.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"iverilog failed: {r.stderr.strip()[:500]}")
    r = subprocess.run(["vvp", "-n", str(vvp), f"+VDD={vdd}"], capture_output=True, text=True,
                       cwd=folder, timeout=120)
    (folder / "vvp.log").write_text(r.stdout + r.stderr)
    figs = {m.group(1): float(m.group(2)) for m in re.finditer(rf"^(\w+) = ({NUM})\s*$", r.stdout, re.M)}
    if r.returncode != 0:
        raise BenchError(f"vvp exited {r.returncode}: {r.stdout[-300:]}{r.stderr[-300:]}")
    acc, qmin, errs, reads = need(figs, ["model_access_ns", "model_q_min_ns", "model_errors", "model_reads"],
                                  "model_read_tb")
    if errs != 0 or reads < 5 or qmin >= 1e8:
        raise BenchError(f"model read at {vdd} V: {errs:g} reads wrong of {reads:g}, first change {qmin:g} ns")
    return acc, qmin


# ---- the bench --------------------------------------------------------------------------------

def source_state():
    """The commit that the block runs simulate, for the table's header: cells, benches and
    layout, with a note when any of them has uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "layout"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return head + (" (uncommitted changes to cells, benches or layout)" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"


def main():
    env = os.environ
    for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not env.get(k):
            sys.exit(f"model bench: {k} is not set (run it through signoff)")
    corner = env["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        sys.exit(f"model bench: corner {corner} is not one of the table's {CORNERS}")
    out = Path(env["SIGNOFF_DIR"])
    vdd_c = float(env["SIGNOFF_VDD"])
    blocks_only = env.get("SIGNOFF_BLOCKS_ONLY", "0") not in ("", "0", "0.0")
    supplies = [LOW] if abs(vdd_c - LOW) < 1e-9 else [LOW, vdd_c]
    ok = True
    # a. block runs
    fresh = {}
    source = source_state()
    for v in supplies:
        fresh[v] = block_runs(out / f"blocks_{v:g}V", v, env)
    entries = [(0, LOW)] + [(1, supplies[-1])]   # supply index 1 is the corner's own (= 1.5 V at the cold corners)
    with open(out / "table_entries.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "supply_index", "vdd", "t_access_ns", "t_q_min_ns", "t_clk_rwl_ns",
                    "t_rwl_so_ns", "t_so_q_ns", "t_clk_lat_ns", "t_lat_q_ns", "temp", "source"])
        for s, v in entries:
            e = fresh[v]
            w.writerow([corner, s, f"{v:g}", f"{e['t_access_ns']:.4f}", f"{e['t_q_min_ns']:.4f}",
                        f"{e['t_clk_rwl_ns']:.4f}", f"{e['t_rwl_so_ns']:.4f}", f"{e['t_so_q_ns']:.4f}",
                        f"{e['t_clk_lat_ns']:.4f}", f"{e['t_lat_q_ns']:.4f}", env.get("SIGNOFF_TEMP", ""), source])
    for s, v in entries:
        t = "lo" if s == 0 else "hi"
        e = fresh[v]
        for k in ("t_access_ns", "t_q_min_ns", "t_clk_rwl_ns", "t_rwl_so_ns", "t_so_q_ns",
                  "t_clk_lat_ns", "t_lat_q_ns"):
            figure(f"{k[:-3]}_{t}_ns", e[k])
        figure(f"blocks_{t}_s", e["blocks_s"])
    # b. the committed table's drift from the fresh entries (design-review finding 18)
    try:
        com = committed_entries(corner)
        drift = 0.0
        for s, v in entries:
            if abs(com[("tab_vdd", s)] - v) > 1e-6:
                raise BenchError(f"committed table: corner {corner} supply {s} is {com[('tab_vdd', s)]} V, not {v} V")
            for fn, key in (("tab_t_access", "t_access_ns"), ("tab_t_q_min", "t_q_min_ns")):
                d = abs(com[(fn, s)] - fresh[v][key]) / fresh[v][key] * 100
                drift = max(drift, d)
        # the table holds 4 decimals: a drift below 1e-4 % is rounding
        figure("table_drift_pct", round(drift, 4))
    except BenchError as e:
        say(f"model bench: {e}")
        figure("table_drift_pct", 99)
        ok = False
    if blocks_only:
        figure("blocks_only", 1)
        return 0 if ok else 1
    # c. fresh macro read runs and d. the committed model at the same corner and supply
    worst = 0.0
    for i, v in enumerate(supplies):
        t = "lo" if i == 0 else "hi"
        ta, tq, took = macro_read(out / f"read_{v:g}V", v, env)
        acc, qmin = model_read(out / f"model_{v:g}V", corner, v)
        err = abs(acc - ta) / ta * 100
        worst = max(worst, err)
        figure(f"access_macro_{t}_ns", ta)
        figure(f"t_q_min_macro_{t}_ns", tq)
        figure(f"access_model_{t}_ns", acc)
        figure(f"access_error_{t}_pct", err)
        # Q's hold time: the model's may not be later than the macro's (printed, gates nothing)
        figure(f"t_q_min_model_{t}_ns", qmin)
        figure(f"t_q_min_error_{t}_pct", abs(qmin - tq) / tq * 100)
        figure(f"read_run_{t}_s", took)
    if len(supplies) == 1:
        # one supply at this corner: its 'hi' figures are its 'lo' ones
        figure("access_error_hi_pct", worst)
    figure("access_error_pct", worst)
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        say(f"model bench: FAILED: {e}")
        sys.exit(1)
