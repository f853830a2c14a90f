#!/usr/bin/env python3
"""Gathers the figures of the characterisation runs from their run folders into tables and one CSV file."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?=\s|$)")

# the figures that each bench must print, and those that must be 0 for a run to count
FIGURES = {
    "read": ["taa_ns", "bl_swing_mv", "wl_skew_ps", "wrong_bits"],
    "energy": ["read_pj"],
    "energy_write": ["write_cycle_pj", "wrong_bits"],
    "standby": ["idd_ua", "window_ns"],
    "cycle": ["period_ns", "wrong_bits", "late_edges", "lost_cycles"],
    "setup_hold": ["setup_ps", "hold_ps", "rst_n_recovery_ps", "rst_n_removal_ps", "clk_to_q_ps"],
}
ZERO = {"read": ["wrong_bits"], "energy_write": ["wrong_bits"]}
CYCLE_ZERO = ["wrong_bits", "late_edges", "lost_cycles"]
LIMITS = "signoff/athrix.limits.toml"
# supplies of each mode in the corner sweep
GRID = {"fast": (1.08, 1.32), "slow": (0.9, 1.08, 1.32)}
INPUTS = ["ce", "we", "speed", "addr", "din"]


def corners(path=LIMITS):
    """Name and temperature of every corner of the limits, in their order."""
    with open(path, "rb") as stream:
        return {corner["name"]: float(corner["temp"]) for corner in tomllib.load(stream)["corner"]}


def corner_of(folder, known):
    """The corner whose name starts the run folder's name, as signoff names the folder."""
    names = [name for name in known if folder.name == name or folder.name.startswith(f"{name}_")]
    return max(names, key=len) if names else ""


def parameters(deck):
    """Temperature and the last value of vdd, speed and period of a run's deck."""
    found = {"temp": None, "vdd": None, "speed": None, "period": None}
    for line in deck.splitlines():
        if match := re.match(rf"(?i)^\.temp\s+({NUMBER})", line):
            found["temp"] = float(match[1])
        for name, value in re.findall(rf"(?i)\b(vdd|speed|period)=({NUMBER}[a-z]*)(?=\s|$)", line) if line.lower().startswith(".param") else []:
            found[name.lower()] = value
    found["vdd"] = float(found["vdd"]) if found["vdd"] is not None else None
    if found["speed"] is not None:
        found["speed"] = int(float(found["speed"]))
    return found


def netlist(folder):
    """What the run simulated: the extracted column (flat cell nodes) beside schematics, or schematics alone."""
    try:
        cells = (folder / "cells.spice").read_text()
    except OSError:
        return "unknown"
    column = re.search(r"(?ims)^\.subckt athrix_column\b(.*?)^\.ends", cells)
    if column is None:
        return "schematic"
    return "extracted column" if re.search(r"(?m)^\S+ xcell\d+_\w+ ", column[1]) or "xcell0_q" in column[1] else "schematic"


def figures(folder):
    values, errors = {}, []
    for name in ("run.log", "post.log"):
        try:
            text = (folder / name).read_text(errors="replace")
        except OSError:
            errors.append(f"no {name}")
            continue
        if elapsed := re.search(rf"(?m)^Total elapsed time \(seconds\) = ({NUMBER})", text):
            values["elapsed_s"] = float(elapsed[1])
        for line in text.splitlines():
            if match := FIGURE.match(line.strip()):
                values.setdefault(match[1], float(match[2]))
            elif name == "post.log" and line.strip() and not match:
                errors.append(line.strip())
    return values, errors


def runs(folders, known):
    """One entry for every run folder under spec/BENCH/ of each --out folder."""
    found = []
    for top in folders:
        for bench_folder in sorted((pathlib.Path(top) / "spec").glob("*/")):
            if not bench_folder.is_dir():
                continue
            bench = bench_folder.name
            for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
                try:
                    deck = (folder / "run.sp").read_text(errors="replace")
                except OSError:
                    deck = ""
                values, errors = figures(folder)
                entry = {"bench": bench, "folder": str(folder), "netlist": netlist(folder), "values": values,
                         "corner": corner_of(folder, known), **parameters(deck)}
                missing = [name for name in FIGURES.get(bench, []) if name not in values]
                nonzero = [name for name in ZERO.get(bench, []) if values.get(name, 0) != 0]
                problems = [f"no {name}" for name in missing] + [f"{name} = {values[name]:g}" for name in nonzero]
                if entry["corner"] in known and entry["temp"] != known[entry["corner"]]:
                    problems.append(f"ran at {entry['temp']} C, not at the corner's {known[entry['corner']]:g} C")
                entry["failure"] = "; ".join(problems + errors[:1]) if problems else ""
                found.append(entry)
    return found


