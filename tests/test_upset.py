import re
from pathlib import Path

import numpy as np
import pytest

from athrix_meas import FormatError, MeasureError, cell_rails, read_figures
from athrix_meas import __main__ as cli
from athrix_meas import upset
from athrix_meas.plans import cell_node
from athrix_meas.upset import HOLD_CHECK, PEAK_DELAY, SINGLE, STRIKES, WINDOW, measure_upset

VDD = 1.2
NS = 1e-9
TA = 200e-12
TB = 50e-12
HOLD_LOW = 0.05
ROOT = Path(__file__).resolve().parents[1]

# ns from the strike until the slowest struck node is back inside its band
RECOVERY = {
    "q0": 0.63, "qb0": 0.62, "s00": 0.74, "s10": 0.36, "q1": 0.44, "qb1": 0.58, "s01": 0.30, "s11": 0.86,
    "dnu0": 1.16, "dnu1": 1.04, "read1": 0.40, "read0": 0.70, "dnu40_0": 1.40, "dnu40_1": 1.52,
}
BY_TAG = {strike.tag: strike for strike in STRIKES}

# strike starts in ns, the after-read ones 0.9 ns after their reads
START = {
    "q0": 2, "qb0": 12, "s00": 22, "s10": 32, "q1": 42, "qb1": 52, "s01": 62, "s11": 72,
    "dnu0": 82, "dnu1": 92, "read1": 102.9, "read0": 113.8, "dnu40_0": 123.8, "dnu40_1": 133.8,
}


def time_grid():
    coarse = np.arange(1441) * 0.1 * NS
    fine = [start * NS + np.arange(200) * 10e-12 for start in START.values()]
    return np.unique(np.round(np.concatenate([coarse, *fine]), 15))


T = time_grid()


def pwl(*points):
    times, levels = zip(*points)
    return np.interp(T, np.array(times) * NS, levels)


def struck_node(start, high, recovery):
    """Node pushed 0.6 V toward the other rail and back inside its band `recovery` ns after the strike."""
    hold, peak, edge = (VDD, VDD - 0.6, VDD - 0.12) if high else (HOLD_LOW, HOLD_LOW + 0.6, 0.12)
    return pwl((0, hold), (start, hold), (start + 0.1, peak), (start + recovery, edge), (start + recovery + 0.2, hold))


def pulse(start, charge, fall=TA):
    age = np.clip(T - start * NS, 0, None)
    return charge / (fall - TB) * (np.exp(-age / fall) - np.exp(-age / TB))


def upset_traces(recoveries=RECOVERY):
    """Traces of a clean upset run, with each strike recovering as listed."""
    traces = {"time": T}
    for strike in STRIKES:
        rails = cell_rails(strike.stored)
        for node, rail in rails.items():
            name = f"v({cell_node('xcolumn', strike.cell, node)})"
            traces[name] = np.full_like(T, VDD if rail else HOLD_LOW)
        for index, node in enumerate(strike.struck):
            # the second node of a double strike is 0.2 ns faster
            settle = recoveries[strike.tag] - 0.2 * index
            start = START[strike.tag]
            traces[f"v({cell_node('xcolumn', strike.cell, node)})"] = struck_node(start, rails[node], settle)
            sign = -1 if rails[node] else 1
            traces[strike.current(node)] = sign * pulse(start, strike.charge)

    # reads 0.9 ns ahead of their strikes, WLS through 0.5 VDD 50 ps before each
    read1, read0 = START["read1"], START["read0"]
    for strike in (BY_TAG["read1"], BY_TAG["read0"]):
        start = START[strike.tag]
        traces[f"v(wls{strike.cell})"] = pwl((0, 0), (start - 0.8, 0), (start - 0.7, VDD), (start - 0.1, VDD), (start, 0))
    traces["v(dout)"] = pwl((0, 0), (read1 - 0.2, 0), (read1 - 0.1, VDD), (read0 - 0.2, VDD), (read0 - 0.1, 0))
    return traces


def node(strike, name):
    return f"v({cell_node('xcolumn', strike.cell, name)})"


def measure(monkeypatch, traces):
    monkeypatch.setattr(upset, "read_wrdata", lambda path: traces)
    return dict(measure_upset(Path("run"), VDD))


def assert_voided(monkeypatch, capsys, traces, match, group):
    """The strike's group loses its figure, and the reason is printed."""
    figures = measure(monkeypatch, traces)
    assert f"{group}_ns" not in figures
    assert figures["strikes_measured"] < 14
    assert re.search(match, capsys.readouterr().err)


