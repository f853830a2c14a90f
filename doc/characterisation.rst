Characterisation
================

The datasheet figures that no row of the specification judges come from make targets that run outside CI.
Each target runs ``signoff sim`` on ``signoff/athrix.toml`` and keeps every run folder, log and table in
``build/characterisation``. The table script ``scripts/collect_characterisation.py`` reads the figures of
each run folder (the ``name = number`` lines of ``run.log`` and ``post.log``) into a table and a CSV file,
names the netlist that each run simulated, and lists a run that failed or printed no figure, after which the
target fails. A sweep that fails is recorded here like one that passes.

============================  ======================================================  ============  ========
target                        runs                                                    CPU-minutes   wall, 4
                                                                                                    cores
============================  ======================================================  ============  ========
``characterise-corners``      read, energy, energy_write and standby at every         159 to 282    48 min
                              corner, fast mode at 1.08 and 1.32 V, slow mode at
                              0.90, 1.08 and 1.32 V (100 runs)
``characterise-setup-hold``   setup_hold at every corner at 0.90 and 1.32 V (10       134           40 min
                              runs)
``characterise-cycle``        cycle at ss_cold, four periods in each mode (8 runs)    12 to 21      4 to 6 min
``characterise``              the three above, one after another                      305 to 437    92 min and
                                                                                                    more
============================  ======================================================  ============  ========

Each target uses at most four cores (``-j 4``), so they are run one at a time and not with ``make -j``. The
CPU time is the user and system time of the target's processes in the runs below, except the corner sweep's
upper figure, which is the table script's count of elapsed time in the last sweep, where the machine was
shared (Results). The lower figures come from the earlier runs, the upper ones from those of 2026-12-26.

"Extracted column" means the whole macro with the drawn column, extracted with its capacitance, in every
column position and every other block as its schematic, as ``signoff/athrix.toml`` configures it.
"Schematic" means schematics and the kit's cell netlists only. No figure here comes from the model.

Access, energy and standby
--------------------------

The corner sweep runs four whole-macro benches at each corner of ``signoff/athrix.limits.toml``, at the
corner's own temperature, which is given with ``--at temp`` so that the access rows at 125 C add no runs at
the other corners. The fast mode (SPEED = 1) runs at 1.08 and 1.32 V with a 6 ns cycle, and the slow mode
(SPEED = 0) at 0.90, 1.08 and 1.32 V with a 12 ns cycle. Every input is driven through a kit buffer with
100 ps edges and 0.5 ns of setup, and every DOUT is loaded with a kit buffer and 10 fF.

=================  ===========================  ====================================================
figure             bench, figure                definition
=================  ===========================  ====================================================
access time        ``read.taa_ns``              CLK to DOUT at 0.5 VDD, the worst of both edges of
                                                every bit over a read right after a write of the
                                                opposite data on every bitline and a read of the
                                                inverse word
read energy        ``energy.read_pj``           charge from the seven block supplies over one read
                                                in which every DOUT toggles, times VDD, from the
                                                cycle's start (0.5 ns before CLK) to the next
                                                cycle's start, with every word held
write energy       ``energy_write.              the same over the second of two writes, each of
                   write_cycle_pj``             which inverts every bit of a held word and every
                                                DIN register; the post step checks that every bit
                                                of both words flipped
standby current    ``standby.idd_ua``           sum of the block supply currents with the clock
                                                stopped after the idle cycles and every word held,
                                                averaged once two 10 ns windows agree within 2 %
=================  ===========================  ====================================================

The energy windows are one cycle long, so they include the macro's leakage over that cycle (12.5 uA over
6 ns at ff_hot and 1.32 V is 0.10 pJ, and over 12 ns twice that).

Setup, hold and reset
---------------------

