import importlib.util
from pathlib import Path

import numpy as np
import pytest

from athrix_meas import FormatError, MeasureError, plans
from athrix_meas.benches import measure_cycle, measure_energy_write
from run_folder import write_run_folder

VDD = 1.2
NS = 1e-9
STEP = 0.01
ROOT = Path(__file__).resolve().parents[1]
LOG = """\
Transient timepoints = 744
Accepted timepoints = 625
Rejected timepoints = 119
Total analysis time (seconds) = 23.8186
"""
STATISTICS = {"transistors": 2, "time_points": 625, "cpu_s": 23.8186}


def pwl(t, points):
    times, levels = zip(*points)
    return np.interp(t, np.array(times) * NS, levels)


def write_run(folder, name, columns):
    write_run_folder(folder, LOG)
    rows = np.column_stack(list(columns.values()))
    np.savetxt(folder / name, rows, fmt="%.10e", header=" ".join(columns), comments=" ")


# shortened read bench

def edge(period, cycle):
    return 2.5 + period * cycle


def cycle_columns(period=4.0, falls=(3.0, 2.5, 2.5), rises=(1.0, 1.2, 1.2), words=None, delay=1.5, dout_levels=None):
    """Read-bench traces at a period in ns, DONE rising and falling those many ns after the CLK of each plan cycle."""
    cycles = plans.read()
    end = edge(period, len(cycles) + 1) + 0.5
    t = np.arange(round(end / STEP) + 1) * STEP * NS
    clock = [(0, 0)]
    for index in range(len(cycles) + 2):
        start = edge(period, index)
        clock += [(start, 0), (start + 0.1, VDD), (start + period / 2, VDD), (start + period / 2 + 0.1, 0)]
    done = [(0, 0)]
    for index, (rise, fall) in enumerate(zip(rises, falls), start=1):
        if rise is None:
            continue
        start = edge(period, index) + 0.05
        done += [(start + rise - 0.05, 0), (start + rise + 0.05, VDD), (start + fall - 0.05, VDD), (start + fall + 0.05, 0)]
    columns = {"time": t, "v(clk)": pwl(t, clock), "v(xdut.done)": pwl(t, done)}
    words = words or {index: cycle.word for index, cycle in plans.reads(cycles)}
    for bit in range(plans.BITS):
        level, points = 0.0, [(0, 0.0)]
        for index, word in sorted(words.items()):
            new = (dout_levels or {}).get((index, bit), VDD * (word >> bit & 1))
            if new != level:
                middle = edge(period, index + 1) + delay
                points += [(middle - 0.1, level), (middle + 0.1, new)]
                level = new
        columns[f"v(dout{bit})"] = pwl(t, points)
    return columns


def test_cycle_that_ends_in_time(tmp_path):
    write_run(tmp_path, "read.txt", cycle_columns())
    figures = dict(measure_cycle(tmp_path, VDD))
    assert list(figures) == ["period_ns", "wrong_bits", "late_edges", "lost_cycles", "done_fall_ns", "done_margin_ns", *STATISTICS]
    assert figures == pytest.approx({"period_ns": 4.0, "wrong_bits": 0, "late_edges": 0, "lost_cycles": 0, "done_fall_ns": 3.0,
                                     "done_margin_ns": 1.0, **STATISTICS}, abs=0.01)


@pytest.mark.parametrize("falls, worst", [((3.2, 2.5, 2.5), 3.2), ((2.5, 2.5, 3.3), 3.3), ((2.5, 3.4, 2.9), 3.4)],
                         ids=["write", "last read", "first read"])
def test_cycle_worst_done_fall(tmp_path, falls, worst):
    write_run(tmp_path, "read.txt", cycle_columns(falls=falls))
    figures = dict(measure_cycle(tmp_path, VDD))
    assert figures["done_fall_ns"] == pytest.approx(worst, abs=0.01)
    assert figures["done_margin_ns"] == pytest.approx(4.0 - worst, abs=0.01)


def test_cycle_whose_done_is_high_at_the_next_edge(tmp_path):
    write_run(tmp_path, "read.txt", cycle_columns(falls=(4.4, 2.5, 2.5)))
    figures = dict(measure_cycle(tmp_path, VDD))
    assert figures["late_edges"] == 1
    assert figures["done_margin_ns"] == pytest.approx(-0.4, abs=0.01)


def test_cycle_lost_after_a_late_done(tmp_path):
    # DONE still high at the second edge holds ACT in reset, so that cycle never raises DONE
    write_run(tmp_path, "read.txt", cycle_columns(falls=(4.4, None, 2.5), rises=(1.0, None, 1.2), words={1: 0, 2: 0}))
    figures = dict(measure_cycle(tmp_path, VDD))
    assert (figures["late_edges"], figures["lost_cycles"], figures["wrong_bits"]) == (1, 1, 16)


def test_cycle_counts_a_late_or_half_way_dout_wrong(tmp_path):
    write_run(tmp_path, "read.txt", cycle_columns(dout_levels={(1, 3): 0.5 * VDD, (2, 7): 0.8 * VDD}))
    assert dict(measure_cycle(tmp_path, VDD))["wrong_bits"] == 2
    write_run(tmp_path, "read.txt", cycle_columns(delay=4.2))
    assert dict(measure_cycle(tmp_path, VDD))["wrong_bits"] == 32