def write_run(folder, traces):
    names = list(traces)
    rows = np.column_stack([traces[name] for name in names])
    lines = [" " + "".join(f"{name:<24}" for name in names)]
    lines += [" " + "  ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "upset.txt").write_text("\n".join(lines) + "\n")


def run_cli(folder, monkeypatch):
    monkeypatch.setitem(cli.BENCHES, "upset", measure_upset)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return cli.main(["upset"])


# figures

def test_figures_of_a_clean_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, upset_traces())
    assert run_cli(tmp_path, monkeypatch) == 0
    figures = read_figures(capsys.readouterr().out)

    assert len(figures) == 14 * 6 + 2 + 6 + 12 + 1
    assert figures["strikes_measured"] == 14
    assert figures["strikes"] == 14
    assert figures["snu_ns"] == pytest.approx(0.86, abs=1e-4)
    assert figures["dnu_ns"] == pytest.approx(1.16, abs=1e-4)
    assert figures["dnu40_ns"] == pytest.approx(1.52, abs=1e-4)
    assert figures["read_ok"] == 1
    assert (figures["read1_dout"], figures["read0_dout"]) == (1, 0)
    assert figures["flips"] == 0
    assert all(figures[f"flipped_{strike.tag}"] == 0 for strike in STRIKES if strike.charge == SINGLE)

    # a low node returns to its hold level before it reaches its rail band
    assert figures["snu_q0_ns"] == pytest.approx(0.63, abs=1e-4)
    assert figures["snu_q0_pre_ns"] == pytest.approx(0.58, abs=1e-4)
    assert figures["snu_qb0_pre_ns"] == pytest.approx(0.62, abs=1e-4)
    assert figures["dnu40_0_ns"] == pytest.approx(1.40, abs=1e-4)
    assert figures["level_q0_q"] == pytest.approx(HOLD_LOW, abs=1e-6)
    assert figures["level_q0_qb"] == pytest.approx(VDD, abs=1e-6)
    assert figures["level_read1_s0"] == pytest.approx(HOLD_LOW, abs=1e-6)
    assert figures["level_dnu40_1_s1"] == pytest.approx(VDD, abs=1e-6)


def test_one_failed_strike_voids_its_group_and_keeps_the_others(tmp_path, monkeypatch, capsys):
    traces = upset_traces()
    traces[node(BY_TAG["s10"], "s1")] = np.full_like(T, HOLD_LOW)
    write_run(tmp_path, traces)
    assert run_cli(tmp_path, monkeypatch) == 0
    output = capsys.readouterr()
    figures = read_figures(output.out)
    assert "strike s10 not measured, so snu_ns is not given: struck node S1 moves 0.0 mV toward the other rail" in output.err
    assert "snu_s10_ns" not in figures and "snu_ns" not in figures
    assert figures["strikes_measured"] == 13
    assert figures["dnu_ns"] == pytest.approx(1.16, abs=1e-4)
    assert figures["snu_s11_ns"] == pytest.approx(0.86, abs=1e-4)
    assert figures["dnu40_1_ns"] == pytest.approx(1.52, abs=1e-4)


def test_stiff_node_inside_its_band_prints_zero(monkeypatch):
    traces = upset_traces()
    start = START["s10"]
    traces[node(BY_TAG["s10"], "s1")] = pwl((0, HOLD_LOW), (start, HOLD_LOW), (start + 0.1, 0.1), (start + 0.4, HOLD_LOW))
    figures = measure(monkeypatch, traces)
    assert figures["snu_s10_ns"] == 0
    assert figures["strikes_measured"] == 14
    assert figures["snu_ns"] == pytest.approx(0.86, abs=1e-4)


@pytest.mark.parametrize(
    "slowest, expected",
    [
        ({"s11": 0.86, "dnu0": 1.16, "dnu40_1": 1.52}, (0.86, 1.16, 1.52)),
        ({"read0": 0.96, "dnu1": 1.30, "dnu40_0": 1.60}, (0.96, 1.30, 1.60)),
        ({"q0": 0.98, "dnu0": 1.22, "dnu40_0": 1.58}, (0.98, 1.22, 1.58)),
    ],
)
def test_worst_of_each_group(monkeypatch, slowest, expected):
    figures = measure(monkeypatch, upset_traces(dict(RECOVERY, **slowest)))
    assert (figures["snu_ns"], figures["dnu_ns"], figures["dnu40_ns"]) == pytest.approx(expected, abs=1e-4)