Every input pin drives one register of the control, a kit ``sg13g2_dfrbpq_1``, and CE and WE also drive
the enable of the two clock gates (``sg13g2_lgcp_1``) through which the 16 DIN registers take their clock.
CLK drives the seven ungated registers and the two gates and nothing else (``spice/athrix.sp``). RST_N clears
22 registers directly, the cycle flag ACT through a ``sg13g2_nor2b_1`` that it shares with DONE, and the
output latches of the 16 sense amplifiers. The input timing of the macro is therefore that of these
registers and gates with the macro's loads on their pins and outputs. The setup_hold bench
(``benches/setup_hold.sp``, typed out by ``scripts/gen_setup_hold.py``) simulates the synthesised control
(``build/ctrl/athrix_ctrl.spice``) with the blocks that its outputs and RST_N drive in the macro: the replica
timer, the row decoder and 16 precharge, write-driver and sense-amplifier cells on bitline wire loads, with
the macro's wire loads on PRE_N, SAE and STOP. The array and the replica cells are left out, since they load
no input and no CLK net. DONE is held low, so a cycle that starts does not end, and RBL falls only on a
write. Every input has its own kit buffer (``sg13g2_buf_2``) as in the whole-macro benches, and the bits of
ADDR and of DIN are driven from one source each, so that a bus switches at once.

The deck clocks 30 edges, 6 ns apart, in one transient, in three phases. WE is tested first with CE held at
1, then CE with WE held at 1, so that the tested pin alone opens or closes the clock gates, and at each of
their test edges DIN offers 1 to DIN registers that a preparing write has set to 0. A test of CE or WE passes
only if DIN_Q loads exactly when the pin's own register captures 1, so its figure is the larger of the
register's and the gates' constraint, and the bench prints which of the two set it (``*_gate_binds``).
SPEED, ADDR and DIN are tested last with CE and WE at 1. Each test edge follows one that sets its registers
to the opposite value, RST_N is held low across an edge between phases, and an edge with every input at 0
comes before the four tests of RST_N.

==========================  ========================================================================
test                        inputs at the test edge
==========================  ========================================================================
setup, rising data          rise before CLK; the register must capture 1
setup, falling data         fall before CLK; the register must capture 0
hold, falling data          1 before CLK, falling after it; the register must keep 1
hold, rising data           0 before CLK, rising after it; the register must keep 0
recovery, registers         RST_N released before CLK, every input at 1; the 22 registers must capture 1
recovery, ACT               the same for ACT, whose reset comes through the nor2b
removal, registers          RST_N released after CLK; the 22 registers must ignore the edge
removal, ACT                the same for ACT
==========================  ========================================================================

A register captures when its output is on the right side of VDD/2 within 1.1 times its CLK-to-output delay
with settled data and no reset near the edge, and still 2.6 ns after the edge. For a bus every bit must. The
first run times that delay, for each data test at its own edge with the data 1 ns away from it and for the
reset tests at the rising setup edge. Each test has its own bisection of its source's offset from the CLK
source edge, larger being easier, over -500 to 1,000 ps for the data and -2,000 to 2,000 ps for RST_N. The
first run, at the top of each span, must pass, and ten decisions follow, each in the middle of what the
decisions before it left open, which resolves 1.5 ps for the data and 3.9 ps for RST_N. All tests move
together in each transient, and the deck prints every decision to ``setup_hold.txt``. The post step
(``athrix_meas/setup_hold.py``) checks the sequence, the supply and the opposite starting value of every
test, and reports the hardest passing decision of each test as the time between the 0.5 VDD crossings at the
macro's pins. A negative setup means that the data may change after CLK, a negative hold that it may change
before CLK, and a negative removal that RST_N may be released that long before CLK and the edge is still
ignored. Each class's setup and hold is the worse of its two data edges, and RST_N's recovery and removal the
worse of the registers and ACT.

The deck takes a truncation-error factor of 1 in place of 7 with the 100 ps largest step. With the
default factor the figures moved with the step, and the first sweep was stopped for it (see Sweeps that
failed). At tt, 1.2 V, with the bench as it then stood, the worst setup and hold of the input classes were

=============================  ==========  =========  ==================
settings                       setup (ps)  hold (ps)  CPU of the run (s)
=============================  ==========  =========  ==================
trtol 7, 100 ps largest step   77.3        43.1       477
trtol 7, 50 ps                 78.6        23.3       550
trtol 7, 20 ps                 74.4        23.4       751
trtol 7, 10 ps                 72.3        28.6       1,358
trtol 1, 100 ps                74.0        27.3       786
trtol 1, 50 ps                 74.0        27.1       836
=============================  ==========  =========  ==================

and single figures moved further (the rising-data hold of DIN was 6.2 ps at trtol 7 and 100 ps, -25.6 ps at
10 ps and -23.4 ps at trtol 1 and 100 ps). With trtol 1 and 100 ps every figure of the bench lies within
4.1 ps of the 10 ps run, against 14 ps with trtol 7 and 50 ps and 32 ps with trtol 7 and 100 ps.

