#!/usr/bin/env python3
"""Draws the datasheet plots from the run folders of a signoff run and the characterisation table."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from athrix_meas import RISE, crossing, plans, read_wrdata  # noqa: E402
from athrix_meas.upset import STRIKES, strike_starts  # noqa: E402

NS = 1e-9
BY_TAG = {strike.tag: strike for strike in STRIKES}


def read_cycle(folder, vdd, output):
    traces = read_wrdata(folder / "read.txt")
    t = traces["time"]

    # edges: the idle reset cycle, the write of row 10, the read of row 5, the read of row 10
    edges, after = [], t[0]
    for _ in range(4):
        edges.append(crossing(t, traces["v(clk)"], 0.5 * vdd, RISE, after))
        after = edges[-1] + 1e-12
    keep = (t > edges[3] - 0.5 * NS) & (t < edges[3] + 5.5 * NS)
    t = t / NS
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
    figure.suptitle(f"read of row 10 (zeros) after a read of row 5 (ones), run {folder.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def strikes(folder, vdd, output):
    traces = read_wrdata(folder / "upset.txt")
    t = traces["time"]
    starts = dict(zip((strike.tag for strike in STRIKES), strike_starts(traces, folder / "upset.txt")))
    rows = (("q0", "qb0", "s00", "s10", "dnu0"), ("q1", "qb1", "s01", "s11", "dnu1"))
    figure, axes = plt.subplots(2, 5, sharex=True, sharey=True, figsize=(12, 5))
    for row, tags in enumerate(rows):
        for column, tag in enumerate(tags):
            strike = BY_TAG[tag]
            axis = axes[row][column]
            keep = (t >= starts[tag] - 0.5 * NS) & (t <= starts[tag] + 10 * NS)
            for node in ("q", "qb", "s0", "s1"):
                trace = traces[f"v({plans.cell_node('xcolumn', strike.cell, node)})"]
                axis.plot((t[keep] - starts[tag]) / NS, trace[keep], label=node.upper())
            axis.axhspan(-0.05, 0.1 * vdd, color="grey", alpha=0.2)
            axis.axhspan(0.9 * vdd, vdd + 0.05, color="grey", alpha=0.2)
            axis.set_title(f"stored {strike.stored}, 20 fC at {' and '.join(strike.struck)}", fontsize=9)
            axis.grid(alpha=0.3)
            if row == 1:
                axis.set_xlabel("time from strike (ns)")
        axes[row][0].set_ylabel("V")
    axes[0][-1].legend(loc="right", fontsize=8)
    figure.suptitle(f"each storage node struck, run {folder.name}, shaded: 0.1 VDD bands", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def access_supply(table, output):
    """Access time against supply, one line for each corner and mode, from the characterisation table."""
    with open(table, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("bench") == "read" and row.get("figure") == "taa_ns"]
    if not rows:
        raise SystemExit(f"{table}: no read access times")
    figure, axis = plt.subplots(figsize=(6, 4))
    corners = sorted({row["corner"] for row in rows})
    colours = dict(zip(corners, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for mode, style in (("fast", "-o"), ("slow", "--s")):
        for corner in corners:
            points = sorted((float(row["vdd"]), float(row["value"])) for row in rows
                            if row["corner"] == corner and row["mode"] == mode and row["value"])
            if points:
                axis.plot(*zip(*points), style, color=colours[corner], label=f"{corner}, {mode}")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("CLK to DOUT (ns)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle("read access time, extracted column", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("read", type=pathlib.Path, help="run folder of the read bench")
    parser.add_argument("upset", type=pathlib.Path, help="run folder of the upset bench")
    parser.add_argument("--read-vdd", type=float, default=1.08)
    parser.add_argument("--upset-vdd", type=float, default=1.08)
    parser.add_argument("--access", type=pathlib.Path, help="characterisation table with the read bench's access times")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    read_cycle(args.read, args.read_vdd, args.out / "read_cycle.png")
    strikes(args.upset, args.upset_vdd, args.out / "strikes.png")
    if args.access:
        access_supply(args.access, args.out / "access_supply.png")


if __name__ == "__main__":
    main()
