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

Only ss_cold_high has been run, on the design with the wordline driver PMOS at 2/0.3 um and the
extracted column (``make crossings``, stopped after the first crossing). The one-cell bench held and
recovered there (settled low Q 0.125 V, double strike 0.49 ns, high QB dip to 1.13 V). The pattern bench
lost both written words in both modes (32 wrong bits) and the read bench read wrong data, because WLQ rose
too slowly on the drawn wordline to write before the replica closed the cycle. The same loss then showed at
every locked corner in the whole sign-off run, and the driver PMOS went back to 4.5/0.15 and 5.5/0.15 um
(Design failures, "Writes lost on the drawn wordline"). With that driver the pattern bench writes and
reads without error at ss_cold and 1.32 V in the slow mode, which is this crossing's process, supply,
temperature and wires.

The other five crossings, and ss_cold_high on the mended driver, are not run yet, and the item stands in
``signoff/pending``.