Minimum cycle
-------------

The cycle bench is the read bench (a write of all zeros into row 10 over its word of ones, a read of row 5,
which holds all ones, and a read of row 10) with a post step of its own, run with ``--at period``. Every input
still changes 0.5 ns before its CLK edge, and CLK is high for half the period. A period passes when every
cycle raises DONE and takes it below VDD/2 before the next edge (the trailing one too) and every read is right
at the next edge, a DOUT between 0.3 and 0.7 VDD counting as wrong. A lost cycle is one whose edge raised no
DONE before the next edge. The minimum cycle is set at ss_cold, with the fast mode at 1.08 V and the slow
mode at 0.90 V. The periods were chosen around the time from CLK to DONE falling in the corner sweep's read
runs there, 4.38 ns (fast) and 8.36 ns (slow), both in the write cycle.

Results
-------

Access time, energy and standby current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The commands of ``make characterise-corners`` on the cells of 466bfd2 (2026-12-26), run as two makes at
once, one with tt, ss_cold and ff_hot and one with sf_cold and fs_hot (``CHAR_CORNERS`` set on the command
line, four cores each, the second with ``CHAR`` set to a folder of its own), with the table script run again
over all 100 run folders once both had finished. Every run passed, with no wrong bit in the read and
write-energy benches. The table script counts 282.1 CPU-minutes of ngspice, a count of each run's elapsed
time that ``make crossings``, running beside the sweep on the same eight cores, inflated, and the sweep took
48 minutes of wall time. Every run extracted the layout of 466bfd2.

Access time (ns):

=========  ==========  ==========  ==========  ==========  ==========
corner     fast 1.08   fast 1.32   slow 0.90   slow 1.08   slow 1.32
=========  ==========  ==========  ==========  ==========  ==========
tt         1.89        1.21        3.21        1.93        1.24
ss_cold    2.39        1.39        4.80        2.46        1.43
ff_hot     1.50        1.08        2.21        1.53        1.10
sf_cold    1.88        1.16        3.46        1.92        1.18
fs_hot     1.91        1.31        2.97        1.95        1.33
=========  ==========  ==========  ==========  ==========  ==========

Read energy (pJ a read):

=========  ==========  ==========  ==========  ==========  ==========
corner     fast 1.08   fast 1.32   slow 0.90   slow 1.08   slow 1.32
=========  ==========  ==========  ==========  ==========  ==========
tt         2.55        3.88        1.75        2.57        3.93
ss_cold    2.49        3.81        1.69        2.49        3.80
ff_hot     2.71        4.13        1.93        2.81        4.28
sf_cold    2.50        3.82        1.71        2.50        3.85
fs_hot     2.66        4.02        1.84        2.70        4.09
=========  ==========  ==========  ==========  ==========  ==========

Write energy (pJ a write):

=========  ==========  ==========  ==========  ==========  ==========
corner     fast 1.08   fast 1.32   slow 0.90   slow 1.08   slow 1.32
=========  ==========  ==========  ==========  ==========  ==========
tt         4.14        6.44        2.78        4.15        6.46
ss_cold    3.94        6.15        2.57        3.94        6.16
ff_hot     4.78        7.42        3.29        4.85        7.55
sf_cold    4.28        6.69        2.86        4.28        6.68
fs_hot     4.23        6.58        2.84        4.25        6.60
=========  ==========  ==========  ==========  ==========  ==========

Standby current (uA):

=========  ==========  ==========  ==========  ==========  ==========
corner     fast 1.08   fast 1.32   slow 0.90   slow 1.08   slow 1.32
=========  ==========  ==========  ==========  ==========  ==========
tt         0.0511      0.105       0.0335      0.0502      0.104
ss_cold    0.00401     0.0125      0.00148     0.00371     0.0119
ff_hot     10.65       12.55       9.41        10.58       12.47
sf_cold    0.0136      0.0344      0.00644     0.0131      0.0335
fs_hot     2.04        2.45        1.81        2.04        2.46
=========  ==========  ==========  ==========  ==========  ==========

Kickback (mV):

