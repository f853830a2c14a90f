from pathlib import Path

import numpy as np
import pytest

from athrix_meas import FormatError, MeasureError, crossing, read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, names, rows):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_round_trip(tmp_path):
    rows = [(0.0, 0.0, 1.2), (1e-10, 0.6, 0.6), (2e-10, 1.2, -0.0)]
    traces = read_wrdata(write_wrdata(tmp_path / "run.txt", ["time", "v(a)", "v(b)"], rows))
    assert list(traces) == ["time", "v(a)", "v(b)"]
    np.testing.assert_array_equal(traces["v(a)"], [0.0, 0.6, 1.2])
    np.testing.assert_array_equal(traces["v(b)"], [1.2, 0.6, 0.0])


def test_ngspice_file():
    traces = read_wrdata(CASES / "wrdata_rc.txt")
    assert list(traces) == ["time", "v(a)", "v(B)"]
    assert traces["time"].size == 72
    assert crossing(traces["time"], traces["v(a)"], 0.6, "rise") == pytest.approx(1.05e-9, abs=1e-15)
    assert crossing(traces["time"], traces["v(a)"], 0.6, "fall") == pytest.approx(3.05e-9, abs=1e-15)


BAD_FILES = {
    "empty": "",
    "blank": "\n  \n",
    "numeric header": " 0.0 1.0\n 1e-9 1.0\n",
    "time not first": " v(a) time\n 0.0 0.0\n 1.0 1e-9\n",
    "no rows": " time v(a)\n",
    "short row": " time v(a)\n 0.0 0.0\n 1e-9\n",
    "long row": " time v(a)\n 0.0 0.0\n 1e-9 1.0 2.0\n",
    "garbled": " time v(a)\n 0.0 0.0\n 1e-9 1.2e+0x\n",
    "nan": " time v(a)\n 0.0 0.0\n 1e-9 nan\n",
    "repeated time": " time v(a)\n 0.0 0.0\n 0.0 1.0\n",
    "time goes back": " time v(a)\n 0.0 0.0\n 2e-9 1.0\n 1e-9 1.0\n",
    "no singlescale": " time v(a) time v(b)\n 0.0 0.0 0.0 0.0\n",
}


@pytest.mark.parametrize("text", BAD_FILES.values(), ids=BAD_FILES.keys())
def test_bad_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(FormatError):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FormatError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_truncated_ngspice_file_fails(tmp_path):
    lines = (CASES / "wrdata_rc.txt").read_text().splitlines()
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(lines[:40] + [lines[40][:24]]))
    with pytest.raises(FormatError, match="columns"):
        read_wrdata(path)


def test_format_error_is_a_measure_error():
    assert issubclass(FormatError, MeasureError)


def test_read_figures():
    figures = read_figures("taa_ns = 1.85\n\nwrong_bits = 0\n")
    assert figures == {"taa_ns": 1.85, "wrong_bits": 0}
    assert isinstance(figures["wrong_bits"], int)


@pytest.mark.parametrize("text", ["taa_ns 1.85", "taa_ns = fast", "= 1", "a = 1\na = 2"])
def test_read_figures_garbled_fails(text):
    with pytest.raises(FormatError):
        read_figures(text)
