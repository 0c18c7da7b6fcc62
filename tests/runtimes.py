#!/usr/bin/env python3
"""Run time of each ngspice run of a sign-off run, from its run folders, against the budget of
the architecture's table (design-review finding 20).

A run is a folder holding run.sp and run.log; its profile is what the deck's `rusage all`
printed: wall time (ngspice's own elapsed time, so that a run waiting in signoff's queue after
its deck was written counts no time), time points, iterations, transient time, peak memory. Sharing is the
mean number of runs going at once over the run's span, itself included. Runs group by bench
(the folder under spec/; a command bench's own runs sit below its run, and a planted fault's
under faults/). Usage:
    tests/runtimes.py [build/signoff/bidport]
Exit 1 when a run has no log or no profile, or no run is found.
"""
import bisect
import os
import re
import statistics
import sys

# core-minutes of CI with eight runs at once (architecture, "Sign-off time, measured again")
BUDGET = [("macro", ["macro"], 80), ("write", ["write"], 47), ("vmin", ["vmin"], 29),
          ("read", ["read"], 40), ("model", ["model"], 30), ("setup and hold", ["setuphold*"], 12),
          ("standby, power, lone1, devices, write_1phase, ctrl",
           ["standby", "power", "lone1", "devices", "write_1phase", "ctrl"], 25),
          ("write_twin", ["write_twin"], 14), ("hnm", ["hnm"], 10), ("faults", ["faults"], 13)]
TOTAL_BUDGET, WALL_BUDGET = 300, 45
# per-run budgets of the sampled benches (architecture, "Sign-off time"), s
RUN_BUDGET = {"write": 2.0, "hnm": 0.5}

PROFILE = {"wall": r"^Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)",
           "points": r"^Transient timepoints\s*=\s*(\d+)",
           "iterations": r"^Transient iterations\s*=\s*(\d+)",
           "tran_s": r"^Transient analysis time\s*=\s*([-+0-9.eE]+)",
           "peak_mb": r"^Maximum ngspice program size\s*=\s*([0-9.]+)\s*MB"}


def bench_of(top, folder):
    parts = os.path.relpath(folder, top).split(os.sep)
    if parts[0] == "faults":
        return "faults"
    if parts[0] == "spec" and len(parts) > 2:
        return parts[1]
    return "/".join(parts[:-1]) or "?"


def profile(log):
    text = open(log, errors="replace").read()
    out = {}
    for key, pat in PROFILE.items():
        found = re.findall(pat, text, re.M)
        if not found:
            return None
        out[key] = float(found[-1])
    return out


def sharing(runs):
    """Mean number of runs going at once over each run's span: the integral of the count of
    running runs over [start, end], over end - start."""
    edges = sorted({t for r in runs for t in (r["start"], r["end"])})
    delta = {}
    for r in runs:
        delta[r["start"]] = delta.get(r["start"], 0) + 1
        delta[r["end"]] = delta.get(r["end"], 0) - 1
    cum, area, count = [0.0], 0.0, 0
    for a, b in zip(edges, edges[1:]):
        count += delta[a]
        area += count * (b - a)
        cum.append(area)

    def integral(t):
        i = bisect.bisect_right(edges, t) - 1
        return cum[i]

    for r in runs:
        span = r["end"] - r["start"]
        r["sharing"] = (integral(r["end"]) - integral(r["start"])) / span if span > 0 else 1.0


def match(bench, pats):
    return any(bench == p or (p.endswith("*") and bench.startswith(p[:-1])) for p in pats)


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bidport"
    runs, bad = [], 0
    for dirpath, _, filenames in os.walk(top):
        if "run.sp" not in filenames:
            continue
        sp, log = os.path.join(dirpath, "run.sp"), os.path.join(dirpath, "run.log")
        if not os.path.exists(log):
            print(f"runtime: {dirpath} has a deck and no log")
            bad += 1
            continue
        prof = profile(log)
        if prof is None:
            print(f"runtime: {log} holds no profile (the deck's rusage all)")
            bad += 1
            continue
        end = os.stat(log).st_mtime
        runs.append(dict(bench=bench_of(top, dirpath), folder=dirpath, start=end - prof["wall"],
                         end=end, queued=max(0.0, end - os.stat(sp).st_mtime - prof["wall"]), **prof))
    if not runs:
        print(f"runtime: no run folders under {top}")
        return 1
    sharing(runs)
    benches = {}
    for r in runs:
        benches.setdefault(r["bench"], []).append(r)
    print(f"runtime: {len(runs)} ngspice runs under {top}; per bench: runs, wall time a run "
          "(median, longest), time points, iterations and transient time a run (median), peak "
          "memory (largest), runs at once (median), core time, and the time from the deck's write to "
          "the run's start (median)")
    print(f"{'bench':<14} {'runs':>5} {'median s':>9} {'longest s':>9} {'points':>8} "
          f"{'iters':>8} {'tran s':>8} {'peak MB':>8} {'at once':>7} {'core min':>9} {'queued s':>8}")
    core = {}
    for b in sorted(benches, key=lambda b: -sum(r["wall"] for r in benches[b])):
        rs = benches[b]
        med = lambda k: statistics.median(r[k] for r in rs)
        core[b] = sum(r["wall"] for r in rs) / 60
        print(f"{b:<14} {len(rs):>5} {med('wall'):>9.2f} {max(r['wall'] for r in rs):>9.1f} "
              f"{med('points'):>8.0f} {med('iterations'):>8.0f} {med('tran_s'):>8.2f} "
              f"{max(r['peak_mb'] for r in rs):>8.0f} {med('sharing'):>7.1f} {core[b]:>9.1f} {med('queued'):>8.1f}")
        if b in RUN_BUDGET:
            word = "within" if med("wall") <= RUN_BUDGET[b] else "OVER"
            print(f"runtime: {b}: median {med('wall'):.2f} s a run, {word} its budget of "
                  f"{RUN_BUDGET[b]:g} s (printed, not gated)")
    print("runtime: budget (architecture, Sign-off time, measured again; core-minutes with eight runs at once)")
    left = dict(core)
    for name, pats, budget in BUDGET:
        got = sum(v for b, v in core.items() if match(b, pats))
        for b in [b for b in left if match(b, pats)]:
            del left[b]
        word = "within" if got <= budget else "OVER"
        print(f"runtime: {name}: {got:.1f} core-minutes, {word} its budget of {budget}")
    for b, v in left.items():
        print(f"runtime: {b}: {v:.1f} core-minutes, in no budget line")
    total = sum(core.values())
    wall = (max(r["end"] for r in runs) - min(r["start"] for r in runs)) / 60
    print(f"runtime: all {len(runs)} runs: core time {total * 60:.0f} s = {total:.1f} core-minutes, "
          f"{'within' if total <= TOTAL_BUDGET else 'OVER'} the budget of {TOTAL_BUDGET}")
    print(f"runtime: first run's start to last run's end: {wall:.1f} minutes "
          f"(the whole .ci/run is held to {WALL_BUDGET}: its own time is printed last by .ci/run)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
