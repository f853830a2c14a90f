import math

import numpy as np
import pytest

from athrix_meas import MeasureError
from athrix_meas.errors import FormatError
from athrix_meas import model

VDD = 1.08
NS = 1e-9

COLUMN = """\
* a column, extracted
.subckt athrix_column BL BLN WLS0 WLQ0 VDD VSS
X0 s1 WLS0 BL VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 BL BLN 8e-15
Cw1 BL VSS 12e-15
Cw2 BLN VSS 20e-15
Cw3 WLS0 WLQ0 3e-15
Cw4 WLS0 VSS 2.5e-15
Cw5 WLQ0 VSS 1e-15
.ends
.subckt other BL VSS
Cw0 BL VSS 1e-12
.ends
"""


# extracted wiring

def test_wire_capacitance_counts_each_capacitor_on_both_nodes():
    wires = model.wire_capacitance(COLUMN)
    assert wires["BL"] == pytest.approx(20e-15)
    assert wires["BLN"] == pytest.approx(28e-15)
    assert wires["WLS0"] == pytest.approx(5.5e-15)
    assert wires["WLQ0"] == pytest.approx(4e-15)


def test_wire_capacitance_fails_without_the_cell_or_a_net():
    with pytest.raises(FormatError, match="no subcircuit"):
        model.wire_capacitance(COLUMN.replace("athrix_column", "nokit_column"))
    with pytest.raises(FormatError, match="WLQ0"):
        model.wire_capacitance(COLUMN.replace("Cw5 WLQ0 VSS 1e-15\n", "").replace("Cw3 WLS0 WLQ0", "Cw3 WLS0 VSS"))


def test_wire_capacitance_fails_on_a_garbled_value():
    with pytest.raises(FormatError, match="unparsed"):
        model.wire_capacitance(COLUMN.replace("12e-15", "twelve"))


def test_missing_subcircuits_leaves_out_what_the_netlist_defines():
    library = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n.ends\n" \
              ".subckt sg13g2_buf_2 X A VDD VSS\nXN0 X A VSS VSS sg13_lv_nmos\n.ends\n"
    netlist = ".SUBCKT SG13G2_INV_1 Y A VDD VSS\n.ends\n"
    text = model.missing_subcircuits(netlist, library)
    assert "sg13g2_buf_2" in text and "sg13g2_inv_1" not in text


# logs

LOG = """\
Note: No compatibility mode selected!
t_clk_act           =  2.76185e-10
t_rwl_det           =  1.55070e-10
i_bl                =  -7.279042e-05 from=  7.000000e-10 to=  9.025000e-10
t_rwl_det           =  2.06774e-10
v_det               =  6.779106e-01
"""


def test_figures_keep_every_run_in_order():
    found = model.figures(LOG)
    assert found["t_clk_act"] == [2.76185e-10]
    assert found["t_rwl_det"] == [1.55070e-10, 2.06774e-10]
    assert found["i_bl"] == [-7.279042e-05]
    assert model.expect(found, ["t_rwl_det"], runs=2) == {"t_rwl_det": [1.55070e-10, 2.06774e-10]}


def test_expect_fails_on_a_missing_or_repeated_figure():
    found = model.figures(LOG)
    with pytest.raises(MeasureError, match="t_det_sae 0 times"):
        model.expect(found, ["t_det_sae"])
    with pytest.raises(MeasureError, match="t_rwl_det 2 times"):
        model.expect(found, ["t_rwl_det"])


def test_failures_find_errors_and_failed_measures():
    assert model.failures(LOG) == []
    bad = LOG + " .meas tran decided when v(out)=0.6 fall=1 failed!\nError: measure  decided  when(WHEN) : out of interval\n" \
                "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
    assert len(model.failures(bad)) == 3


# fit

def block_runs(tau=10e-12, sense=0.15e-9):
    currents = {"i_bl": -50e-6, "i_bln": -1e-12, "i_replica": -45e-6, "v_det": 0.58}
    control = {name: (index + 1) * 1e-11 for index, name in enumerate(model.CONTROL)}
    control["bl_slope"] = 1.0e9
    replica = {"t_rwl_det": [0.2e-9, 0.3e-9]}
    sense_runs = {"t_det_sae": 0.2e-9, "sae_rise": 1.0e-9}
    for index, split in enumerate(model.SPLITS):
        decided = 1.0e-9 + sense - tau * math.log(split)
        sense_runs[f"decided_one{index}"] = decided
        sense_runs[f"decided_zero{index}"] = decided
        sense_runs[f"dout_one{index}"] = decided + 0.3e-9
        sense_runs[f"dout_zero{index}"] = decided + 0.25e-9
    return currents, control, replica, sense_runs