def test_node_left_off_its_rail_counts_the_window(monkeypatch):
    traces = upset_traces()
    strike = BY_TAG["q0"]
    start = START["q0"]
    traces[node(strike, "q")] = pwl((0, HOLD_LOW), (start, HOLD_LOW), (start + 0.1, 0.7), (start + 2, 0.3))
    figures = measure(monkeypatch, traces)
    assert figures["snu_q0_ns"] == pytest.approx(WINDOW / NS)
    assert figures["snu_q0_pre_ns"] == pytest.approx(WINDOW / NS)
    assert figures["snu_ns"] == pytest.approx(WINDOW / NS)
    assert figures["dnu_ns"] == pytest.approx(1.16, abs=1e-4)


# the value that the struck cell holds long after its strike

def flip(traces, tag, after=1.5):
    """The struck cell ends holding the other value, every node at its opposite rail `after` ns on."""
    strike = BY_TAG[tag]
    start = START[tag]
    for name, rail in cell_rails(strike.stored).items():
        level, other = (VDD, HOLD_LOW) if rail else (HOLD_LOW, VDD)
        traces[node(strike, name)] = pwl((0, level), (start, level), (start + after, other))


@pytest.mark.parametrize("tag, figure", [("q0", "snu_q0"), ("qb1", "snu_qb1"), ("dnu1", "dnu_1"), ("read0", "snu_read0")])
def test_flipped_cell_is_counted(monkeypatch, tag, figure):
    traces = upset_traces()
    flip(traces, tag)
    figures = measure(monkeypatch, traces)
    assert figures["flips"] == 1
    assert figures[f"flipped_{tag}"] == 1
    assert sum(figures[f"flipped_{strike.tag}"] for strike in STRIKES if strike.charge == SINGLE) == 1
    assert figures[f"{figure}_ns"] == pytest.approx(WINDOW / NS)


@pytest.mark.parametrize("tags", [("q0", "s11"), ("s11", "q0"), ("dnu0", "read1")])
def test_every_flip_is_counted(monkeypatch, tags):
    traces = upset_traces()
    for tag in tags:
        flip(traces, tag)
    figures = measure(monkeypatch, traces)
    assert figures["flips"] == 2
    assert [figures[f"flipped_{tag}"] for tag in tags] == [1, 1]


def test_cell_back_to_its_value_late_is_kept(monkeypatch):
    traces = upset_traces()
    strike = BY_TAG["qb0"]
    start = START["qb0"]
    traces[node(strike, "qb")] = pwl((0, VDD), (start, VDD), (start + 0.1, 0.3), (start + 15, 0.3), (start + 20, VDD))
    figures = measure(monkeypatch, traces)
    assert figures["flips"] == 0
    assert figures["snu_qb0_ns"] == pytest.approx(WINDOW / NS)


def test_low_node_still_a_threshold_up_is_kept(monkeypatch):
    # a cold strike leaves the low Q near 0.3 VDD for microseconds, on its own side of mid-rail
    traces = upset_traces()
    strike = BY_TAG["q0"]
    start = START["q0"]
    traces[node(strike, "q")] = pwl((0, HOLD_LOW), (start, HOLD_LOW), (start + 0.1, 0.7), (start + 2, 0.37))
    figures = measure(monkeypatch, traces)
    assert figures["flips"] == 0
    assert figures["flipped_q0"] == 0
    assert figures["snu_q0_ns"] == pytest.approx(WINDOW / NS)


def test_flip_after_a_stretch_strike_is_not_counted(monkeypatch):
    traces = upset_traces()
    flip(traces, "dnu40_0")
    figures = measure(monkeypatch, traces)
    assert figures["flips"] == 0
    assert "flipped_dnu40_0" not in figures
    assert figures["dnu40_ns"] == pytest.approx(WINDOW / NS)


@pytest.mark.parametrize("level, match", [(0.6, "Q of cell 4 is at 0.6 V"), (HOLD_LOW, "cell 4 holds neither value")])
def test_cell_without_a_value_is_not_judged(monkeypatch, capsys, level, match):
    traces = upset_traces()
    strike = BY_TAG["q1"]
    start = START["q1"]
    traces[node(strike, "q")] = pwl((0, VDD), (start, VDD), (start + 0.1, VDD - 0.6), (start + 1, level))
    figures = measure(monkeypatch, traces)
    assert "flips" not in figures
    assert "flipped_q1" not in figures
    assert figures["flipped_q0"] == 0
    err = capsys.readouterr().err
    assert re.search(match, err)
    assert "flips is not given, since strikes q1 are not judged" in err


