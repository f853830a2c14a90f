snu_recovery, attempt 2: P5 and P6 in their own n-well
======================================================

Row ``snu_recovery``: 20 fC at Q, QB, S0 or S1, every node back within 0.1 VDD of its rail within 2 ns at
1.08 and 1.32 V. Second of the three attempts on the recovery band in the one-cell study (One-cell study,
"Attempts on the recovery band").

Change
------

P5 and P6 kept 0.6/0.13 um but were put in their own n-well tied to their sources, with the bulk of P5 on
Q and that of P6 on QB, in place of the n-well on VDD; every other device kept the baseline size of the
one-cell study (One-cell study, "Baseline"). With the bulk on VDD the body effect raises the threshold of
P5 as Q falls and sets the level at which P5 stops pulling the low Q down, and a bulk on Q removes it.

Run
---

``signoff sim signoff/athrix.toml cell --corner CORNER`` at tt (1.2 V), ss_cold (1.08 V) and ff_hot
(1.32 V), on the schematic, with the first version of the one-cell bench (``benches/cell.sp`` as committed
in 318860e): two cells written to 0 and held for 2 us, then 20 fC at the low Q of one, in a 20 ns window.
The run precedes the first commit, 318860e, which holds that bench and records these figures in its
one-cell study. The attempt changed the baseline netlist in the working tree and was never committed on
its own: 318860e holds the first adopted sizes, which keep this well at 1/0.2 um.

Figures
-------

"Band" is the time for every node to return within 0.1 VDD of its rail, "pre-strike" the time to return
within 0.1 VDD of its level just before the strike, "none" that a node was still outside at the end of
the 20 ns window.

========  =========  =========  ============  ==============  =========
corner    band       settled Q  band          pre-strike      Q at end
          edge (V)   (V)        recovery      recovery        (V)
========  =========  =========  ============  ==============  =========
tt        0.120      0.061      none          none            0.258
ss_cold   0.108      0.164      none          none            0.410
ff_hot    0.132      0.063      6.69 ns       3.07 ns         0.082
========  =========  =========  ============  ==============  =========

This is the only attempt that brings the settled low Q inside its band, at tt and ff_hot (from 0.197,
0.267 and 0.215 V with the baseline sizes). Against the limit of 2 ns, the band is reached only at
ff_hot, in 6.69 ns, and not within the 20 ns window at tt and ss_cold. The own n-well was kept in the
first adopted sizes.
