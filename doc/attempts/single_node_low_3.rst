snu_recovery_low, attempt 3: P5 and P6 at minimum length
========================================================

Row ``snu_recovery_low``: 20 fC at Q, QB, S0 or S1, both states, every node back within 0.1 VDD of its
rail within 4 ns at 0.90 V, on the extracted column. The one-cell study's attempts never ran at 0.90 V
(design review, finding 28), so each record of this row is an upset bench run at 0.90 V at every corner.

Change
------

P5 and P6 of the adopted cell went from 4/0.2 to 4/0.13 um (W/L), the minimum length, in
``cells/hrlp16t.sch`` and in the size table of ``layout/athrix_column.tcl``, their wells still on q_foot and
qb_foot; every other device kept its adopted size. After a strike the low Q is pulled back through P5 (P6
for QB), whose gate S1 sits at VSS, so its drive is only the level of the struck node itself, lowest at 0.90
V, where the strike lifts it to 0.53 to 0.69 V. A shorter channel gives more current at that drive, and the
attempt aims at the low supply, where the adopted cell takes 7.40 ns at ff_hot and the whole window
elsewhere (the record "snu_recovery_low, attempt 2: the adopted cell at 0.90 V").

Run
---

In a copy of the checkout at e20ddf9 (``cp -a``, not kept) with the two files changed as above and
``make all``: the tile stays 19.890 x 7.700 um, and the extraction of each run matched the schematic
(netgen: "Circuits match uniquely"). The runs, from that copy::

    signoff sim signoff/athrix.toml upset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.9 -j 2
    signoff sim signoff/athrix.toml upset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.08,1.32 -j 2
    signoff sim signoff/athrix.toml standby --corner ff_hot -j 2
    signoff sim signoff/athrix.toml pattern --corner ss_cold,sf_cold --at speed=0 --at vdd=0.9 -j 2

The upset figures of the adopted cell beside them come from the same commands on unchanged copies of
e20ddf9 (0.90 V in the checkout itself, the other supplies and the standby bench in a copy with
``make all``). The upset bench is the one of e20ddf9: ``benches/upset.sp`` as last changed in a9391d9,
its post step ``athrix_meas/upset.py`` as of 7b6497c and ``athrix_meas/measure.py`` as of 2f28c4f. It
strikes 14 cells of the extracted column in turn, each from its settled hold level, and gives each strike
a 10 ns window, so 10 ns means that a node was still outside its band at the end of the window.

Figures at 0.90 V
-----------------

At 0.90 V the band edge of a low node is 0.090 V. "Low node" is the highest level of the low Q or QB just
before a strike, over the ten cells struck at a held state. Each strike gives the time back into the band
and the time back within 0.1 VDD of the pre-strike level (pre-strike), in ns. "Q strike" is 20 fC at the
low Q, "QB strike" at the low QB of a cell holding 1, "high QB strike" at the high QB of a cell holding 0,
and "other single" the slowest of the other seven single strikes (S0, S1, both states, and the two after
a read). "Q at end" is the struck Q at the end of its window, read from the bench's trace. Every run of
this record measured all 14 strikes, and every read gave the stored bit.

========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========
corner    snu_ns   low node  Q strike    Q at     QB strike   high QB     other   dnu_ns   dnu40_ns
                   (V)                   end (V)              strike      single
========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========
tt        10       0.0135    10, 10      0.212    10, 10      0.48, 0.48  0.98    4.58     4.94
ss_cold   10       0.1025    10, 10      0.342    10, 10      10, 0.62    10      10       10
ff_hot    4.73     0.0105    4.32, 3.54  0.054    4.73, 3.85  0.44, 0.44  0.84    1.92     2.56
sf_cold   10       0.0371    10, 10      0.245    10, 10      0.44, 0.44  0.90    5.90     6.24
fs_hot    10       0.0242    10, 10      0.145    10, 10      0.54, 0.54  1.12    3.82     4.14
========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========

Against the limit of 4 ns, ``snu_ns`` falls from 7.40 to 4.73 ns at ff_hot (the low Q from 6.69 to 4.32
ns) and stays at 10 ns, the whole window, at tt, ss_cold, sf_cold and fs_hot, where the struck Q ends at
0.145 to 0.342 V, as with the adopted cell. The settled low node at ss_cold rises from 0.0902 to 0.1025 V,
further outside its band.

