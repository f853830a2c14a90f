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

All six crossings ran with ``make crossings`` on the commit whose function benches keep the 100 ps step
with trtol 14 (2026-12-24; read bench in its four-cycle plan, whole-macro decks started without an
operating point), with the extracted column in every column position of the pattern and read benches and the
one-cell bench on the schematic cell. Every function and access-time row that these benches feed was met at
every crossing, and the target ended with no missed row.

==============  ====  ===========  ========  =========  ==========  =======  =======  ========
crossing        mode  pattern      taa (ns)  bl swing   settled     hold     high QB  double
                      wrong bits             (mV)       low Q (V)   (nA)     dip (V)  strike
                                                                                      (ns)
==============  ====  ===========  ========  =========  ==========  =======  =======  ========
ss_cold_high    slow  0            1.50      680        0.125       0.021    1.13     0.49
ss_cold_high    fast  0            1.47      620
ff_hot_low      slow  0            2.28      406        0.017       9.10     0.61     1.47
ff_wcs          slow  0            1.63      556        0.021       0.379    0.88     0.61
ff_wcs          fast  0            1.59      510
ss_bcs          slow  0            2.50      487        0.029       0.014    0.81     1.55
ss_bcs          fast  0            2.44      440
sf_hot_low      slow  0            3.02      381        0.013       3.13     0.58     1.82
fs_cold_low     slow  0            3.69      461        0.081       0.015    0.43     2.99
==============  ====  ===========  ========  =========  ==========  =======  =======  ========

The cell columns come from the one-cell bench at the crossing's supply and temperature (settled low Q,
hold current of one cell, the lowest level of a high QB struck with 20 fC, and the recovery of a 20 fC
double strike on S0 and S1 to the band). The access times stand far inside 5 ns (fast) and 12 ns, and
8 ns at -40 C (slow).

The tightest case is the strike at the high QB at fs, 0.90 V, -40 C: QB falls to 0.43 V, just under half
the supply, and is back at the rail 0.56 ns later. No row of the specification judges that dip; the
design review's case on the P2 and P3 sizes (finding 3) saw 0.51 V at ss, 0.90 V, -40 C. The double strike
there takes 2.99 ns against the 4 ns of ``dnu_recovery_low``. ss_cold_high, which lost every write with
the lengthened wordline driver, now writes and reads in both modes.

Earlier run
  The first ``make crossings`` ran only ss_cold_high, on the design with the wordline driver PMOS at
  2/0.3 um, and stopped there: the pattern bench lost both written words in both modes (32 wrong bits), the
  loss that the whole sign-off run then showed at every corner (Design failures, "Writes lost on the drawn
  wordline"). The target now runs every crossing and lists those with a missed row at the end.
