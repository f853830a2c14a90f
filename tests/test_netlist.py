import pytest

from athrix_meas import FormatError
from athrix_meas.netlist import run_statistics, transistors

CELLS = """\
* cells of the run
.SUBCKT INV A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP Y A VDD VDD
* long devices run over several lines
+ sg13_lv_pmos w=0.6u
+ l=0.13u ng=1 m=1
.ENDS INV

.subckt buf a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
.ends buf

.subckt nand2 a b y vdd vss
XN0 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XN1 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XP0 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP1 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends nand2

.subckt unused a vss
XN0 a a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends unused
"""

RUN = """\
* run at tt, 1.20 V, 27 C
.include cells.spice
vdd vdd 0 1.2
xbuf0 a buf vdd 0 buf
xbuf1 buf b vdd 0 buf
xbuf2 b c vdd 0
+ buf
xgate c a d vdd 0 nand2
* xspare d e vdd 0 nand2
XM1 e d 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xcload e 0 cparasitic c=10f
xrload e 0 rppd w=0.5u l=2u
.tran 20p 10n
.control
save all
run
xgraph buf.xg buf
.endc
.end
"""


# transistor count

def test_transistors_through_the_hierarchy():
    # three buffers of two inverters, one nand2 and one bare device
    assert transistors(RUN, CELLS) == 3 * 2 * 2 + 4 + 1


def test_transistors_read_both_files():
    assert transistors(RUN, "") == 1
    assert transistors("", CELLS) == 0


@pytest.mark.parametrize(
    "cells",
    [
        ".subckt loop a vss\nx1 a vss loop\n.ends\n",
        ".subckt ping a vss\nx1 a vss pong\n.ends\n.subckt pong a vss\nx1 a vss ping\n.ends\n",
    ],
    ids=["itself", "through another"],
)
def test_self_instantiating_subcircuit_fails(cells):
    with pytest.raises(FormatError, match="instantiates itself"):
        transistors("x1 a 0 ping\nx2 a 0 loop\n", cells)


# run log

LOG = """\
Note: .option seed: 1
tran_skew_ps          =  -3.00608e+01

Total elapsed time (seconds) = 26.786
Maximum ngspice program size =   83.711 MB.

Total iterations = 3272
Transient iterations = 2971
Circuit Equations = 2832
Transient timepoints = 744
Accepted timepoints = 625
Rejected timepoints = 119
Total analysis time (seconds) = 23.8186
Transient analysis time = 21.6404
ngspice-45 done
"""


def test_run_statistics():
    assert run_statistics(LOG) == (625, pytest.approx(23.8186, abs=1e-9))


@pytest.mark.parametrize(
    "log",
    [
        "Circuit: athrix read access\nDoing analysis at TEMP = 27.000000\nngspice-45 done\n",
        LOG.replace("Accepted timepoints = 625\n", ""),
        LOG.replace("Total analysis time (seconds) = 23.8186\n", ""),
        LOG.replace("= 23.8186", "= 23.8x86"),
    ],
    ids=["no rusage", "no accepted points", "no analysis time", "garbled time"],
)
def test_run_statistics_missing_or_garbled_fails(log):
    with pytest.raises(FormatError):
        run_statistics(log)
