import os
import subprocess
import sys
from pathlib import Path

import pytest

from athrix_meas import read_figures
from athrix_meas.__main__ import main
from athrix_meas.benches import BENCHES
from run_folder import write_run_folder

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]

LOG = """\
Transient timepoints = 1312
Accepted timepoints = 1207
Rejected timepoints = 105
Total analysis time (seconds) = 4.75
"""
FIGURES = {"transistors": 6, "time_points": 1207, "cpu_s": 4.75}


def write_run(folder, log=LOG):
    write_run_folder(folder, log, inverters=3)


def run(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = main(list(arguments))
    output = capsys.readouterr()
    return code, output.out, output.err


def test_bench_names():
    assert set(BENCHES) == {"checkerboard", "column", "pattern", "read", "standby", "energy", "split", "sa_offset", "upset",
                            "energy_write", "cycle", "setup_hold"}


def test_figures_are_printed(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    code, out, err = run(tmp_path, monkeypatch, capsys, "energy")
    assert (code, err) == (0, "")
    assert read_figures(out) == FIGURES
    assert out.splitlines()[0] == "transistors = 6"


def test_figures_before_a_failure_are_kept(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, log="Doing analysis at TEMP = 27.000000\n")
    code, out, err = run(tmp_path, monkeypatch, capsys, "energy")
    assert code == 1
    assert read_figures(out) == {"transistors": 6}
    assert err.startswith("energy: ") and "rusage" in err


def test_non_finite_figure_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, log=LOG.replace("= 4.75", "= nan"))
    code, out, err = run(tmp_path, monkeypatch, capsys, "energy")
    assert code == 1
    assert read_figures(out) == {"transistors": 6, "time_points": 1207}
    assert "figure is nan" in err


@pytest.mark.parametrize(
    "bench, name, text, message",
    [
        ("energy", "run.sp", None, "run.sp"),
        ("read", "read.txt", None, "read.txt: no such file"),
        ("read", "read.txt", " time v(clk) v(dout0)\n 0.0 0.0 0.0\n 1e-10 0.0\n", "2 columns, header has 3"),
        ("split", "split.txt", " time v(bl) v(bln) v(sae)\n 0.0 1.2 1.2 0.0\n 1e-10 1.2 1.1x 0.0\n", "not a number"),
    ],
    ids=["no netlist", "no trace", "truncated trace", "garbled trace"],
)
def test_bad_run_fails(tmp_path, monkeypatch, capsys, bench, name, text, message):
    write_run(tmp_path)
    if text is None:
        (tmp_path / name).unlink(missing_ok=True)
    else:
        (tmp_path / name).write_text(text)
    code, out, err = run(tmp_path, monkeypatch, capsys, bench)
    assert (code, out) == (1, "")
    assert message in err


def test_vdd_option(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["energy", "--vdd", "1.08"]) == 0
    assert read_figures(capsys.readouterr().out) == FIGURES


@pytest.mark.parametrize(
    "arguments, environment",
    [
        (["read"], {"SIGNOFF_VDD": "1.2"}),
        (["write"], {"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.2"}),
        (["read"], {"SIGNOFF_DIR": "."}),
        (["read"], {"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "0"}),
        (["read", "--vdd", "-1.2"], {"SIGNOFF_DIR": "."}),
    ],
    ids=["no folder", "unknown bench", "no supply", "zero supply", "negative supply"],
)
def test_usage_errors(monkeypatch, capsys, arguments, environment):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


def test_module_entry(tmp_path):
    write_run(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    command = [sys.executable, "-m", "athrix_meas", "energy"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert read_figures(done.stdout) == FIGURES

    (tmp_path / "cells.spice").unlink()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "cells.spice" in done.stderr
