Double-node attempt 2: P2 with P3 at 0.13 um
============================================

Rows ``dnu_recovery`` and ``dnu_recovery_low``: 20 fC at S0 and S1 together, both states, every node back
within 0.1 VDD of its rail within 2 ns at 1.08 and 1.32 V and within 4 ns at 0.90 V, on the extracted
column. The band edge of a low node is 0.090, 0.108 and 0.132 V at 0.90, 1.08 and 1.32 V.

Change
------

P2 and P3 went together from 1/0.2 to 1/0.13 um, in ``cells/hrlp16t.sch`` and in the size table of
``layout/athrix_column.tcl``. Every other device kept its size (P1 and P4 0.4/0.2, P5 and P6 4/0.2 um).
The pair changes by length only, as the cell is symmetric (design review, finding 26). The shorter gate
of P3 on Q, and of P2 on QB, carries less gate current into the low node, and the shorter devices hold the
high node harder against a strike.

On the redrawn tile with the earlier sizes a 20 fC strike at the high Q or QB flips the cell at ss_cold,
0.90 V (the strikes qb0, q1, read1 and read0 below), because the storage nodes now carry a quarter of the
wiring of the first drawn tile. P3 cannot restore the struck QB before P2 and P4, whose gate it is, have
lifted Q and S1 far enough for N1 and N2 to pull S0 down, and P6 then holds QB low (design failures,
"A single strike flipped the cell on the redrawn tile").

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
tt       0.0254           2.30    2.59      0.37, 0.37      none
ss_cold  0.0850           3.35    10.00     0.54, 0.54      none
ff_hot   0.0298           1.49    1.75      0.30, 0.30      none
sf_cold  0.0532           2.52    3.10      0.35, 0.35      none
fs_hot   0.0265           2.04    2.31      0.40, 0.40      none
=======  ===============  ======  ========  ==============  ===============

At 1.08 V:

=======  ===============  ======  ========  ==============  ===============
corner   settled low (V)  dnu_ns  dnu40_ns  high QB strike  cell flipped by
=======  ===============  ======  ========  ==============  ===============
tt       0.0298           1.13    1.56      0.24, 0.24      none
ss_cold  0.0998           2.14    2.41      0.32, 0.32      none
ff_hot   0.0323           0.67    1.26      0.19, 0.19      none
sf_cold  0.0647           1.22    1.66      0.21, 0.21      none
fs_hot   0.0286           1.09    1.51      0.28, 0.28      none
=======  ===============  ======  ========  ==============  ===============

At 1.32 V:

=======  ===============  ======  ========  ==============  ===============
corner   settled low (V)  dnu_ns  dnu40_ns  high QB strike  cell flipped by
=======  ===============  ======  ========  ==============  ===============
tt       0.0368           0.44    1.09      0.00, 0.00      none
ss_cold  0.1164           0.49    1.38      0.14, 0.14      none
ff_hot   0.0359           0.46    0.93      0.00, 0.00      none
sf_cold  0.0791           0.41    1.08      0.00, 0.00      none
fs_hot   0.0314           0.52    1.11      0.14, 0.14      none
=======  ===============  ======  ========  ==============  ===============

The two slow-mode pattern runs at ss_cold and sf_cold, 0.90 V give 0 wrong bits, so the stronger P2 and P3
do not win against N7 and N9 in a write. The one-cell bench gives a hold current of 22.70 nA a cell at
ff_hot, 1.32 V (11.00 nA before), and the standby bench gives 11.99 uA (9.06 uA before, cells 5.71 and
2.57 uA).

Two lengths between were run at ss_cold only. At 1/0.15 um the strike at the high QB still flips the
cell at 0.90 V. At 1/0.14 um it does not, the double strike takes 2.12 ns at 1.08 V and the hold current
is 18.21 nA a cell.

Against the redrawn tile
------------------------

No strike flips the cell at any corner or supply. The settled low node at ss_cold falls from 0.0886 to
0.0850 V at 0.90 V and from 0.1041 to 0.0998 V at 1.08 V. The double strike is met at 0.90 V at every
corner (worst 3.35 ns at ss_cold), and at 1.08 V it takes 2.14 ns at ss_cold against 1.98 ns before, with
Q, S0 and S1 coming back together at 2.07 to 2.14 ns. The struck S1 lifts Q to 0.33 V through the gate of
P5, which weakens P1 as it recharges S0, and the smaller gate of P3 leaves Q lighter. The 40 fC double
strike at ss_cold, 0.90 V now takes the whole window. The attempt keeps the cell from flipping at the cost
of 2.9 uA of standby current and 0.16 ns at ss_cold, 1.08 V, and it leads to attempt 3.
