Double-node attempt 3: P2 and P3 at 0.13 um with P5 and P6 at 0.18 um
=====================================================================

Rows ``dnu_recovery`` and ``dnu_recovery_low``: 20 fC at S0 and S1 together, both states, every node back
within 0.1 VDD of its rail within 2 ns at 1.08 and 1.32 V and within 4 ns at 0.90 V, on the extracted
column. The band edge of a low node is 0.090, 0.108 and 0.132 V at 0.90, 1.08 and 1.32 V.

Change
------

The best combination of the two attempts before it. P2 and P3 stay at 1/0.13 um (attempt 2), which keeps
every single strike from flipping the cell, and P5 and P6 go from 4/0.2 to 4/0.18 um, part of the way to
attempt 1. The shorter P5 has less gate on S1 and couples less of the struck S1 into Q, and at 0.18 um it
still sinks 1223.5 fA at ss_cold, 0.90 V and 2749.2 fA at 1.08 V, 0.94 and 0.93 of the 0.2 um device
(leakage deck, ``signoff sim signoff/athrix.toml cell_leakage --corner ss_cold``, its adopted set). P1
and P4 stay at 0.4/0.2 um.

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

=======  ===============  ======  ========  ==============  ===============
corner   settled low (V)  dnu_ns  dnu40_ns  high QB strike  cell flipped by
=======  ===============  ======  ========  ==============  ===============
tt       0.0240           2.20    2.39      0.36, 0.36      none
ss_cold  0.0861           3.50    3.44      0.54, 0.54      none
ff_hot   0.0277           1.44    1.63      0.30, 0.30      none
sf_cold  0.0500           2.42    2.72      0.35, 0.35      none
fs_hot   0.0262           1.95    2.14      0.40, 0.40      none
=======  ===============  ======  ========  ==============  ===============

At 1.08 V:

=======  ===============  ======  ========  ==============  ===============
corner   settled low (V)  dnu_ns  dnu40_ns  high QB strike  cell flipped by
=======  ===============  ======  ========  ==============  ===============
tt       0.0283           1.14    1.50      0.24, 0.24      none
ss_cold  0.1011           2.12    2.32      0.32, 0.32      none
ff_hot   0.0302           0.68    1.22      0.19, 0.19      none
sf_cold  0.0615           1.21    1.55      0.21, 0.21      none
fs_hot   0.0283           1.11    1.46      0.28, 0.28      none
=======  ===============  ======  ========  ==============  ===============

At 1.32 V:

=======  ===============  ======  ========  ==============  ===============
corner   settled low (V)  dnu_ns  dnu40_ns  high QB strike  cell flipped by
=======  ===============  ======  ========  ==============  ===============
tt       0.0352           0.44    1.05      0.00, 0.00      none
ss_cold  0.1180           0.50    1.31      0.14, 0.14      none
ff_hot   0.0336           0.45    0.91      0.00, 0.00      none
sf_cold  0.0761           0.41    1.05      0.00, 0.00      none
fs_hot   0.0311           0.51    1.07      0.14, 0.14      none
=======  ===============  ======  ========  ==============  ===============

The two slow-mode pattern runs at ss_cold and sf_cold, 0.90 V give 0 wrong bits. The one-cell bench gives
a hold current of 22.55 nA a cell at ff_hot, 1.32 V, and the standby bench gives 11.99 uA (cells 5.70,
control 1.88, decoder 1.46, precharge 1.35, timer 0.89, sense amplifiers 0.63, write drivers 0.07 uA).

Other sizings were run as screens, with the upset bench at ss_cold only unless stated. With P5 and P6 at
0.16 um the double strike takes 2.05 ns at 1.08 V, and after the strike at the high QB at 0.90 V the low
Q ends its window at 0.092 V, outside the band. With P1 and P4 also at 0.4/0.13 um (every corner and
supply) it takes 2.14 ns at ss_cold, 1.08 V, and the 40 fC double strike takes the whole window at
ss_cold and sf_cold, 0.90 V. Narrower N1 and N4 (0.6 um) lengthen it to 2.35 ns, since N4 discharges the
struck S1. With P2 and P3 at 0.2 um, P5 and P6 at 4/0.3 um or N2 and N5 at 0.8/0.18 um still let the
strike at the high QB flip the cell at 0.90 V, and P5 and P6 at 6/0.2 um hold it but take the whole
window for the double strike at 0.90 V and 2.63 ns at 1.08 V.

Against the redrawn tile
------------------------

No strike flips the cell at any corner or supply. The double strike is met at 0.90 V at every corner
(worst 3.50 ns at ss_cold), and so is the 40 fC stretch row there (worst 3.44 ns). At 1.08 V it takes
2.12 ns at ss_cold (1.98 ns with the earlier sizes, which flip) and at most 1.21 ns elsewhere, and at
1.32 V at most 0.51 ns. The settled low node at ss_cold is 0.0861 V at 0.90 V and 0.1011 V at 1.08 V.
The attempt was adopted. ``dnu_recovery_low`` is met, and ``dnu_recovery`` stays pending with 2.12 ns at
ss_cold, 1.08 V, its best figure on a cell that no single strike flips.
