#!/usr/bin/env python3
"""Run time of each ngspice run of a sign-off run, from its run folders.

A run's wall time is its log's last write less its deck's write (signoff writes run.sp as the
run starts). Prints each run of a bench that has 12 runs or fewer (the whole-macro benches), then a line a
bench: its runs, median, longest and summed time; then the sum over all runs (the sign-off's core time: each run takes one thread). Usage:
    tests/runtimes.py [build/signoff/bidport]
A bench with a deck and no log, or no run at all, is printed as such and fails the script.
"""
import os
import statistics
import sys

# Per-run budgets of the sampled benches (architecture, "Sign-off time"), in seconds.
BUDGET = {"spec/write": 2.0, "spec/hnm": 0.5}


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bidport"
    total = 0.0
    bad = 0
    found = 0
    # one bench = a folder whose subfolders hold run.sp
    benches = {}
    for dirpath, dirnames, filenames in os.walk(top):
        if "run.sp" in filenames:
            bench = os.path.relpath(os.path.dirname(dirpath), top)
            benches.setdefault(bench, []).append(dirpath)
    if not benches:
        print(f"runtime: no run folders under {top}")
        return 1
    for bench in sorted(benches):
        times = []
        for d in benches[bench]:
            sp, log = os.path.join(d, "run.sp"), os.path.join(d, "run.log")
            if not os.path.exists(log):
                print(f"runtime: {bench}: {d} has a deck and no log")
                bad += 1
                continue
            times.append(os.stat(log).st_mtime - os.stat(sp).st_mtime)
            if len(benches[bench]) <= 12:
                print(f"runtime: {bench}: {os.path.basename(d)}: {times[-1]:.0f} s")
        found += len(times)
        if not times:
            continue
        s = sum(times)
        total += s
        med = statistics.median(times)
        print(f"runtime: {bench}: {len(times)} runs, median {med:.2f} s, "
              f"longest {max(times):.1f} s, sum {s:.0f} s")
        if bench in BUDGET:
            word = "within" if med <= BUDGET[bench] else "OVER"
            print(f"runtime: {bench}: median {med:.2f} s a run, {word} its budget of "
                  f"{BUDGET[bench]:g} s (architecture, Sign-off time; printed, not gated)")
    print(f"runtime: all {found} runs: core time {total:.0f} s = {total / 60:.1f} core-minutes")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
