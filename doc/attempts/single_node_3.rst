snu_recovery, attempt 3: P2, P3, N2, N3, N7 and N9 lengthened to 0.3 um
=======================================================================

Row ``snu_recovery``: 20 fC at Q, QB, S0 or S1, every node back within 0.1 VDD of its rail within 2 ns at
1.08 and 1.32 V. Third of the three attempts on the recovery band in the one-cell study (One-cell study,
"Attempts on the recovery band").

Change
------

P2, P3, N2, N3, N7 and N9 went from 0.13 um to 0.3 um in length at their baseline widths; every other
device kept the baseline size of the one-cell study (One-cell study, "Baseline"). These devices leak into
or out of the storage nodes, and less leakage into the low Q was meant to let it settle lower and return
further toward VSS after a strike.

Run
---

``signoff sim signoff/athrix.toml cell --corner CORNER`` at tt (1.2 V), ss_cold (1.08 V) and ff_hot
(1.32 V), on the schematic, with the first version of the one-cell bench (``benches/cell.sp`` as committed
in 318860e): two cells written to 0 and held for 2 us, then 20 fC at the low Q of one, in a 20 ns window.
The run precedes the first commit, 318860e, which holds that bench and records these figures in its
one-cell study. The attempt changed the baseline netlist in the working tree and was never committed, and
318860e holds the first adopted sizes in its place.

Figures
-------

"Band" is the time for every node to return within 0.1 VDD of its rail, "pre-strike" the time to return
within 0.1 VDD of its level just before the strike, "none" that a node was still outside at the end of
the 20 ns window.

========  =========  =========  ============  ==============  =========
corner    band       settled Q  band          pre-strike      Q at end
          edge (V)   (V)        recovery      recovery        (V)
========  =========  =========  ============  ==============  =========
tt        0.120      0.176      none          none            0.375
ss_cold   0.108      0.276      none          none            0.488
ff_hot    0.132      0.156      none          6.4 ns          0.224
========  =========  =========  ============  ==============  =========

Against the limit of 2 ns, no corner returns into the band within the 20 ns window, and the settled low Q
lies outside its band before the strike at every corner. The longer devices lowered the settled level at
tt and ff_hot (from 0.197 and 0.215 V with the baseline sizes) and raised it at ss_cold (from 0.267 V). The
change was not kept.
