#!/usr/bin/env python3
"""The model bench (command `model`; architecture, "The timed model"; design-review findings 12,
18, 22 and 23). Run by `signoff sim|run` once per corner and supply, in the project's root, with
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_DIR, SIGNOFF_HEADER (models, .temp, .param vdd of
the corner) and SIGNOFF_NETLIST (bp_ctrl, bp_dec4to16, bp_dio schematic, bp_column as its
extraction) set. Each run simulates its own supply only, SIGNOFF_VDD:
  a. a fresh macro read: benches/model_read.sp (the read bench's cycles 1, 2 and 4 after the cycles
     they follow there, benches/stimulus.py model_read) through the same header and netlist;
     SIGNOFF_TMAX, when set (--at tmax=...), replaces the deck's largest step (the step check);
     the run fails where a latch or Q edge falls outside the forced windows, or a step inside
     them exceeds 0.1 ns (0.05 ns across Q's edges; design-review finding 21);
  b. the committed model in Icarus (benches/model_read_tb.sv) replays the same cycles at the
     corner and supply. Prints the signed differences access_late_ns (model t_access less the
     transistors') and q_min_early_ns (the transistors' t_q_min less the model's), which the
     project rows hold at or above 0, and access_error_pct, |model - macro| / macro.

Blocks only (make model-table, row model_table_drift): with SIGNOFF_BLOCKS_ONLY=1 (signoff's
--at blocks_only=1) it runs no macro read and prints no access figure, so a row on one finds no
figure and fails. In its place, at the corner's temperature and at the table's three supplies
(1.5 V, the corner's own, 1.95 V; once where two are equal), whatever SIGNOFF_VDD:
  c. block runs: benches/model_clk_wl.sp (CLK to RWL15 and to LAT), benches/model_wl_so.sp
     (RWL15 to SO on the extracted column), benches/model_so_q.sp (SO and LAT to Q), each
     replaying the previous one's waveforms on one timeline, so that the stage delays add up
     to t_access (the later of the word-line path and the LAT path, both data directions) and
     t_q_min (CLK to Q's first change in a read cycle);
  d. this corner's raw entries go to $SIGNOFF_DIR/table_entries.csv (model/timing.py makes the
     table from five of them), and table_drift_pct is the largest |committed - fresh| / fresh of
     this corner's entries in the committed model/bp_rf16x16_timing.svh, the fresh entries taken
     with the table's guard (model/timing.py, GUARD) as the table takes them (finding 23).
Every ngspice run keeps its run.sp and run.log in a folder of its own under $SIGNOFF_DIR.
Prints figures as "name = number" and exits non-zero when a simulation fails or a figure
cannot be measured.
"""

import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
TABLE = ROOT / "model" / "bp_rf16x16_timing.svh"
LIMITS = ROOT / "signoff" / "bidport.limits.toml"            # the corners' own supplies
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]  # the table's corner index
LOW, HIGH = 1.5, 1.95                                        # the table's supply index 0 and 2, V
sys.path.insert(0, str(ROOT / "model"))
from timing import GUARD, guarded                            # noqa: E402  (the table's guard)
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


# ---- c. the block runs -----------------------------------------------------------------------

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


# ---- d. the committed table ------------------------------------------------------------------

def committed_entries(corner):
    """This corner's three entries of t_access and t_q_min in the committed table."""
    if not TABLE.exists():
        raise BenchError(f"{TABLE} is missing")
    text = TABLE.read_text()
    c = CORNERS.index(corner)
    out = {}
    for fn in ("tab_vdd", "tab_t_access", "tab_t_q_min"):
        m = re.search(rf"function automatic real {fn}\b.*?endfunction", text, re.S)
        if not m:
            raise BenchError(f"{TABLE}: no function {fn}")
        for s in (0, 1, 2):
            e = re.search(rf"^\s*{c * 3 + s}\s*:\s*(?:return\s+)?({NUM})", m.group(0), re.M)
            if not e:
                raise BenchError(f"{TABLE}: {fn} has no entry {c * 3 + s}")
            out[(fn, s)] = float(e.group(1))
    return out


def corner_supply(corner):
    for c in tomllib.loads(LIMITS.read_text()).get("corner", []):
        if c.get("name") == corner and "vdd" in c:
            return float(c["vdd"])
    raise BenchError(f"corner {corner} has no supply in {LIMITS}")


# ---- a. the macro read run -------------------------------------------------------------------

