#!/usr/bin/env python3
"""Draws the datasheet plots from the run folders of a signoff run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from athrix_meas import plans, read_wrdata  # noqa: E402
from athrix_meas.upset import STRIKES, strike_starts  # noqa: E402

NS = 1e-9
BY_TAG = {strike.tag: strike for strike in STRIKES}


def read_cycle(folder, vdd, output):
    traces = read_wrdata(folder / "read.txt")
    t = traces["time"] / NS
    keep = (t > 26) & (t < 33)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    for name, label in (("v(clk)", "CLK"), ("v(xdut.wls10)", "WLS10"), ("v(xdut.xreplica.rwl)", "replica WL"), ("v(xdut.done)", "DONE")):
        axes[0].plot(t[keep], traces[name][keep], label=label)
    for name, label in (("v(xdut.rbl)", "RBL"), ("v(xdut.bl0)", "BL0"), ("v(xdut.bln0)", "BLN0")):
        axes[1].plot(t[keep], traces[name][keep], label=label)
    for name, label in (("v(xdut.sae)", "SAE"), ("v(dout0)", "DOUT0"), ("v(dout1)", "DOUT1")):
        axes[2].plot(t[keep], traces[name][keep], label=label)
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(f"read of row 10 after row 5, run {folder.name}")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def strikes(folder, vdd, output):
    traces = read_wrdata(folder / "upset.txt")
    t = traces["time"]
    starts = dict(zip((strike.tag for strike in STRIKES), strike_starts(traces, folder / "upset.txt")))
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 3.6))
    for axis, tag, title in ((axes[0], "q0", "20 fC at the low Q"), (axes[1], "dnu0", "20 fC at S0 and S1")):
        strike = BY_TAG[tag]
        keep = (t >= starts[tag] - 0.5 * NS) & (t <= starts[tag] + 10 * NS)
        for node in ("q", "qb", "s0", "s1"):
            axis.plot((t[keep] - starts[tag]) / NS, traces[f"v({plans.cell_node('xcolumn', strike.cell, node)})"][keep], label=node.upper())
        axis.axhspan(-0.05, 0.1 * vdd, color="grey", alpha=0.2)
        axis.axhspan(0.9 * vdd, vdd + 0.05, color="grey", alpha=0.2)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from strike (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(loc="right", fontsize=8)
    figure.suptitle(f"stored 0, run {folder.name}, shaded: 0.1 VDD bands")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("read", type=pathlib.Path, help="run folder of the read bench")
    parser.add_argument("upset", type=pathlib.Path, help="run folder of the upset bench")
    parser.add_argument("--read-vdd", type=float, default=1.08)
    parser.add_argument("--upset-vdd", type=float, default=1.2)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    read_cycle(args.read, args.read_vdd, args.out / "read_cycle.png")
    strikes(args.upset, args.upset_vdd, args.out / "strikes.png")


if __name__ == "__main__":
    main()
