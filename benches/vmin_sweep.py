"""vmin sweep: failing samples of the vmin bench at each supply and corner, and the lowest
supply at and above which no sample fails, from a `signoff sim ... vmin --at vdd=...` run.

    vmin_sweep.py RUNS      RUNS is the run's --out folder (its spec/values.csv)
"""
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path


def main(runs):
    table = Path(runs) / "spec" / "values.csv"
    if not table.is_file():
        sys.exit(f"vmin_sweep: no {table}")
    fails = defaultdict(list)
    count = defaultdict(int)
    for row in csv.DictReader(table.open()):
        if row["row"] != "vmin_1v35":
            continue
        m = re.fullmatch(r"(\S+) vdd=([\d.]+) sample (\d+)", row["where"])
        if not m:
            sys.exit(f"vmin_sweep: unread line of {table}: {row['where']!r}")
        corner, vdd, sample = m.group(1), float(m.group(2)), int(m.group(3))
        if row["value"] == "":
            sys.exit(f"vmin_sweep: no value at {row['where']}")
        count[corner, vdd] += 1
        if float(row["value"]) > 0:
            fails[corner, vdd].append(sample)
    if not count:
        sys.exit(f"vmin_sweep: no vmin rows in {table}")
    corners = sorted({c for c, _ in count})
    supplies = sorted({v for _, v in count}, reverse=True)
    print("| vdd (V) | " + " | ".join(f"{c}: samples failing" for c in corners) + " |")
    print("|---|" + "---|" * len(corners))
    for v in supplies:
        cells = []
        for c in corners:
            n = count.get((c, v), 0)
            f = sorted(fails.get((c, v), []))
            cells.append(f"{len(f)} of {n}" + (f" ({', '.join(map(str, f[:8]))}{', ...' if len(f) > 8 else ''})" if f else ""))
        print(f"| {v:.3f} | " + " | ".join(cells) + " |")
    lowest = None
    for v in supplies:
        if any(count.get((c, v), 0) != 200 for c in corners):
            sys.exit(f"vmin_sweep: {v} V has not 200 samples at every corner")
        if any(fails.get((c, v)) for c in corners):
            break
        lowest = v
    if lowest is None:
        print(f"vmin: samples fail already at {supplies[0]:.3f} V")
        return 1
    if lowest == supplies[-1]:
        print(f"vmin: no failure down to {lowest:.3f} V, the sweep's lowest supply; extend the sweep")
        return 1
    print(f"vmin = {lowest:.3f} V: no failure in 200 samples at {', '.join(corners)}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
