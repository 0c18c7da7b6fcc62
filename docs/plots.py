#!/usr/bin/env python3
"""Writes the PNG plots in docs/ from bench runs (make plots).

Each plot comes from one nominal run that `signoff sim` prepares (deck, cells, models,
ngspice start-up file) in build/plots/BENCH; this script runs that deck once more with
a `write` of the plotted vectors after its transient, and draws them.

  docs/write_tt_1v5.png   the write bench at tt, 1.5 V, 27 C: cycle 1 writes '1' over '0'
                          (W1, VSL lifted), cycle 2 writes '0' over '1' (W2)
  docs/read_tt_1v5.png    the read bench at tt, 1.5 V, 27 C, cycles 1 to 3: CLK, RWL of word
                          15, RBL and SO of column 0, Q0 (its short rise after CLK in cycle 1
                          is the precharged '1' before RBL falls: Q's hold time t_q_min)

Usage: python3 docs/plots.py   (needs matplotlib, signoff, ngspice and the kit)
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PLOTS = {
    "write": ("docs/write_tt_1v5.png", 0, 40e-9,
              ["wwl_b", "w1_b", "w2", "vsl", "xrb.x0.a", "xrb.x0.b", "wbl0_b"],
              "Write bench, tt, 1.5 V, 27 C: '1' over '0' in W1, then '0' over '1' in W2"),
    "read": ("docs/read_tt_1v5.png", 28e-9, 92e-9,
             ["clk", "xrf.rwl15", "xrf.xcol0.rbl", "xrf.so0", "q0"],
             "Read bench, tt, 1.5 V, 27 C, bit 0: words 14 ('0'), 15 ('1', Q rises) and 13 ('1') read"),
}


def raw(path):
    """Vectors of an ngspice binary raw file, by name."""
    data = path.read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode("latin1").splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + i].split()[1] for i in range(count)]
    values = np.frombuffer(body[:points * count * 8], dtype=np.float64).reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def main():
    for bench, (png, t0, t1, nodes, title) in PLOTS.items():
        out = ROOT / "build/plots" / bench
        # signoff sim exits 1 where a row held elsewhere is forced to tt and misses (the read
        # bench's ra_setup_inside_fails): the plot needs only the prepared deck
        subprocess.run(["signoff", "sim", "signoff/bidport.toml", bench, "--corner", "tt", "--samples", "0",
                        "--at", "vdd=1.5", "--at", "temp=27", "-j", "1", "--out", str(out)], cwd=ROOT,
                       stdout=subprocess.DEVNULL)
        # the plain run at tt, 1.5 V, 27 C (the write with its assist on): rows with a parameter of
        # their own (RA's lead) add others
        runs = [r for r in (out / "spec" / bench).glob("*/run.sp")
                if re.fullmatch(r"tt_(assist_1_)?(temp_[\d.]+_)?vdd_[\d.]+", r.parent.name)]
        if len(runs) != 1:
            sys.exit(f"plots: {len(runs)} plain decks of {bench} at tt under {out}, want one")
        run = runs[0]
        deck = run.read_text()
        vectors = " ".join(f"v({node})" for node in nodes)
        # after the transient, before anything else of the control section
        for command in ("\nrun\n", "\ntran "):
            at = deck.find(command, deck.find(".control"))
            if at >= 0:
                end = deck.find("\n", at + len(command))
                deck = deck[:end] + f"\nwrite {run.parent}/plot.raw {vectors}" + deck[end:]
                break
        (run.parent / "plot.sp").write_text(deck.replace(".save ", ".save " + vectors + " ", 1))
        env = os.environ | {"SPICE_USERINIT_DIR": str(out / "spice")}
        subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run.parent, env=env, check=True, stdout=subprocess.DEVNULL)
        wave = raw(run.parent / "plot.raw")
        t = wave["time"]
        keep = (t >= t0) & (t <= t1)
        fig, axes = plt.subplots(len(nodes), 1, sharex=True, figsize=(7, 1.0 + 0.75 * len(nodes)))
        for ax, node in zip(axes, nodes):
            ax.plot(t[keep] * 1e9, wave[f"v({node})"][keep], lw=1)
            ax.set_ylabel(node, rotation=0, ha="right", va="center", fontsize=8)
            ax.set_ylim(-0.1, 1.65)
            ax.tick_params(labelsize=7)
            ax.grid(alpha=0.3)
        axes[0].set_title(title, fontsize=9)
        axes[-1].set_xlabel("time (ns)", fontsize=8)
        fig.tight_layout()
        fig.savefig(ROOT / png, dpi=80)
        print(f"plots: {png}")


if __name__ == "__main__":
    sys.exit(main())
