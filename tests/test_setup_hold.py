import importlib.util
from pathlib import Path

import pytest

from athrix_meas import FormatError, MeasureError
from athrix_meas import setup_hold as timing
from athrix_meas.setup_hold import measure_setup_hold
from run_folder import write_run_folder

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]
LOG = """\
Transient timepoints = 4120
Accepted timepoints = 3980
Rejected timepoints = 140
Total analysis time (seconds) = 512.5
"""
# the CLK buffer drives 23 registers and lags the data buffers by this much at the pins
SKEW = 86.0


def boundaries():
    """A boundary offset for every test, unequal so that a swapped pair shows."""
    found = {}
    for number, test in enumerate(timing.tests()):
        found[test.key] = -120.0 + 17.3 * number if test.span == timing.SPAN else 350.0 - 440.0 * (number % 4)
    return found


def table(passes=None, supply=VDD, delays=None):
    """The deck's table for decisions that pass at or above each test's boundary, as its bisection would run."""
    passes = passes or (lambda key, offset: offset >= boundaries()[key])
    lines = [" ".join(timing.HEADER)]
    state = {test.key: [test.span[0], test.span[1], test.span[1]] for test in timing.tests()}
    for run in range(timing.DECISIONS + 1):
        for test in timing.tests():
            low, high, offset = state[test.key]
            passed = passes(test.key, offset)
            right, wrong = (0.9 * supply, 0.0) if test.captured else (0.1 * supply, supply)
            if test.opposite_before:
                before = wrong
            else:
                before = 0.0
            limit = right if passed else (1.2 * supply - right)
            pin = offset + (SKEW if test.sign < 0 else -SKEW)
            delay = (delays or {}).get(test.key, 250.0)
            lines.append(f"{run} {test.key} {offset:.6g} {pin:.6g} {before:.6g} {limit:.6g} {right:.6g} {delay:.6g} {supply:.6g}")
            if passed:
                high = offset
            else:
                low = offset
            state[test.key] = [low, high, float(f"{0.5 * (low + high):.6g}")]
    return "\n".join(lines) + "\n"


def write_run(folder, text):
    write_run_folder(folder, LOG)
    (folder / "setup_hold.txt").write_text(text)


def test_tests_of_the_deck():
    keys = [test.key for test in timing.tests()]
    assert len(keys) == len(set(keys)) == 4 * len(timing.DATA_INPUTS) + 4
    removal = next(test for test in timing.tests() if test.key == "rst_n_removal_act")
    assert (removal.captured, removal.delay_of, removal.reference, removal.span) == (0, "rst_n_recovery_act", None, timing.RESET_SPAN)
    recovery = next(test for test in timing.tests() if test.key == "rst_n_recovery_registers")
    assert (recovery.captured, recovery.reference, recovery.outputs) == (1, timing.DATA_EDGES["setup_rise"], "registers")
    setup = next(test for test in timing.tests() if test.key == "din_setup_fall")
    assert (setup.captured, setup.sign, setup.pin, setup.outputs, setup.span) == (0, -1, "din0", "din", timing.SPAN)


def test_known_boundaries(tmp_path):
    write_run(tmp_path, table())
    figures = dict(measure_setup_hold(tmp_path, VDD))
    for test in timing.tests():
        # the figure is the pin offset of the hardest decision that passed, at or just above the boundary
        resolution = (test.span[1] - test.span[0]) / 2 ** timing.DECISIONS
        pin = boundaries()[test.key] + (SKEW if test.sign < 0 else -SKEW)
        assert pin <= figures[f"{test.key}_ps"] <= pin + resolution + 1e-3, test.key
    assert figures["ce_setup_ps"] == max(figures["ce_setup_rise_ps"], figures["ce_setup_fall_ps"])
    assert figures["setup_ps"] == max(figures[f"{name}_setup_ps"] for name in timing.DATA_INPUTS)
    assert figures["hold_ps"] == max(figures[f"{name}_hold_ps"] for name in timing.DATA_INPUTS)
    assert figures["rst_n_recovery_ps"] == max(figures["rst_n_recovery_registers_ps"], figures["rst_n_recovery_act_ps"])
    assert figures["transistors"] == 2 and figures["cpu_s"] == 512.5


