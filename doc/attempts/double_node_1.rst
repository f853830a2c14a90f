Double-node attempt 1: P5 and P6 at minimum length
===================================================

Rows ``dnu_recovery`` and ``dnu_recovery_low``: 20 fC at S0 and S1 together, both states, every node back
within 0.1 VDD of its rail within 2 ns at 1.08 and 1.32 V and within 4 ns at 0.90 V, on the extracted
column. The band edge of a low node is 0.090, 0.108 and 0.132 V at 0.90, 1.08 and 1.32 V.

Change
------

P5 and P6 went from 4/0.2 to 4/0.13 um (W/L), still drawn as two fingers in wells on q_foot and qb_foot,
in ``cells/hrlp16t.sch`` and in the size table of ``layout/athrix_column.tcl``. Every other device kept
its size (P1 and P4 0.4/0.2, P2 and P3 1/0.2 um). A shorter P5 has a lower threshold, and the attempt
asks whether it sinks more of the gate current that holds the low Q up at -40 C, and whether its smaller
gate on S1 speeds the return of S0 and S1.

The leakage deck answers the first question before the attempt counts. ``signoff sim signoff/athrix.toml
cell_leakage --corner ss_cold --at vdd=0.9`` (and ``--at vdd=1.08``) holds Q at 0.1 VDD with 90 and
108 mV across P5, and gives its current into Q:

=========  ============  =============  ==========================
supply     P5 at 0.2 um  P5 at 0.13 um  gate current of P1 and P3
=========  ============  =============  ==========================
0.90 V     -1301.9 fA    -729.3 fA      336.8 + 1035.5 fA
1.08 V     -2953.1 fA    -1574.3 fA     684.1 + 2045.7 fA
=========  ============  =============  ==========================

At -40 C the shorter P5 sinks 0.56 (0.90 V) and 0.53 (1.08 V) of the current of the 0.2 um device,
less than the gate current of P1 and P3, so the premise does not hold at ss_cold. At tt and ff_hot,
1.08 V the shorter device sinks 1.27 and 1.69 times more.

Run
---

In a worktree of b40310d, the commit of the redrawn tile, with the two files changed as above and ``make
cells layout`` (``make all`` for the pattern bench), each extraction matched the schematic. The runs, from
that worktree, one ngspice thread each::

    signoff sim signoff/athrix.toml upset --corner CORNER --at vdd=VDD -j 1
    signoff sim signoff/athrix.toml pattern --corner ss_cold --at vdd=0.9 --at speed=0 -j 1
    signoff sim signoff/athrix.toml pattern --corner sf_cold --at vdd=0.9 --at speed=0 -j 1
    signoff sim signoff/athrix.toml cell --corner ff_hot --at vdd=1.32 -j 1
    signoff sim signoff/athrix.toml standby --corner ff_hot -j 1

The upset bench ran at tt, ss_cold, ff_hot, sf_cold and fs_hot at 0.90, 1.08 and 1.32 V. The same
commands on b40310d unchanged give the figures of the redrawn tile with the earlier sizes, quoted
below as "before". The upset bench strikes 14 cells of the extracted column in turn, each from the hold
level that the operating point gives it, and gives each strike a 10 ns window, so 10 ns means that a node
was still outside its band at the end of the window. "Settled low" is the higher of the low Q and the low
QB before the two double strikes. "High QB strike" is 20 fC at the high QB of a cell holding 0, as the
time back into the band and the time back within 0.1 VDD of the pre-strike level. "Cell flipped by" lists
the strikes after which the struck cell holds the other value at the end of its window, read from the
bench's trace.

Figures
-------

At 0.90 V:

=======  ===============  ======  ========  ==============  ==================
corner   settled low (V)  dnu_ns  dnu40_ns  high QB strike  cell flipped by
=======  ===============  ======  ========  ==============  ==================
tt       0.0125           1.74    1.90      0.46, 0.46      none
ss_cold  0.1004           4.05    4.18      10.00, 10.00    qb0 q1 read1 read0
ff_hot   0.0098           1.22    1.37      0.43, 0.43      none
sf_cold  0.0341           1.89    2.02      0.43, 0.43      none
fs_hot   0.0235           1.60    1.77      0.55, 0.55      none
=======  ===============  ======  ========  ==============  ==================

At 1.08 V:

=======  ===============  ======  ========  ==============  ===============
corner   settled low (V)  dnu_ns  dnu40_ns  high QB strike  cell flipped by
=======  ===============  ======  ========  ==============  ===============
tt       0.0159           1.03    1.27      0.34, 0.34      none
ss_cold  0.1170           1.84    10.00     10.00, 0.40     none
ff_hot   0.0104           0.68    1.04      0.33, 0.33      none
sf_cold  0.0472           1.05    1.31      0.31, 0.31      none
fs_hot   0.0249           1.06    1.27      0.39, 0.39      none
=======  ===============  ======  ========  ==============  ===============

At 1.32 V:

=======  ===============  ======  ========  ==============  ===============
corner   settled low (V)  dnu_ns  dnu40_ns  high QB strike  cell flipped by
=======  ===============  ======  ========  ==============  ===============
tt       0.0222           0.44    0.90      0.23, 0.23      none
ss_cold  0.1356           0.52    1.15      10.00, 0.26     none
ff_hot   0.0113           0.44    0.78      0.23, 0.23      none
sf_cold  0.0639           0.40    0.90      0.18, 0.18      none
fs_hot   0.0267           0.51    0.94      0.28, 0.28      none
=======  ===============  ======  ========  ==============  ===============

The two slow-mode pattern runs at ss_cold and sf_cold, 0.90 V give 0 wrong bits. The one-cell bench on
the schematic gives a hold current of 10.63 nA a cell at ff_hot, 1.32 V (11.00 nA before), and the
standby bench gives 9.21 uA (9.06 uA before, cells 2.64 and 2.57 uA).

Against the redrawn tile
------------------------

The settled low node at ss_cold rises from 0.0886 to 0.1004 V at 0.90 V, from 0.1041 to 0.1170 V at
1.08 V and from 0.1213 to 0.1356 V at 1.32 V, outside the band at every supply, as the leakage deck
predicts. The double strikes at ss_cold then end their window with the low Q about 10 mV under its
settled level (0.0883 V against 0.1004 V at 0.90 V, 0.1063 V against 0.1169 V at 1.08 V), from which it
can only drift back out of the band, so their 4.05, 1.84 and 0.52 ns are no recovery. At the other
corners the smaller gate on S0 and S1 shortens the double strike at 0.90 V (tt 2.10 to 1.74 ns, sf_cold
2.31 to 1.89 ns). A 20 fC strike at the high Q or QB still flips the cell at ss_cold, 0.90 V, as with the
earlier sizes. The attempt loses both rows at ss_cold and was not kept.