=========  ==========  ==========  ==========  ==========  ==========
corner     fast 1.08   fast 1.32   slow 0.90   slow 1.08   slow 1.32
=========  ==========  ==========  ==========  ==========  ==========
tt         39.48       52.18       30.84       39.43       51.96
ss_cold    40.37       54.64       27.12       40.37       55.02
ff_hot     35.73       47.42       27.39       36.06       47.76
sf_cold    40.27       56.23       28.97       40.33       56.67
fs_hot     34.67       47.37       27.63       34.86       46.55
=========  ==========  ==========  ==========  ==========  ==========

The access time is longest at ss_cold (2.39 ns in the fast mode at 1.08 V and 4.80 ns in the slow mode at
0.90 V) and shortest at ff_hot. A write costs 1.5 to 1.8 times a read, because the precharge restores a
bitline of every column from near 0 V (1.81 of 4.14 pJ at tt, 1.08 V, fast mode, against 0.32 of 2.55 pJ on
a read, where the sense amplifiers take 0.79 pJ, the replica timer 0.79 pJ and the control 0.38 pJ). At one
supply the slow mode costs up to 3.6 % more per read than the fast mode, for its larger bitline swing (584
against 513 mV at tt, 1.08 V). Standby follows the fast process and the heat, 12.5 uA at ff_hot and 1.32 V,
and the mode changes it by 0.08 uA at most. The kickback is at most 40.4 mV at 1.08 V and 56.6 mV at 1.32 V,
where it passes the design's own bound of 50 mV, which is judged at 1.08 V only. Each block's share of every
energy and current is in ``build/characterisation/corners.csv``.

The sweep of the first drawn tile (3715b2e, 194.0 CPU-minutes while other runs shared the machine) gave
2.55 and 5.19 ns at ss_cold, 2.70 pJ for a read and 4.78 pJ for a write at tt, 1.08 V, and 8.85 uA of
standby at ff_hot, 1.32 V. The sweep of the redrawn tile with the earlier N3, N6, P1 and P4 (f9eef13,
164.0 CPU-minutes) gave the same access times, 4.11 pJ for a write at tt, 1.08 V and 11.99 uA of standby
at ff_hot, 1.32 V.

Input timing
~~~~~~~~~~~~

``make characterise-setup-hold``, working tree of 2026-12-25 07:46 UTC (commit e20ddf9 with the
characterisation benches, post steps and targets added), 10 runs, schematic (the synthesised control with the
leaf-cell schematics of its loads). Every run passed. Times are at the macro's pins, in ps; each input class
gives the worse of its two data edges, RST_N the worse of the registers and ACT, and CLK to Q is the slowest
register (WE_Q, which drives the timer and all 16 row drivers) with settled data.

=========  =======  ======  =====  ===============  ==============  =============
corner     VDD (V)  setup   hold   RST_N recovery   RST_N removal   CLK to Q
=========  =======  ======  =====  ===============  ==============  =============
tt         0.90     176     93     665              -462            811
tt         1.32     60      19     229              -149            341
ss_cold    0.90     284     186    1,063            -752            1,194
ss_cold    1.32     65      31     280              -193            385
ff_hot     0.90     133     44     421              -279            549
ff_hot     1.32     64      11     199              -126            285
sf_cold    0.90     236     132    741              -516            891
sf_cold    1.32     60      28     235              -157            315
fs_hot     0.90     160     46     567              -379            792
fs_hot     1.32     74      8      228              -146            367
=========  =======  ======  =====  ===============  ==============  =============

Setup, hold and recovery are longest at ss_cold and 0.90 V. At 1.32 V the longest setup is at fs_hot
(74 ps) and the longest hold at ss_cold (31 ps). Removal is tightest at ff_hot and 1.32 V, where RST_N may
be released no more than 126 ps before an edge that is to be ignored. The input classes differ by a few
picoseconds only, since every pin sees the same buffer and register and only the register's load differs. At
the two corners that bound them:

=====  ===================================  ===================================
input  ss_cold, 0.90 V                      ff_hot, 1.32 V
       setup rise/fall, hold rise/fall      setup rise/fall, hold rise/fall
=====  ===================================  ===================================
CE     277 / 103, -17 / 180                 62 / 33, -30 / 10
WE     274 / 95, -41 / 169                  57 / 28, -35 / 3
SPEED  284 / 103, -3 / 186                  62 / 35, -29 / 11
ADDR   284 / 103, -3 / 186                  62 / 35, -29 / 11
DIN    284 / 103, -3 / 186                  64 / 35, -29 / 11
=====  ===================================  ===================================