@pytest.mark.parametrize("order", [("we_setup_rise", "we_setup_fall"), ("we_setup_fall", "we_setup_rise")])
def test_worst_of_both_data_edges(tmp_path, order):
    later, earlier = order
    found = boundaries() | {later: 300.0, earlier: 100.0}
    write_run(tmp_path, table(lambda key, offset: offset >= found[key]))
    figures = dict(measure_setup_hold(tmp_path, VDD))
    assert figures["we_setup_ps"] == figures[f"{later}_ps"]
    assert figures[f"{later}_ps"] == pytest.approx(300.0 + SKEW, abs=2.0)
    assert figures[f"{earlier}_ps"] == pytest.approx(100.0 + SKEW, abs=2.0)


def test_clk_to_q_is_the_slowest_data_register(tmp_path):
    write_run(tmp_path, table(delays={"we_hold_fall": 407.0, "rst_n_recovery_registers": 900.0}))
    assert dict(measure_setup_hold(tmp_path, VDD))["clk_to_q_ps"] == 407.0


@pytest.mark.parametrize("boundary", [timing.SPAN[0] - 10, timing.SPAN[1] - 0.5], ids=["always passes", "never passes"])
def test_decision_that_never_turns_fails(tmp_path, boundary):
    found = boundaries() | {"speed_hold_rise": boundary}
    write_run(tmp_path, table(lambda key, offset: offset >= found[key]))
    with pytest.raises(MeasureError, match="speed_hold_rise does not turn"):
        dict(measure_setup_hold(tmp_path, VDD))


def test_failing_at_the_top_of_the_span_fails(tmp_path):
    found = boundaries() | {"addr_setup_fall": timing.SPAN[1] + 10}
    write_run(tmp_path, table(lambda key, offset: offset >= found[key]))
    with pytest.raises(MeasureError, match="addr_setup_fall fails at the top of the span"):
        dict(measure_setup_hold(tmp_path, VDD))


def test_offset_off_the_bisection_fails(tmp_path):
    lines = table().splitlines()
    fields = lines[3 * len(timing.tests()) + 5].split()
    fields[2] = str(float(fields[2]) + 7)
    lines[3 * len(timing.tests()) + 5] = " ".join(fields)
    write_run(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="is not"):
        dict(measure_setup_hold(tmp_path, VDD))


def test_output_already_at_the_captured_value_fails(tmp_path):
    lines = table().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("4 rst_n_recovery_registers "))
    fields = lines[index].split()
    fields[4] = str(VDD)
    lines[index] = " ".join(fields)
    write_run(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="already hold the captured value"):
        dict(measure_setup_hold(tmp_path, VDD))


def test_wrong_supply_fails(tmp_path):
    write_run(tmp_path, table(supply=0.9))
    with pytest.raises(MeasureError, match="ran at 0.9 V"):
        dict(measure_setup_hold(tmp_path, VDD))


def test_missing_short_or_garbled_table_fails(tmp_path):
    write_run(tmp_path, table())
    (tmp_path / "setup_hold.txt").unlink()
    with pytest.raises(FormatError, match="setup_hold.txt"):
        dict(measure_setup_hold(tmp_path, VDD))

    text = table()
    short = "".join(text.splitlines(keepends=True)[:-3])
    write_run(tmp_path, short)
    with pytest.raises(MeasureError, match="has runs"):
        dict(measure_setup_hold(tmp_path, VDD))

    write_run(tmp_path, text.replace(" 1000 ", " 1000x ", 1))
    with pytest.raises(FormatError, match="unparsed line"):
        dict(measure_setup_hold(tmp_path, VDD))

    write_run(tmp_path, text.replace("run test", "run name", 1))
    with pytest.raises(FormatError, match="no header"):
        dict(measure_setup_hold(tmp_path, VDD))

    lines = text.splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    write_run(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(FormatError, match="8 fields in place of 9"):
        dict(measure_setup_hold(tmp_path, VDD))

    write_run(tmp_path, text + "3 clk_setup_rise 250 250 0 1 1 250 1.2\n")
    with pytest.raises(MeasureError, match="unknown tests clk_setup_rise"):
        dict(measure_setup_hold(tmp_path, VDD))


def test_committed_deck_is_current(tmp_path):
    spec = importlib.util.spec_from_file_location("gen_setup_hold", ROOT / "scripts" / "gen_setup_hold.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)
    assert (tmp_path / "setup_hold.sp").read_text() == (ROOT / "benches" / "setup_hold.sp").read_text()