def macro_read(folder, vdd, env):
    """benches/model_read.sp, its includes by their paths in the project."""
    body = deck_body(BENCHES / "model_read.sp")
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {(BENCHES / m.group(1)).resolve()}",
                  body, flags=re.M)
    tmax = env.get("SIGNOFF_TMAX")
    if tmax:
        body, n = re.subn(r"^\.param tmax=\S+$", f".param tmax={tmax}", body, flags=re.M)
        if n != 1:
            raise BenchError("benches/model_read.sp has no single '.param tmax=' line")
    top = (BENCHES / "rf16x16_top.inc").read_text()
    if ".include ../cells/bp_rf16x16.spice" not in top:
        raise BenchError("benches/rf16x16_top.inc does not include ../cells/bp_rf16x16.spice as expected")
    figs, took = run_ngspice(folder, "model_read (benches/model_read.sp)", body, vdd, env)
    ta, tq, err, reads, unforced, step, qstep = need(
        figs, ["t_access_ns", "t_q_min_ns", "errors", "reads", "unforced_edges", "fine_step_ns", "q_step_ns"], "macro read")
    if err != 0 or reads != 4:
        raise BenchError(f"macro read at {vdd} V: errors = {err:g}, reads = {reads:g} (want 0 of 4)")
    if ta <= 0 or tq >= 99:
        raise BenchError(f"macro read at {vdd} V: t_access_ns = {ta:g}, t_q_min_ns = {tq:g}")
    if unforced != 0:
        raise BenchError(f"macro read at {vdd} V: {unforced:g} latch or Q edges outside the forced time points")
    if step > 0.1 or qstep > 0.05:
        raise BenchError(f"macro read at {vdd} V: steps of {step:g} ns in the forced windows and {qstep:g} ns across "
                         "Q's edges, over 0.1 and 0.05 ns (design-review finding 21)")
    m = re.search(r"^transient of (\d+) time points", (folder / "run.log").read_text(), re.M)
    if not m:
        raise BenchError(f"macro read at {vdd} V: no 'transient of' line in {folder / 'run.log'}")
    return ta, tq, took, int(m.group(1))


# ---- b. the committed model in Icarus ---------------------------------------------------------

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
    if errs != 0 or reads != 4 or qmin >= 1e8:
        raise BenchError(f"model read at {vdd} V: {errs:g} reads wrong of {reads:g} (want 0 of 4), first change {qmin:g} ns")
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


def blocks(env, out, corner):
    """c. and d.: block runs at the table's supplies, the raw entries, the committed table's drift."""
    own = corner_supply(corner)
    supplies = sorted({LOW, own, HIGH})
    entries = [(0, LOW), (1, own), (2, HIGH)]
    source = source_state()
    fresh = {v: block_runs(out / f"blocks_{v:g}V", v, env) for v in supplies}
    with open(out / "table_entries.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "supply_index", "vdd", "t_access_ns", "t_q_min_ns", "t_clk_rwl_ns",
                    "t_rwl_so_ns", "t_so_q_ns", "t_clk_lat_ns", "t_lat_q_ns", "temp", "source"])
        for s, v in entries:
            e = fresh[v]
            w.writerow([corner, s, f"{v:g}", f"{e['t_access_ns']:.4f}", f"{e['t_q_min_ns']:.4f}",
                        f"{e['t_clk_rwl_ns']:.4f}", f"{e['t_rwl_so_ns']:.4f}", f"{e['t_so_q_ns']:.4f}",
                        f"{e['t_clk_lat_ns']:.4f}", f"{e['t_lat_q_ns']:.4f}", env.get("SIGNOFF_TEMP", ""), source])
    for v in supplies:
        tag = f"{v * 100:.0f}"   # 150, 180, 195: the supply in centivolts
        for k in ("t_access_ns", "t_q_min_ns", "t_clk_rwl_ns", "t_rwl_so_ns", "t_so_q_ns",
                  "t_clk_lat_ns", "t_lat_q_ns"):
            figure(f"{k[:-3]}_{tag}_ns", fresh[v][k])
        figure(f"blocks_{tag}_s", fresh[v]["blocks_s"])
    com = committed_entries(corner)
    drift = 0.0
    for s, v in entries:
        if abs(com[("tab_vdd", s)] - v) > 1e-6:
            raise BenchError(f"committed table: corner {corner} supply {s} is {com[('tab_vdd', s)]} V, not {v} V")
        ta, tq = guarded(fresh[v]["t_access_ns"], fresh[v]["t_q_min_ns"])
        for fn, x in (("tab_t_access", ta), ("tab_t_q_min", tq)):
            drift = max(drift, abs(com[(fn, s)] - x) / x * 100)
    return drift


def main():
    env = os.environ
    for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not env.get(k):
            sys.exit(f"model bench: {k} is not set (run it through signoff)")
    corner = env["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        sys.exit(f"model bench: corner {corner} is not one of the table's {CORNERS}")
    out = Path(env["SIGNOFF_DIR"])
    blocks_only = env.get("SIGNOFF_BLOCKS_ONLY", "0") not in ("", "0", "0.0")
    if blocks_only:
        try:
            drift = blocks(env, out, corner)
        except BenchError as e:
            say(f"model bench: {e}")
            figure("table_drift_pct", 99)
            return 1
        # the table holds 4 decimals: a drift below 1e-4 % is rounding
        figure("table_drift_pct", round(drift, 4))
        figure("blocks_only", 1)
        return 0
    v = float(env["SIGNOFF_VDD"])
    ta, tq, took, points = macro_read(out / f"read_{v:g}V", v, env)
    acc, qmin = model_read(out / f"model_{v:g}V", corner, v)
    figure("access_macro_ns", ta)
    figure("access_model_ns", acc)
    figure("t_q_min_macro_ns", tq)
    figure("t_q_min_model_ns", qmin)
    figure("access_late_ns", acc - ta)
    figure("q_min_early_ns", tq - qmin)
    figure("access_late_pct", (acc - ta) / ta * 100)
    figure("q_min_early_pct", (tq - qmin) / tq * 100)
    figure("access_error_pct", abs(acc - ta) / ta * 100)
    figure("read_points", points)
    figure("read_run_s", took)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        say(f"model bench: FAILED: {e}")
        sys.exit(1)