Rise and fall name the data edge. For RST_N, recovery is 808 ps for the 22 registers and 1,063 ps for ACT
at ss_cold and 0.90 V, and 138 and 199 ps at ff_hot and 1.32 V. ACT takes its reset through the nor2b, so
RST_N must be released earlier for it, and may be released up to 1,010 ps (ss_cold, 0.90 V) before an edge
that ACT still ignores, against 752 ps for the registers. The benches give 0.5 ns of setup and hold the inputs
until the next cycle starts, and release RST_N 1.5 ns before the first edge (4 ns in the setup_hold bench),
all within these figures.

Cycle time
~~~~~~~~~~

``make characterise-cycle`` on 25b5afd (2026-12-26), ss_cold, 8 runs, extracted column, 20.6 CPU-minutes of
ngspice by the table script's count. The DONE fall is the latest over the three cycles from their CLK edge,
and the margin is the least time from DONE falling to the next edge.

======  =======  ===========  ==============  ===========  ==========  ===========  =======
mode    VDD (V)  period (ns)  DONE fall (ns)  margin (ns)  wrong bits  lost cycles  verdict
======  =======  ===========  ==============  ===========  ==========  ===========  =======
fast    1.08     5.2          4.10            1.10         0           0            passes
fast    1.08     4.8          4.11            0.69         0           0            passes
fast    1.08     4.6          4.08            0.52         0           0            passes
fast    1.08     4.4          4.18            0.22         16          1            fails
slow    0.90     9.6          7.85            1.76         0           0            passes
slow    0.90     9.3          7.83            1.47         0           0            passes
slow    0.90     9.0          7.86            1.15         0           0            passes
slow    0.90     8.4          7.90            0.50         16          1            fails
======  =======  ===========  ==============  ===========  ==========  ===========  =======

The minimum cycle is therefore 4.6 ns in the fast mode and 9.0 ns in the slow mode, and it lies above 4.4 and
8.4 ns. In both failing runs the edge after the write starts no cycle in time. DONE is below VDD/2 at that edge, but ACT, whose reset DONE holds through the
nor2b, has not recovered, so the read of row 5 is lost (16 wrong bits). The shortest passing periods left
0.52 ns (fast mode, 1.08 V) and 1.15 ns (slow mode, 0.90 V) between DONE falling and the next edge, and the
failing ones 0.22 and 0.50 ns, which is of the order of RST_N's recovery to ACT at these corners.

The same target on e20ddf9, with the first drawn tile and earlier cell sizes, gave 4.8 ns (fast) and 9.3 ns
(slow), with DONE falling 4.36 to 4.48 ns and 8.31 to 10.17 ns after the edge.

Sweeps that failed
~~~~~~~~~~~~~~~~~~

First run of characterise-setup-hold (2026-12-25 07:02 UTC)
  The bench then had the default truncation-error factor of 7 with the 100 ps largest step, edges 4 ns
  apart and a span of -500 to 1,000 ps for every test. The run was stopped before any of its runs had
  finished, when the bench at tt, 1.2 V gave a hold of 43.1 ps against 23.3 ps with a 50 ps step. The study of
  the step above followed, and the bench took trtol 1.

Second run of characterise-setup-hold (07:32 UTC)
  With trtol 1, edges still 4 ns apart, one span for every test and recovery judged against the delay of its
  own first run, the run was stopped after its first two runs had finished, since both failed in their post
  step. At ss_cold and 0.90 V, ACT captured nothing even with RST_N released 1,000 ps before CLK
  ("rst_n_recovery_act fails at the top of the span"), and the registers, released that early, already took
  1,212 ps from CLK against 1,195 ps with settled data. At ss_cold and at tt, 0.90 V, removal did not turn
  within the span for the registers and ACT, since RST_N may be released more than 500 ps before an edge that
  is still ignored. The bench then got edges 6 ns apart, a span of -2,000 to 2,000 ps for RST_N, a 2.6 ns late
  sample and, for recovery, the registers' delay with settled data, which gave the run above.

First run of characterise-cycle (06:54 UTC)
  With 5.2, 4.8 and 4.4 ns in the fast mode and 9.6, 9.0 and 8.4 ns in the slow mode, this run bracketed the
  minimum cycle within 0.4 and 0.6 ns. The 4.6 and 9.3 ns periods were then added, and the run above repeated
  the figures of the other six periods exactly.
