Corner crossings
================

The ranges of the specification allow corners that the locked set does not hold: slow process cold at
the top supply, fast process hot at the bottom supply, transistors and wires at opposite corners, and the
skewed processes at the other temperature. ``make crossings`` runs the one-cell bench and the pattern and
read benches of the whole macro at six of them, with the corners defined in
``crossings/athrix_crossings.toml`` and the supply and temperature given with ``--at``.

==============  =======  ========  ======  =======  ================
crossing        process  VDD (V)   T (C)   wires    modes
==============  =======  ========  ======  =======  ================
ss_cold_high    ss       1.32      -40     wcs      fast, slow
ff_hot_low      ff       0.90      125     bcs      slow
ff_wcs          ff       1.08      27      wcs      fast, slow
ss_bcs          ss       1.08      27      bcs      fast, slow
sf_hot_low      sf       0.90      125     typ      slow
fs_cold_low     fs       0.90      -40     typ      slow
==============  =======  ========  ======  =======  ================

Results
-------

All six crossings ran with ``make crossings`` on the cells of 466bfd2 (2026-12-26), with the extracted
column in every column position of the pattern and read benches and the one-cell bench on the schematic
cell. Every run finished, every pattern and read came back with no wrong bit, and every access-time row was
met at every crossing. The target ended with one missed row, the design's own kickback bound at
ss_cold_high (below).

==============  ====  ===========  ========  =========  ==========  =======  =======  ========
crossing        mode  pattern      taa (ns)  bl swing   settled     hold     high QB  double
                      wrong bits             (mV)       low Q (V)   (nA)     dip (V)  strike
                                                                                      (ns)
==============  ====  ===========  ========  =========  ==========  =======  =======  ========
ss_cold_high    slow  0            1.43      767        0.124       0.023    1.18     0.42
ss_cold_high    fast  0            1.39      681
ff_hot_low      slow  0            2.21      451        0.029       18.5     0.73     1.29
ff_wcs          slow  0            1.56      614        0.036       0.786    0.96     0.49
ff_wcs          fast  0            1.52      547
ss_bcs          slow  0            2.38      553        0.030       0.016    0.89     1.28
ss_bcs          fast  0            2.32      477
sf_hot_low      slow  0            2.92      414        0.024       6.33     0.70     1.62
fs_cold_low     slow  0            3.49      532        0.079       0.018    0.54     3.36
==============  ====  ===========  ========  =========  ==========  =======  =======  ========

The cell columns come from the one-cell bench at the crossing's supply and temperature (settled low Q,
hold current of one cell, the lowest level of a high QB struck with 20 fC, and the recovery of a 20 fC
double strike on S0 and S1 to the band). The access times stand far inside 5 ns (fast) and 12 ns, and
8 ns at -40 C (slow).

Kickback at ss_cold_high
  The high bitline falls 55.0 mV (slow mode) and 54.6 mV (fast mode) within the SAE edge at ss, 1.32 V,
  -40 C, against the 50 mV to which the design bounds it at ss_cold, 1.08 V, fast mode (40.4 mV there).
  The read at that crossing returns the right data with 767 and 681 mV of bitline swing, and the
  precharge restores the line before the next cycle. The bound is kept at 1.08 V, where it is defined,
  and this case stands in ``signoff/pending``.

The tightest strike case is the high QB at fs, 0.90 V, -40 C: QB falls to 0.54 V, just over half the
supply, and is back at the rail 0.47 ns later. No row of the specification judges that dip;
the design review's case on the P2 and P3 sizes (finding 3) saw 0.51 V at ss, 0.90 V, -40 C. The double
strike there takes 3.36 ns against the 4 ns of ``dnu_recovery_low``.

Earlier runs
  The first ``make crossings`` ran only ss_cold_high, on the design with the wordline driver PMOS at
  2/0.3 um, and stopped there: the pattern bench lost both written words in both modes (32 wrong bits), the
  loss that the whole sign-off run then showed at every corner (Design failures, "Writes lost on the drawn
  wordline"). The target now runs every crossing and lists those with a missed row at the end. The run of
  2026-12-24, on the first drawn tile and earlier cell sizes, met every row at every crossing, before the
  kickback bound existed.
