#!/usr/bin/env python3
"""Writes the datasheet's curves (docs/datasheet.md) from values.csv files of the sign-off and of
make curves.

Every point is a row's value in one run: the sign-off's (`signoff run signoff/bidport.toml`, or
CI's `bash .ci/run`) for the signed rows, make curves' (`signoff sim signoff/curves.toml`) for the
curves against supply and temperature; the datasheet names both runs. The plots:
  docs/ds_write_read_vdd.png  write '1' over '0', nominal on the macro's own drive (the nominal
                              twin), 0 C, at fs_cold and ss_cold against supply (curve_write_vdd)
                              and the worst of 200 samples at 1.5 V (write_1_over_0); read access,
                              0 C, at ss_cold against supply (curve_read_vdd, with read_access at
                              1.5 V) and every corner's at 1.5 V
  docs/ds_standby_temp.png    standby current of the whole macro at ff_hot, 1.95 V, against
                              temperature (curve_standby_temp, with standby_current at 85 C)
  docs/ds_hold_margin.png     hold noise margin of the 200 samples at 1.5 V at each condition
                              that row curve_hold_margin_samples ran: the one of the lowest mean
                              minus 4 sigma, with tt, 0 C

Usage: python3 docs/datasheet_plots.py VALUES_CSV [VALUES_CSV ...]   (make datasheet-plots; needs
matplotlib). A row or point that is missing ends the script with exit 1 and no plot. Where two
files hold a row at the same condition (make curves forces the read and standby rows to its
conditions too), the first file's value stands.
"""

import csv
import statistics
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
CORNER_TEMP = {"tt": 27, "ss_cold": 0, "ff_hot": 85, "fs_cold": 0, "sf_hot": 85}


def fail(msg):
    print(f"datasheet_plots: {msg}", file=sys.stderr)
    sys.exit(1)


def parse_where(where):
    """'ss_cold assist=1 temp=0 vdd=1.5 sample 12' -> ('ss_cold', {'temp': 0.0, ...}, 12)."""
    words = where.split(",")[0].split()
    corner, keys, sample = words[0], {}, None
    i = 1
    while i < len(words):
        w = words[i]
        if w == "sample" and i + 1 < len(words):
            sample = int(words[i + 1])
            i += 2
            continue
        if "=" not in w:
            fail(f"unparsed condition {w!r} in {where!r}")
        k, v = w.split("=", 1)
        keys[k] = float(v)
        i += 1
    keys.setdefault("temp", float(CORNER_TEMP[corner]))
    return corner, keys, sample


def load(path, rows):
    seen = {(n, c, tuple(sorted(k.items())), smp) for n, pts in rows.items() for c, k, smp, v in pts}
    try:
        with open(path, newline="") as f:
            for r in csv.DictReader(f):
                corner, keys, sample = parse_where(r["where"])
                try:
                    value = float(r["value"])
                except ValueError:
                    continue          # a row's statistic printed as text has no point
                key = (r["row"], corner, tuple(sorted(keys.items())), sample)
                if key not in seen:
                    seen.add(key)
                    rows.setdefault(r["row"], []).append((corner, keys, sample, value))
    except OSError as e:
        fail(f"cannot read {path}: {e}")
    return rows


def points(rows, name, corner, want, nominal=True):
    """(vdd or temp, value) of row NAME at CORNER whose conditions hold WANT."""
    if name not in rows:
        fail(f"row {name} is not in the values")
    out = []
    for c, keys, sample, v in rows[name]:
        if c != corner or (nominal and sample is not None):
            continue
        if all(abs(keys.get(k, -1e9) - x) < 1e-9 for k, x in want.items()):
            out.append((keys, v))
    if not out:
        fail(f"row {name} has no point at {corner} with {want}")
    return out


def curve(rows, names, corner, want, axis):
    pts = []
    for n in names:
        pts += [(keys[axis], v) for keys, v in points(rows, n, corner, want)]
    pts.sort()
    return [p[0] for p in pts], [p[1] for p in pts]


def samples(rows, name, corner, want):
    vals = [v for c, keys, s, v in rows.get(name, []) if c == corner and s is not None
            and all(abs(keys.get(k, -1e9) - x) < 1e-9 for k, x in want.items())]
    if len(vals) != 200:
        fail(f"row {name} has {len(vals)} samples at {corner} with {want}, not 200")
    return vals