def test_cycle_missing_or_truncated_trace_fails(tmp_path):
    columns = cycle_columns()
    del columns["v(xdut.done)"]
    write_run(tmp_path, "read.txt", columns)
    with pytest.raises(FormatError, match="no column v\\(xdut.done\\)"):
        dict(measure_cycle(tmp_path, VDD))

    columns = cycle_columns()
    keep = columns["time"] < (edge(4.0, 4) - 0.5) * NS
    write_run(tmp_path, "read.txt", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasureError, match="4 CLK edges"):
        dict(measure_cycle(tmp_path, VDD))

    (tmp_path / "read.txt").unlink()
    with pytest.raises(FormatError, match="no such file"):
        dict(measure_cycle(tmp_path, VDD))


# write energy

def energy_write_columns(start=None, end=None):
    cycles = plans.energy_write()
    start = start or plans.initial_words(cycles, plans.HELD["energy_write"])
    end = end or {cycle.address: cycle.word for cycle in cycles}
    t = np.arange(1201) * STEP * NS
    columns = {"time": t}
    for index, cycle in enumerate(cycles):
        flip = 3.0 + 6.0 * index
        for bit in range(plans.BITS):
            before, after = VDD * (start[cycle.address] >> bit & 1), VDD * (end[cycle.address] >> bit & 1)
            columns[f"v({plans.cell_node(f'xdut.xcolumn{bit}', cycle.address, 'q')})"] = pwl(t, [(0, before), (flip, before), (flip + 0.2, after)])
    return columns


def test_energy_write_plan():
    first, last = plans.energy_write()
    held = plans.HELD["energy_write"]
    assert first.write and last.write and first.address != last.address
    assert first.word == held[first.address] ^ plans.MASK and last.word == held[last.address] ^ plans.MASK
    assert first.word ^ last.word == plans.MASK
    assert plans.initial_words(plans.energy_write(), held) == plans.fill()


def test_energy_write_flips_every_bit(tmp_path):
    write_run(tmp_path, "energy_write.txt", energy_write_columns())
    assert dict(measure_energy_write(tmp_path, VDD)) == {"wrong_bits": 0, **STATISTICS}


def test_energy_write_counts_bits_left_unwritten(tmp_path):
    cycles = plans.energy_write()
    end = {cycle.address: cycle.word for cycle in cycles}
    end[cycles[1].address] ^= 1 << 3 | 1 << 12
    write_run(tmp_path, "energy_write.txt", energy_write_columns(end=end))
    assert dict(measure_energy_write(tmp_path, VDD))["wrong_bits"] == 2


def test_energy_write_cell_at_the_wrong_start_fails(tmp_path):
    start = dict(plans.HELD["energy_write"])
    start[1] ^= 1 << 5
    write_run(tmp_path, "energy_write.txt", energy_write_columns(start=start))
    with pytest.raises(MeasureError, match="row 1 bit 5 "):
        dict(measure_energy_write(tmp_path, VDD))


def test_energy_write_deck_is_current(tmp_path):
    spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "scripts" / "gen_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)
    assert (tmp_path / "energy_write.sp").read_text() == (ROOT / "benches" / "energy_write.sp").read_text()


# table script

def collector():
    spec = importlib.util.spec_from_file_location("collect_characterisation", ROOT / "scripts" / "collect_characterisation.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_point(top, bench, folder, deck, log, post=None):
    path = top / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.sp").write_text(deck)
    (path / "cells.spice").write_text(".subckt athrix_column BL BLN\nX0 xcell13_s0 WLS13 BLN VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    (path / "run.log").write_text(log)
    if post is not None:
        (path / "post.log").write_text(post)


def test_table_script_reads_each_run_folder(tmp_path, capsys):
    deck = "* run at ss, 1.08 V, -40 C\n.temp -40\n.param vdd=1.08\n.param speed=1.0\n.param vdd=1.08\n"
    write_point(tmp_path, "read", "ss_cold_speed_1.0_temp_-40.0_vdd_1.08", deck,
                "wl_skew_ps          =  -7.26e+01\nTotal elapsed time (seconds) = 120 \n",
                "wrong_bits = 0\ntaa_ns = 2.5285\nbl_swing_mv = 489.99\n")
    write_point(tmp_path, "energy_write", "ss_cold_speed_1.0_temp_-40.0_vdd_1.08", deck,
                "write_cycle_pj      =  4.53e+00\nTotal elapsed time (seconds) = 60 \n", "wrong_bits = 2\n")
    write_point(tmp_path, "standby", "ss_cold_speed_1.0_temp_-40.0_vdd_1.08", deck.replace(".temp -40", ".temp 27"),
                "", "window_ns = 20\nidd_ua = 0.00395\n")
    assert collector().main([str(tmp_path), "--limits", str(ROOT / "signoff" / "athrix.limits.toml")]) == 1
    out = capsys.readouterr().out
    row = next(line for line in out.splitlines() if line.startswith("ss_cold"))
    assert row.split()[:5] == ["ss_cold", "fast", "1.08", "-40/27", "2.53"] and "no run" in row and "extracted column" in row
    assert "energy_write at ss_cold, fast mode, 1.08 V: wrong_bits = 2" in out
    assert "ran at 27.0 C, not at the corner's -40 C" in out
    assert "3 runs, 3.0 CPU-minutes" in out