def test_trace_that_ends_before_the_last_value_is_read(monkeypatch, capsys):
    traces = upset_traces()
    keep = T <= (START["read0"] + 29) * NS
    figures = measure(monkeypatch, {name: trace[keep] for name, trace in traces.items()})
    assert "flips" not in figures
    assert figures["flipped_read1"] == 0
    assert "before cell 11 is read" in capsys.readouterr().err


def test_unmeasured_strike_voids_the_count(monkeypatch, capsys):
    traces = upset_traces()
    traces["i(vam_s00)"] = traces["i(vam_s00)"] * 2
    figures = measure(monkeypatch, traces)
    assert "flips" not in figures
    assert "strikes s00 are not judged" in capsys.readouterr().err


def test_missing_node_of_a_counted_cell_fails(tmp_path):
    traces = upset_traces()
    del traces[node(BY_TAG["read0"], "s1")]
    write_run(tmp_path, traces)
    with pytest.raises(FormatError, match=re.escape("no column v(xcolumn.xcell11_s1)")):
        dict(measure_upset(tmp_path, VDD))


def test_peak_of_the_strike_pulse():
    current = pulse(0, 20e-15)
    assert PEAK_DELAY == pytest.approx(92.4e-12, abs=0.1e-12)
    assert T[np.argmax(current)] == pytest.approx(PEAK_DELAY, abs=10e-12)
    assert current.max() == pytest.approx(63e-6, rel=0.01)


# checks that must fail

@pytest.mark.parametrize("tag, name, hold, level", [("qb1", "qb", HOLD_LOW, 0.65), ("s00", "s0", VDD, 0.55)])
def test_cell_that_loses_its_state_before_the_strike_fails(monkeypatch, capsys, tag, name, hold, level):
    traces = upset_traces()
    strike = BY_TAG[tag]
    start = START[tag]
    traces[node(strike, name)] = pwl((0, hold), (start - 2, hold), (start - 1.5, level), (start - 1, hold))
    assert_voided(monkeypatch, capsys, traces, f"cell {strike.cell} does not hold", strike.group)


@pytest.mark.parametrize("factor", [2, 0.5, 1.07, -1])
def test_wrong_charge_fails(monkeypatch, capsys, factor):
    traces = upset_traces()
    traces["i(vam_dnu1_s0)"] = traces["i(vam_dnu1_s0)"] * factor
    assert_voided(monkeypatch, capsys, traces, "charge at S0", 'dnu')


def test_strike_inside_the_window_before_fails(monkeypatch):
    traces = upset_traces()
    traces["i(vam_dnu1_s0)"] = pulse(START["dnu0"] + 1, 20e-15)
    traces["i(vam_dnu1_s1)"] = -pulse(START["dnu0"] + 1, 20e-15)
    with pytest.raises(MeasureError, match="strike dnu1 .* inside the window"):
        measure(monkeypatch, traces)


def test_strike_pulse_of_the_wrong_shape_fails(monkeypatch):
    traces = upset_traces()
    traces["i(vam_s01)"] = pulse(START["s01"], 20e-15, fall=1 * NS)
    with pytest.raises(MeasureError, match="strike s01 peaks"):
        measure(monkeypatch, traces)


def test_double_strike_currents_must_start_together(monkeypatch):
    traces = upset_traces()
    traces["i(vam_dnu0_s1)"] = pulse(START["dnu0"] + 0.01, 20e-15)
    with pytest.raises(MeasureError, match="currents of strike dnu0"):
        measure(monkeypatch, traces)


def test_strike_without_current_fails(monkeypatch):
    traces = upset_traces()
    traces["i(vam_read0)"] = np.zeros_like(T)
    with pytest.raises(MeasureError, match="strike read0 carries no current"):
        measure(monkeypatch, traces)


def test_strike_without_excursion_fails(monkeypatch, capsys):
    traces = upset_traces()
    traces[node(BY_TAG["s10"], "s1")] = np.full_like(T, HOLD_LOW)
    assert_voided(monkeypatch, capsys, traces, "less than the 30 mV", 'snu')


@pytest.mark.parametrize("fall", [-0.25, 0.05])
def test_strike_not_right_after_the_word_line_fails(monkeypatch, capsys, fall):
    traces = upset_traces()
    start = START["read0"]
    traces["v(wls11)"] = pwl((0, 0), (start - 0.8, 0), (start - 0.7, VDD), (start + fall - 0.05, VDD), (start + fall + 0.05, 0))
    assert_voided(monkeypatch, capsys, traces, "WLS11", 'snu')


