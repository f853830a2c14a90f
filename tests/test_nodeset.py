import pytest

from test_generated import generator

LOG = """\
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xdut.act                                     0
xdut.xtimer.det                    2.15804e-07
xdut.xcolumn0.xcell0.q_foot               0.05
xdut.bl0                                   1.2
vdd#branch                        -3.87942e-08
"""


def test_solution_reads_every_node_and_no_branch():
    levels = generator("gen_nodeset").solution(LOG)
    assert levels == pytest.approx({"vdd": 1.2, "xdut.act": 0, "xdut.xtimer.det": 2.15804e-07,
                                    "xdut.xcolumn0.xcell0.q_foot": 0.05, "xdut.bl0": 1.2})


def test_log_without_a_solution_fails():
    with pytest.raises(SystemExit, match="no initial transient solution"):
        generator("gen_nodeset").solution("Error: incomplete or empty netlist\n")