def mode(entry):
    return {1: "fast", 0: "slow"}.get(entry["speed"], "")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def show(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def corner_table(entries, expected, known):
    points, problems = {}, []
    for entry in entries:
        if entry["bench"] in ("read", "energy", "energy_write", "standby"):
            points.setdefault((entry["corner"], mode(entry), entry["vdd"]), {})[entry["bench"]] = entry
    if expected:
        for corner in known:
            for name, supplies in GRID.items():
                for vdd in supplies:
                    for bench in ("read", "energy", "energy_write", "standby"):
                        if bench not in points.get((corner, name, vdd), {}):
                            problems.append(f"{bench} at {corner}, {name} mode, {vdd:g} V: no run")
    rows = []
    order = {corner: index for index, corner in enumerate(known)}
    for (corner, name, vdd), benches in sorted(points.items(), key=lambda item: (order.get(item[0][0], 99), item[0][1], item[0][2])):
        cells = []
        for bench, figure, digits in (("read", "taa_ns", 3), ("energy", "read_pj", 3), ("energy_write", "write_cycle_pj", 3),
                                      ("standby", "idd_ua", 3)):
            entry = benches.get(bench)
            if entry is None:
                cells.append("no run")
            elif entry["failure"]:
                cells.append("failed")
                problems.append(f"{bench} at {corner}, {name} mode, {vdd:g} V: {entry['failure']} ({entry['folder']})")
            else:
                cells.append(show(entry["values"].get(figure), digits))
        temps = {entry["temp"] for entry in benches.values()}
        rows.append([corner, name, f"{vdd:.2f}", "/".join(f"{temp:g}" for temp in sorted(temps) if temp is not None), *cells,
                     ", ".join(sorted({entry["netlist"] for entry in benches.values()}))])
    header = ["corner", "mode", "VDD (V)", "T (C)", "taa (ns)", "read (pJ)", "write (pJ)", "standby (uA)", "netlist"]
    return table(header, rows) if rows else "", problems


def setup_table(entries, known):
    rows, problems = [], []
    order = {corner: index for index, corner in enumerate(known)}
    for entry in sorted((entry for entry in entries if entry["bench"] == "setup_hold"), key=lambda entry: (order.get(entry["corner"], 99), entry["vdd"] or 0)):
        if entry["failure"]:
            problems.append(f"setup_hold at {entry['corner']}, {entry['vdd']:g} V: {entry['failure']} ({entry['folder']})")
            rows.append([entry["corner"], f"{entry['vdd']:.2f}", "failed"] + [""] * (2 * len(INPUTS) + 2))
            continue
        values = entry["values"]
        cells = [f"{values[f'{name}_setup_ps']:.0f}/{values[f'{name}_hold_ps']:.0f}" for name in INPUTS]
        rows.append([entry["corner"], f"{entry['vdd']:.2f}", *cells, f"{values['rst_n_recovery_ps']:.0f}",
                     f"{values['rst_n_removal_ps']:.0f}", f"{values['clk_to_q_ps']:.0f}", entry["netlist"]])
    header = ["corner", "VDD (V)", *[f"{name.upper()} setup/hold (ps)" for name in INPUTS], "RST_N recovery (ps)",
              "RST_N removal (ps)", "CLK to Q (ps)", "netlist"]
    return table(header, rows) if rows else "", problems


def cycle_table(entries, bracket):
    rows, problems, verdicts = [], [], {}
    for entry in sorted((entry for entry in entries if entry["bench"] == "cycle"), key=lambda entry: (mode(entry), -(entry["values"].get("period_ns") or 0))):
        values = entry["values"]
        if entry["failure"]:
            problems.append(f"cycle at {entry['corner']}, {mode(entry)} mode, period {entry['period']}: {entry['failure']} ({entry['folder']})")
            verdict = "failed run"
        else:
            verdict = "passes" if all(values[name] == 0 for name in CYCLE_ZERO) else "fails"
            verdicts.setdefault(mode(entry), []).append((values["period_ns"], verdict))
        rows.append([mode(entry), entry["corner"], f"{entry['vdd']:.2f}", show(values.get("period_ns"), 4), show(values.get("done_fall_ns"), 4),
                     show(values.get("done_margin_ns"), 3), *[show(values.get(name)) for name in CYCLE_ZERO], verdict, entry["netlist"]])
    if bracket:
        for name in ("fast", "slow"):
            passing = [period for period, verdict in verdicts.get(name, []) if verdict == "passes"]
            failing = [period for period, verdict in verdicts.get(name, []) if verdict == "fails"]
            if not passing or not failing or min(passing) < max(failing):
                problems.append(f"cycle, {name} mode: the periods run do not bracket the minimum cycle "
                                f"(passing {sorted(passing)}, failing {sorted(failing)} ns)")
    header = ["mode", "corner", "VDD (V)", "period (ns)", "DONE fall (ns)", "margin (ns)", "wrong bits", "late edges", "lost cycles",
              "verdict", "netlist"]
    return table(header, rows) if rows else "", problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim")
    parser.add_argument("--csv", help="write every figure of every run here")
    parser.add_argument("--grid", action="store_true", help="require every corner, mode and supply of the corner sweep")
    parser.add_argument("--limits", default=LIMITS, help="the corners' names and temperatures")
    parser.add_argument("--bracket", action="store_true", help="require a passing and a failing period in each mode")
    args = parser.parse_args(argv)

    known = corners(args.limits)
    entries = runs(args.folders, known)
    if not entries:
        print(f"no run folders under {', '.join(args.folders)}")
        return 1
    if args.csv:
        with open(args.csv, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["bench", "corner", "mode", "vdd", "temp", "period", "netlist", "figure", "value", "failure", "folder"])
            for entry in entries:
                for name, value in sorted(entry["values"].items()):
                    writer.writerow([entry["bench"], entry["corner"], mode(entry), entry["vdd"], entry["temp"], entry["period"] or "",
                                     entry["netlist"], name, f"{value:.6g}", entry["failure"], entry["folder"]])

    problems = []
    for text, found in (corner_table(entries, args.grid, known), setup_table(entries, known), cycle_table(entries, args.bracket)):
        if text:
            print(text + "\n")
        problems += found
    seconds = sum(entry["values"].get("elapsed_s", 0) for entry in entries)
    print(f"{len(entries)} runs, {seconds / 60:.1f} CPU-minutes of ngspice (elapsed time of one thread a run)")
    for problem in problems:
        print(f"failed: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