def test_wrong_read_is_flagged(monkeypatch):
    traces = upset_traces()
    traces["v(dout)"] = np.zeros_like(T)
    figures = measure(monkeypatch, traces)
    assert figures["read_ok"] == 0
    assert (figures["read1_dout"], figures["read0_dout"]) == (0, 0)


def test_undecided_read_fails(monkeypatch, capsys):
    traces = upset_traces()
    traces["v(dout)"] = np.full_like(T, 0.6)
    assert_voided(monkeypatch, capsys, traces, "DOUT", 'snu')


def test_missing_file_fails(tmp_path):
    with pytest.raises(FormatError, match="no such file"):
        dict(measure_upset(tmp_path, VDD))


def test_missing_column_fails(tmp_path):
    traces = upset_traces()
    del traces["i(vam_dnu40_1_s1)"]
    write_run(tmp_path, traces)
    with pytest.raises(FormatError, match=re.escape("no column i(vam_dnu40_1_s1)")):
        dict(measure_upset(tmp_path, VDD))


def test_truncated_file_fails(tmp_path):
    write_run(tmp_path, upset_traces())
    path = tmp_path / "upset.txt"
    text = path.read_text()
    path.write_text(text[: text.index("\n", len(text) // 2) + 100])
    with pytest.raises(FormatError, match="columns"):
        dict(measure_upset(tmp_path, VDD))


# the strike table against the deck

SUFFIX = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6"}


def deck_parameters(text):
    values = {}
    for line in text.splitlines():
        if not line.startswith(".param "):
            continue
        for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            value = re.sub(r"(?<![\w.])(\d+(?:\.\d+)?)([fpnu])(?!\w)", lambda m: m[1] + SUFFIX[m[2]], value.strip("{}"))
            value = re.sub(r"^(\w+) \? (.+) : (.+)$", r"(\2) if \1 else (\3)", value)
            values[name] = eval(value, {}, dict(values))
    return values


def test_strike_table_matches_the_deck():
    text = (ROOT / "benches" / "upset.sp").read_text()
    parameters = deck_parameters(text)
    sources = {
        tag: (positive, charge, start)
        for tag, positive, charge, start in re.findall(
            r"^istrike_(\w+) (\S+) \S+ exp\(0 \{(\w+)/\(ta-tb\)\} \{(\w+)\}", text, re.M
        )
    }
    meters = dict(re.findall(r"^vam_(\w+) strike_\w+ (xcolumn\.xcell\d+_\w+) 0$", text, re.M))
    # the rail nodes of each cell are held by .ic, and its low Q or QB is left free
    held = {cell: dict(re.findall(r"v\(xcolumn\.xcell\d+_(\w+)\)=(\S+)", line))
            for line, cell in re.findall(r"^\.ic (v\(xcolumn\.xcell(\d+)_.*)$", text, re.M)}
    free = dict(re.findall(r"^\.nodeset v\(xcolumn\.xcell(\d+)_(q|qb)\)=0$", text, re.M))

    assert len(sources) == len(meters) == sum(len(strike.struck) for strike in STRIKES)
    starts = []
    for strike in STRIKES:
        rails = cell_rails(strike.stored)
        low = "qb" if strike.stored else "q"
        assert free[str(strike.cell)] == low
        assert held[str(strike.cell)] == {node.lower(): "{vdd}" if rail else "0" for node, rail in rails.items() if node.lower() != low}
        for name in strike.struck:
            tag = strike.current(name)[len("i(vam_"):-1]
            positive, charge, start = sources[tag]
            assert meters[tag] == cell_node("xcolumn", strike.cell, name)
            assert (positive == "0") == (cell_rails(strike.stored)[name] == 0)
            assert parameters[charge] == pytest.approx(strike.charge, rel=1e-9)
        starts.append(parameters[start])

    # with the default lag from a read to its strike
    assert np.diff(starts) == pytest.approx(np.diff(list(START.values())) * NS, abs=1e-15)
    assert parameters["window"] == pytest.approx(WINDOW)
    assert parameters["tstop"] >= starts[-1] + WINDOW
    counted = [start for strike, start in zip(STRIKES, starts) if strike.charge == SINGLE]
    assert parameters["tstop"] >= counted[-1] + HOLD_CHECK


def test_deck_writes_every_trace_the_post_step_reads():
    text = (ROOT / "benches" / "upset.sp").read_text().replace("\n+", " ")
    written = re.search(r"^wrdata upset\.txt (.*)$", text, re.M)[1].split()
    saved = " ".join(re.findall(r"^\.save (.*)$", text, re.M)).split()
    needed = set(upset_traces()) - {"time"}
    assert needed <= set(written)
    assert set(written) <= set(saved)
