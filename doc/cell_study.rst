One-cell study
==============

The HRLP16T cell alone was simulated with the ``cell`` bench (``benches/cell.sp``), which writes 0 into two
cells, holds them for 2 us and then strikes the low Q of one and the high QB of the other with 20 fC
(ta = 200 ps, tb = 50 ps). The settled hold level comes from the operating point with the stored state as
``.nodeset``, which ngspice honoured in this one-cell deck. Every figure below comes from the schematic
(``signoff sim signoff/athrix.toml cell --corner CORNER``, gear, reltol = 1e-4, sparse solver). A recovery
time of "none" means that Q was still outside the band at the end of the 20 ns window.

The band is 0.1 VDD around the stored value's rail, as the specification words it. "Pre-strike" is the
time for every node to return within 0.1 VDD of its level just before the strike, which the datasheet
reports beside the binding figure.

Baseline
--------

Sizes as first drawn: P1, P4 0.3/0.13, P2, P3 0.6/0.13, P5, P6 0.6/0.13 with their n-well on VDD,
N1, N2, N4, N5 0.8/0.13, N3, N6 0.6/0.13, N7, N9 0.5/0.13, N8, N10 0.3/0.13 (W/L in um).

========  ==========  ==========  ==========  ===========  ============  ==============
corner    settled Q   Q after     Q at 2 us   Q peak       band          pre-strike
          (op, V)     write (V)   hold (V)    (V)          recovery      recovery
========  ==========  ==========  ==========  ===========  ============  ==============
tt        0.197       -0.098      -0.034      0.977        none          none
ss_cold   0.267       -0.090      -0.088      1.024        none          none
ff_hot    0.215       -0.041      0.215       0.904        none          2.85 ns
========  ==========  ==========  ==========  ===========  ============  ==============

The settled level of the low Q lies outside the 0.1 VDD band at every corner (0.12, 0.108 and 0.132 V).
After the write the node is kicked below VSS by the falling WLQ and drifts up by leakage. At ff_hot it
reaches the settled level within 2 us, at tt and ss_cold it does not. After the strike Q stays near
0.36 V (tt) and 0.48 V (ss_cold) at the end of the window, as the plan's bound predicts.

Attempts on the recovery band
-----------------------------

Each attempt changes the baseline netlist as stated and reruns the same bench.

1. P5 and P6 widened to 2 um at minimum length.

   ========  =========  ============  ==============  =========
   corner    settled Q  band          pre-strike      Q at end
   ========  =========  ============  ==============  =========
   tt        0.168      none          none            0.335
   ss_cold   0.243      none          none            0.453
   ff_hot    0.175      none          2.23 ns         0.195
   ========  =========  ============  ==============  =========

2. P5 and P6 in their own n-well tied to their sources (bulk on Q and QB), 0.6/0.13.

   ========  =========  ============  ==============  =========
   corner    settled Q  band          pre-strike      Q at end
   ========  =========  ============  ==============  =========
   tt        0.061      none          none            0.258
   ss_cold   0.164      none          none            0.410
   ff_hot    0.063      6.69 ns       3.07 ns         0.082
   ========  =========  ============  ==============  =========

3. P2, P3, N2, N3, N7 and N9 lengthened to 0.3 um against leakage.

   ========  =========  ============  ==============  =========
   corner    settled Q  band          pre-strike      Q at end
   ========  =========  ============  ==============  =========
   tt        0.176      none          none            0.375
   ss_cold   0.276      none          none            0.488
   ff_hot    0.156      none          6.4 ns          0.224
   ========  =========  ============  ==============  =========

All three together gave a settled Q of 0.034, 0.147 and 0.031 V and a band recovery of 4.88 ns at
ff_hot only, with Q at 0.229 and 0.382 V at the end of the window at tt and ss_cold.

The own n-well is the only change that brings the settled level inside the band at tt and ff_hot, because
it removes the body effect that sets where P5 stops conducting. None of the attempts reaches the band
within 2 ns, or 4 ns at 0.90 V. After a strike the low Q returns quickly to about one PMOS threshold and
then only by subthreshold current, so the rows snu_recovery, snu_recovery_low, dnu_recovery and
dnu_recovery_low are expected out of reach for any sizing of this topology and stay pending with their
best figures.

Adopted sizes
-------------

The cell keeps the own n-well of P5 and P6 (1/0.2 um), and the devices that need no strength are
lengthened against leakage: P1, P4 0.3/0.3, P2, P3 1/0.25. P2 and P3 were first tried at 0.6/0.25, and
a 20 fC strike pulling the high QB low at ss, 0.90 V and -40 C then flipped the cell. At 1/0.25 the QB dip
is 0.51 V and the cell recovers in 0.47 ns.

========  =========  ==========  ==============  =========  ======================
corner    settled Q  Q peak      band recovery   Q at end   high QB strike, dip
========  =========  ==========  ==============  =========  ======================
tt        0.057      0.871       none            0.262      0.973 V, 0.32 ns
ss_cold   0.160      0.930       none            0.380      0.835 V, 0.34 ns
ff_hot    0.040      0.796       11.2 ns         0.098      1.098 V, 0.30 ns
ss 0.90   0.140      0.940       none            0.376      0.513 V, 0.47 ns
========  =========  ==========  ==============  =========  ======================

The cell's hold current at ff_hot, from the 1.5 to 1.99 us average of the one-cell transient, is 10.3 nA
(25.5 nA with the baseline sizes), so the 272 array and replica cells draw about 2.8 uA.
