snu_recovery_low, attempt 2: the adopted cell at 0.90 V
=======================================================

Row ``snu_recovery_low``: 20 fC at Q, QB, S0 or S1, both states, every node back within 0.1 VDD of its
rail within 4 ns at 0.90 V, on the extracted column. The one-cell study's attempts never ran at 0.90 V
(design review, finding 28), so each record of this row is an upset bench run at 0.90 V at every corner.

Change
------

None: this is the adopted cell, the current design (One-cell study, "Adopted sizes"): P1, P4 0.4/0.2,
P2, P3 1/0.2, P5, P6 4/0.2 with their own n-well on q_foot and qb_foot, N1, N2, N4, N5 0.8/0.13, N3, N6
0.2/0.13, N7, N9 0.5/0.13, N8, N10 0.3/0.13 (W/L in um), in the schematic and in the drawn column. Its
sizes were chosen for the cold hold level of the double-node rows (One-cell study, "Cold hold level"),
and this run gives its single-node figures at the low supply.

Run
---

In the checkout at e20ddf9, with the locked limits copied in, which the bench does not read::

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
tt        10       0.0182    10, 10      0.211    10, 10      0.48, 0.48  1.00    4.43     5.94
ss_cold   10       0.0902    10, 10      0.314    10, 10      10, 0.61    10      10       10
ff_hot    7.40     0.0173    6.69, 4.61  0.073    7.40, 5.06  0.45, 0.45  0.87    1.67     3.03
sf_cold   10       0.0537    10, 10      0.246    10, 10      0.45, 0.45  0.95    6.83     7.94
fs_hot    10       0.0242    10, 10      0.141    10, 10      0.54, 0.54  1.14    3.45     4.85
========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========

Against the limit of 4 ns, ``snu_ns`` is 7.40 ns at ff_hot, from the strike at the low QB (the low Q takes
6.69 ns), and 10 ns, the whole window, at tt, ss_cold, sf_cold and fs_hot. The struck low node is lifted to
a peak of 0.53 to 0.69 V (from the trace) and falls back quickly at first, then only slowly (Rows not met,
"Recovery after a strike", gives the subthreshold current of P5 or P6 as the cause): it is still at 0.141 to
0.314 V at the end of the window except at ff_hot (0.073 V). At ss_cold the settled low node lies 0.02 to
0.2 mV outside the band before any strike (0.0900 to 0.0902 V), so every single strike gives 10 ns there.
The other single strikes recover in 0.45 to 1.14 ns at the corners where the low node starts inside its
band. The double-node figures (``dnu_ns``, limit 4 ns) are 1.67 ns at ff_hot, 3.45 ns at fs_hot, 4.43 ns at
tt, 6.83 ns at sf_cold and 10 ns at ss_cold. These are the figures that ``signoff/pending`` gives for this
design from the clean-clone run.