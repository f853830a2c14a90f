snu_recovery_low, attempt 1: the first adopted cell at 0.90 V
=============================================================

Row ``snu_recovery_low``: 20 fC at Q, QB, S0 or S1, both states, every node back within 0.1 VDD of its
rail within 4 ns at 0.90 V, on the extracted column. The one-cell study's attempts never ran at 0.90 V
(design review, finding 28), so each record of this row is an upset bench run at 0.90 V at every corner.

Change
------

The cell of the one-cell study's first adopted sizes (One-cell study, "First adopted sizes") in place of
the adopted cell: P1, P4 0.3/0.3, P2, P3 1/0.25, P5, P6 1/0.2 with their own n-well on Q and QB, N3, N6
0.6/0.13, the other devices as adopted (W/L in um). The adopted cell has P1, P4 0.4/0.2, P2, P3 1/0.2,
P5, P6 4/0.2 with the wells on q_foot and qb_foot, and N3, N6 0.2/0.13. It was replaced for its cold hold
level, and this run gives its single-node figures at the low supply on the drawn column.

Run
---

In a copy of the checkout at e20ddf9 (``cp -a``, not kept), ``cells/hrlp16t.sch`` was taken from 318860e,
which holds the first adopted sizes, and ``layout/athrix_column.tcl`` took the size table of 9357a2c, the
layout drawn for those sizes, with each island well tapped to Q or QB beside the PMOS source as 9357a2c
drew it. After ``make all`` the tile is 20.190 x 4.700 um (adopted 19.890 x 7.700 um), and the extraction
of the run matched the schematic (netgen: "Circuits match uniquely"). Then::

    signoff sim signoff/athrix.toml upset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.9 -j 2

The bench is the one of e20ddf9: ``benches/upset.sp`` as last changed in a9391d9, its post step
``athrix_meas/upset.py`` as of 7b6497c and ``athrix_meas/measure.py`` as of 2f28c4f. It strikes 14 cells
of the extracted column in turn, each from its settled hold level, and gives each strike a 10 ns window,
so 10 ns means that a node was still outside its band at the end of the window.

Figures
-------

At 0.90 V the band edge of a low node is 0.090 V. "Low node" is the highest level of the low Q or QB just
before a strike, over the ten cells struck at a held state. Each strike gives the time back into the band
and the time back within 0.1 VDD of the pre-strike level (pre-strike), in ns. "Q strike" is 20 fC at the
low Q, "QB strike" at the low QB of a cell holding 1, "high QB strike" at the high QB of a cell holding 0,
and "other single" the slowest of the other seven single strikes (S0, S1, both states, and the two after
a read). "Q at end" is the struck Q at the end of its window, read from the bench's trace. Every run
measured all 14 strikes, and both reads gave the stored bit.

========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========
corner    snu_ns   low node  Q strike    Q at     QB strike   high QB     other   dnu_ns   dnu40_ns
                   (V)                   end (V)              strike      single
========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========
tt        10       0.0403    10, 10      0.306    10, 10      0.54, 0.54  1.69    6.49     6.61
ss_cold   10       0.1393    10, 10      0.405    10, 10      10, 0.72    10      10       10
ff_hot    10       0.0369    10, 10      0.155    10, 10      0.52, 0.52  1.46    3.42     3.58
sf_cold   10       0.0909    10, 10      0.334    10, 10      10, 0.53    10      8.34     8.47
fs_hot    10       0.0518    10, 10      0.241    10, 10      0.62, 0.62  1.99    6.40     6.52
========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========

Against the limit of 4 ns, ``snu_ns`` is 10 ns, the whole window, at every corner. The struck low Q or QB
returns neither into its band nor within 0.1 VDD of its pre-strike level within 10 ns, even at ff_hot,
where it ends at 0.155 V. At ss_cold the settled low node lies outside the band before any strike (0.137
to 0.139 V), so every single strike gives 10 ns there. At sf_cold it lies 0.7 mV
inside (0.0893 V), one cell at 0.0909 V, and the strikes at the high S0 of a cell holding 0 and at the
high S1 of a cell holding 1 also leave Q or QB outside to the end of the window. The double-node figures
(``dnu_ns``, limit 4 ns at 0.90 V) are 3.42 ns at ff_hot and 6.40 to 10 ns elsewhere. The adopted cell
gives the same or shorter times at every corner (the record "snu_recovery_low, attempt 2: the adopted
cell at 0.90 V").
