#!/usr/bin/env python3
"""Plot columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as stacked traces.

    plot_waves.py FILE OUT.png [--cols v(clk),v(q0)] [--from NS] [--to NS] [--title TEXT]

Used to look at a bench's main nodes and to draw the datasheet's curves; the PNGs it writes
say in doc/ which run made them."""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from readback import read_wrdata, MeasureError  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("file")
    ap.add_argument("out")
    ap.add_argument("--cols", default="")
    ap.add_argument("--from", dest="t0", type=float, default=None)
    ap.add_argument("--to", dest="t1", type=float, default=None)
    ap.add_argument("--title", default="")
    a = ap.parse_args()
    try:
        cols = read_wrdata(a.file)
    except MeasureError as e:
        print(f"plot_waves: {e}", file=sys.stderr)
        return 1
    names = [c.lower() for c in a.cols.split(",") if c] or [c for c in cols if c != "time"]
    missing = [n for n in names if n not in cols]
    if missing:
        print(f"plot_waves: no column {', '.join(missing)}", file=sys.stderr)
        return 1
    t = [x * 1e9 for x in cols["time"]]
    k0 = 0 if a.t0 is None else next((k for k, x in enumerate(t) if x >= a.t0), len(t))
    k1 = len(t) if a.t1 is None else next((k for k, x in enumerate(t) if x > a.t1), len(t))
    fig, axes = plt.subplots(len(names), 1, sharex=True, figsize=(8, 1.1 * len(names) + 0.8))
    if len(names) == 1:
        axes = [axes]
    for ax, n in zip(axes, names):
        ax.plot(t[k0:k1], cols[n][k0:k1], lw=0.8)
        ax.set_ylabel(n, rotation=0, ha="right", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    if a.title:
        axes[0].set_title(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