def test_fit_known_answer():
    parameters = model.fit(VDD, *block_runs())
    # (0.3 - 0.2) ns over (1/8 - 1/16) gives 1.6 ns of charge time at one cell's current
    assert parameters["T_RBL_ON"] == pytest.approx(0.1e-9)
    assert parameters["C_RBL"] == pytest.approx(1.6e-9 * 45e-6 / (VDD - 0.58))
    assert parameters["I_CELL"] == pytest.approx(50e-6)
    assert parameters["C_BL"] == pytest.approx(50e-15)
    assert parameters["TAU"] == pytest.approx(10e-12)
    assert parameters["T_SENSE"] == pytest.approx(0.15e-9)
    assert parameters["T_OUT_RISE"] == pytest.approx(0.3e-9)
    assert parameters["T_OUT_FALL"] == pytest.approx(0.25e-9)
    assert parameters["T_STOP_WL"] == pytest.approx(8e-11 - 7e-11)
    assert "T_ACT_DET_WRITE" not in parameters


def test_fit_takes_the_larger_bitline_current_and_the_write_cycle_when_run():
    currents, control, replica, sense = block_runs()
    currents.update({"i_bl": -1e-12, "i_bln": -60e-6})
    control.update({name: 1e-10 for name in model.CONTROL_WRITE})
    parameters = model.fit(VDD, currents, control, replica, sense)
    assert parameters["I_CELL"] == pytest.approx(60e-6)
    assert parameters["T_ACT_DET_WRITE"] == pytest.approx(1e-10)


def test_fit_refuses_a_slow_mode_detector_that_is_not_later():
    currents, control, replica, sense = block_runs()
    replica["t_rwl_det"] = [0.3e-9, 0.2e-9]
    with pytest.raises(MeasureError, match="not later"):
        model.fit(VDD, currents, control, replica, sense)


def test_fit_refuses_a_read_current_that_is_not_positive():
    currents, control, replica, sense = block_runs()
    currents.update({"i_bl": 1e-6, "i_bln": 2e-6})
    with pytest.raises(MeasureError, match="read current"):
        model.fit(VDD, currents, control, replica, sense)


def test_fit_refuses_a_threshold_outside_the_supply():
    currents, control, replica, sense = block_runs()
    currents["v_det"] = 1.2
    with pytest.raises(MeasureError, match="outside"):
        model.fit(VDD, currents, control, replica, sense)


def test_overrides_and_package_name_every_parameter():
    parameters = {"VDD": 1.08, "T_CLK_ACT": 4.65e-10}
    assert model.parameter_overrides(parameters) == ".VDD(1.080000e+00),\n.T_CLK_ACT(4.650000e-10)\n"
    package = model.typical_package(parameters, "a run")
    assert "localparam real T_CLK_ACT = 4.6500e-10;" in package and package.startswith("// generated by")


# the model's read

def model_output(rises, value="1"):
    lines = [f"model_read dout{bit} = {value} rise = {rise:.6e}" for bit, rise in enumerate(rises)]
    return "\n".join(lines + ["model_read end"]) + "\n"


def test_model_access_is_the_latest_bit_in_both_orders():
    rises = [2.0e-9] * 16
    rises[3] = 2.5e-9
    assert model.model_access(model_output(rises)) == pytest.approx(2.5e-9)
    assert model.model_access(model_output(rises[::-1])) == pytest.approx(2.5e-9)


def test_model_access_fails_on_a_bit_left_low_a_missing_bit_or_no_end():
    with pytest.raises(MeasureError, match="left DOUT0 at x"):
        model.model_access(model_output([2e-9] * 16, value="x"))
    with pytest.raises(MeasureError, match="15 of 16"):
        model.model_access(model_output([2e-9] * 15))
    with pytest.raises(MeasureError, match="end"):
        model.model_access(model_output([2e-9] * 16).replace("model_read end\n", ""))


# the transistor read

def write_read(path, delays, start=0.0):
    t = np.linspace(0.0, 9 * NS, 9001)
    columns = {"v(clk)": np.interp(t, [0, 2.5 * NS, 2.6 * NS, 9 * NS], [0, 0, VDD, VDD])}
    edge = 2.55 * NS
    for bit, delay in enumerate(delays):
        columns[f"v(dout{bit})"] = np.interp(t, [0, edge + delay - 0.05 * NS, edge + delay + 0.05 * NS, 9 * NS],
                                             [start, start, VDD, VDD])
    names = ["time", *columns]
    rows = np.column_stack([t, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_transistor_access_is_the_slowest_bit(tmp_path):
    delays = [2.0 * NS] * 16
    delays[9] = 2.6 * NS
    write_read(tmp_path / "model_read.txt", delays)
    assert model.transistor_access(tmp_path / "model_read.txt", VDD) == pytest.approx(2.6 * NS, abs=2e-12)


def test_transistor_access_fails_if_dout_does_not_start_low_or_a_column_is_missing(tmp_path):
    write_read(tmp_path / "high.txt", [2.0 * NS] * 16, start=VDD)
    with pytest.raises(MeasureError):
        model.transistor_access(tmp_path / "high.txt", VDD)
    write_read(tmp_path / "short.txt", [2.0 * NS] * 15)
    with pytest.raises(FormatError, match="dout15"):
        model.transistor_access(tmp_path / "short.txt", VDD)


def test_main_needs_the_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