def finish(fig, axes, name):
    """Legends, layout, and the PNG written to docs/NAME."""
    for ax in axes:
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / name)
    plt.close(fig)


def main(argv):
    if len(argv) < 2:
        fail("no values.csv given")
    paths = [Path(a) for a in argv[1:]]
    rows = {}
    for p in paths:
        load(p, rows)

    # Write and read against supply.
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner, mark in (("fs_cold", "o-"), ("ss_cold", "s-")):
        x, y = curve(rows, ["curve_write_vdd"], corner, {"temp": 0}, "vdd")
        ax1.plot(x, y, mark, label=f"{corner}, nominal, macro drive")
    worst = max(points(rows, "write_1_over_0", "fs_cold", {"temp": 0, "vdd": 1.5},
                       nominal=False), key=lambda p: p[1])[1]
    ax1.plot([1.5], [worst], "v", color="C3", label="fs_cold, worst of 200")
    ax1.axhline(5, color="grey", ls="--", lw=0.8)
    ax1.set(xlabel="supply (V)", ylabel="write '1' over '0' (ns)", title="Write, 0 C")
    x, y = curve(rows, ["read_access", "curve_read_vdd"], "ss_cold", {"temp": 0}, "vdd")
    ax2.plot(x, y, "s-", label="ss_cold")
    for corner in ("tt", "ff_hot", "fs_cold", "sf_hot"):
        (_, v), = points(rows, "read_access", corner, {"temp": 0, "vdd": 1.5})
        ax2.plot([1.5], [v], ".", label=f"{corner}, 1.5 V")
    ax2.axhline(6, color="grey", ls="--", lw=0.8)
    ax2.set(xlabel="supply (V)", ylabel="clock to valid Q (ns)", title="Read access, 0 C",
            ylim=(0, 6.5))
    finish(fig, (ax1, ax2), "ds_write_read_vdd.png")

    # Standby against temperature.
    x, y = curve(rows, ["curve_standby_temp", "standby_current"], "ff_hot", {"vdd": 1.95}, "temp")
    fig, ax = plt.subplots(figsize=(4, 3.2), dpi=100)
    ax.semilogy(x, y, "o-", label="ff_hot, 1.95 V")
    ax.axhline(6, color="grey", ls="--", lw=0.8)
    ax.set(xlabel="temperature (C)", ylabel="standby current (uA)", title="Standby, whole macro")
    finish(fig, (ax,), "ds_standby_temp.png")

    # Hold-margin spread: every corner and temperature that the row ran (its runs are the
    # locked hold rows' own at those conditions), the one of the lowest mean - 4 sigma with tt, 0 C.
    conds = sorted({(c, keys["temp"]) for c, keys, smp, v in rows.get("curve_hold_margin_samples", [])
                    if smp is not None})
    if not conds:
        fail("row curve_hold_margin_samples has no samples in the values")
    spread = {k: samples(rows, "curve_hold_margin_samples", k[0], {"vdd": 1.5, "temp": k[1]})
              for k in conds}
    low = min(conds, key=lambda k: statistics.mean(spread[k]) - 4 * statistics.stdev(spread[k]))
    fig, ax = plt.subplots(figsize=(4, 3.2), dpi=100)
    for k in [k for k in dict.fromkeys([low, ("tt", 0.0)]) if k in spread]:
        v = spread[k]
        m, s = statistics.mean(v), statistics.stdev(v)
        ax.hist(v, bins=20, alpha=0.6,
                label=f"{k[0]}, {k[1]:g} C: mean {m:.0f}, sigma {s:.1f} mV")
    ax.axvline(120, color="grey", ls="--", lw=0.8)
    ax.set(xlabel="hold noise margin (mV)", ylabel="samples", title="Hold margin, 200 samples, 1.5 V")
    finish(fig, (ax,), "ds_hold_margin.png")
    print("datasheet_plots: wrote docs/ds_write_read_vdd.png, docs/ds_standby_temp.png, "
          f"docs/ds_hold_margin.png from {', '.join(map(str, paths))}")


if __name__ == "__main__":
    main(sys.argv)