Figures at 1.08 and 1.32 V
--------------------------

The band edge of a low node is 0.108 V at 1.08 V and 0.132 V at 1.32 V.

At 1.08 V:

========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========
corner    snu_ns   low node  Q strike    Q at     QB strike   high QB     other   dnu_ns   dnu40_ns
                   (V)                   end (V)              strike      single
========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========
tt        10       0.0171    10, 10      0.212    10, 10      0.35, 0.35  0.67    0.96     2.65
ss_cold   10       0.1189    10, 10      0.343    10, 10      10, 0.41    10      10       10
ff_hot    3.33     0.0111    3.08, 2.57  0.054    3.33, 2.76  0.34, 0.34  0.63    0.68     1.84
sf_cold   10       0.0505    10, 10      0.245    10, 10      0.32, 0.32  0.62    1.08     2.93
fs_hot    10       0.0257    10, 10      0.145    10, 10      0.40, 0.40  0.77    0.99     2.57
========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========

At 1.32 V:

========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========
corner    snu_ns   low node  Q strike    Q at     QB strike   high QB     other   dnu_ns   dnu40_ns
                   (V)                   end (V)              strike      single
========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========
tt        10       0.0238    10, 10      0.212    10, 10      0.23, 0.23  0.49    0.51     1.64
ss_cold   10       0.1374    10, 10      0.343    10, 10      10, 0.26    10      10       2.98
ff_hot    2.25     0.0120    2.12, 1.82  0.054    2.25, 1.92  0.23, 0.23  0.49    0.50     1.25
sf_cold   10       0.0672    10, 10      0.245    10, 10      0.18, 0.18  0.44    0.45     1.69
fs_hot    10       0.0275    10, 7.14    0.145    10, 7.90    0.29, 0.29  0.56    0.58     1.72
========  =======  ========  ==========  =======  ==========  ==========  ======  =======  ========

Against the adopted cell
------------------------

Each entry gives the adopted cell, then this attempt: the worst corner of each row, and the corners that
move. Times are in ns.

================  ======  ======================================================================
row               limit   adopted cell, then P5 and P6 at 0.13 um
================  ======  ======================================================================
snu_recovery      2       ff_hot 4.96 to 3.33 (1.08 V) and 3.14 to 2.25 (1.32 V); 10 and 10 at
                          every other corner
snu_recovery_low  4       ff_hot 7.40 to 4.73; 10 and 10 at every other corner
dnu_recovery      2       ss_cold 2.79 to 10 (1.08 V) and 0.56 to 10 (1.32 V); tt 0.90 to 0.96,
                          fs_hot 0.92 to 0.99, sf_cold 1.05 to 1.08 (1.08 V)
dnu_recovery_low  4       tt 4.43 to 4.58, ff_hot 1.67 to 1.92, fs_hot 3.45 to 3.82, sf_cold 6.83
                          to 5.90, ss_cold 10 and 10
dnu_40fc          2       ss_cold 8.72 to 10 (1.08 V) and 3.24 to 2.98 (1.32 V), ff_hot 0.99 to
                          1.25 and tt 1.63 to 1.64 (1.32 V); shorter at the other points
dnu_40fc_low      4       shorter at tt, ff_hot, sf_cold and fs_hot, 10 and 10 at ss_cold
standby           5 uA    9.11 to 9.32 uA at ff_hot: cells 2.33 to 2.49, precharge 1.58 to 1.63
function_slow     0       0 wrong bits at ss_cold and sf_cold, 0.90 V, slow mode, in this
                          attempt's run; the row is met by the adopted design
================  ======  ======================================================================

The settled low node at ss_cold rises from 0.1057 to 0.1189 V at 1.08 V and from 0.1228 to 0.1374 V at 1.32
V, outside the 0.108 and 0.132 V bands, so every single strike and every 20 fC double strike at ss_cold
gives 10 ns, and the double-node row, met there by the adopted cell at 1.32 V, is lost. The cells' hold
current at ff_hot rises by 0.15 uA. The attempt shortens the single-node times at ff_hot but meets neither
single-node row, and it lengthens the double-node rows and the standby current, so it does not help every
row and was not kept. The design is unchanged.