snu_recovery, attempt 1: P5 and P6 widened to 2 um
==================================================

Row ``snu_recovery``: 20 fC at Q, QB, S0 or S1, every node back within 0.1 VDD of its rail within 2 ns at
1.08 and 1.32 V. First of the three attempts on the recovery band in the one-cell study (One-cell study,
"Attempts on the recovery band").

Change
------

P5 and P6 went from 0.6/0.13 to 2/0.13 um (W/L), their n-well still on VDD; every other device kept the
baseline size of the one-cell study (One-cell study, "Baseline"). After a strike the low Q is pulled back
only through P5 (P6 for a low QB), so a wider P5 was the first lever on the time back into the band.

Run
---

``signoff sim signoff/athrix.toml cell --corner CORNER`` at tt (1.2 V), ss_cold (1.08 V) and ff_hot
(1.32 V), on the schematic, with the first version of the one-cell bench (``benches/cell.sp`` as committed
in 318860e): two cells written to 0 and held for 2 us, then 20 fC at the low Q of one, in a 20 ns window.
The run precedes the first commit, 318860e, which holds that bench and records these figures in its
one-cell study. The attempt changed the baseline netlist in the working tree and was never committed, and
318860e holds the first adopted sizes in its place. At tt and ss_cold the struck Q had not yet drifted
up to its settled level when the strike came.

Figures
-------

"Band" is the time for every node to return within 0.1 VDD of its rail, "pre-strike" the time to return
within 0.1 VDD of its level just before the strike, "none" that a node was still outside at the end of
the 20 ns window.

========  =========  =========  ============  ==============  =========
corner    band       settled Q  band          pre-strike      Q at end
          edge (V)   (V)        recovery      recovery        (V)
========  =========  =========  ============  ==============  =========
tt        0.120      0.168      none          none            0.335
ss_cold   0.108      0.243      none          none            0.453
ff_hot    0.132      0.175      none          2.23 ns         0.195
========  =========  =========  ============  ==============  =========

Against the limit of 2 ns, no corner returns into the band within the 20 ns window. The settled low Q lies
outside its band before any strike at every corner, so even a return to that level leaves it outside.
With the baseline sizes the settled Q was 0.197, 0.267 and 0.215 V, so the wider P5 lowered it by 24 to
40 mV but not into the band. The change was not kept.
