One-cell study
==============

The HRLP16T cell alone is simulated with the ``cell`` bench (``benches/cell.sp``), run as
``signoff sim signoff/athrix.toml cell --corner CORNER`` and, for the low supply, with ``--at vdd=0.9``
(``make cell-study`` runs tt, ss_cold, ff_hot and ss_cold at 0.90 V). Every figure in this study comes from
the schematic. A recovery time of "none" means that a node was still outside its band at the end of the
20 ns window.

The sections up to the first adopted sizes were made with the first version of the bench. It wrote 0 into
two cells, held them for 2 us and then struck the low Q of one and the high QB of the other with 20 fC
(ta = 200 ps, tb = 50 ps). The settled hold level came from an operating point with the stored state as
``.nodeset``. At tt and ss_cold the written Q had not yet drifted up to that level when the strikes came.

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

Each attempt changes the baseline netlist as stated and reruns the same bench. Each has its own record,
with its change, its run and its figures:

1. P5 and P6 widened to 2 um at minimum length: "snu_recovery, attempt 1: P5 and P6 widened to 2 um".

2. P5 and P6 in their own n-well tied to their sources (bulk on Q and QB), 0.6/0.13: "snu_recovery,
   attempt 2: P5 and P6 in their own n-well".

3. P2, P3, N2, N3, N7 and N9 lengthened to 0.3 um against leakage: "snu_recovery, attempt 3: P2, P3, N2,
   N3, N7 and N9 lengthened to 0.3 um".

All three together gave a settled Q of 0.034, 0.147 and 0.031 V and a band recovery of 4.88 ns at
ff_hot only, with Q at 0.229 and 0.382 V at the end of the window at tt and ss_cold.

The own n-well is the only change that brings the settled level inside the band at tt and ff_hot, because it
removes the body effect that sets where P5 stops conducting. None of the attempts reaches the band within 2
ns. They did not run at 0.90 V (design review, finding 28): the upset bench at 0.90 V, at every corner on
the extracted column, stands in the records "snu_recovery_low, attempt 1: the first adopted cell at 0.90 V",
"snu_recovery_low, attempt 2: the adopted cell at 0.90 V" and "snu_recovery_low, attempt 3: P5 and P6 at
minimum length", and none of them reaches the band within 4 ns. After a strike the low Q returns quickly to
about one PMOS threshold and then only by subthreshold current, so the rows snu_recovery, snu_recovery_low,
dnu_recovery and dnu_recovery_low are expected out of reach for any sizing of this topology and stay pending
with their best figures.

First adopted sizes
-------------------

The cell kept the own n-well of P5 and P6 (1/0.2 um), and the devices that need no strength are
were lengthened against leakage: P1, P4 0.3/0.3, P2, P3 1/0.25. P2 and P3 were first tried at 0.6/0.25, and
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

The cell's hold current at ff_hot, from the 1.5 to 1.99 us average of the one-cell transient, was 10.3 nA
(25.5 nA with the baseline sizes). These sizes were replaced as described in the next section.

Cold hold level
---------------

The double-node rows were met at tt, ff_hot and fs_hot but missed at -40 C, where the settled level of the
low Q (0.160 V at ss_cold, 1.08 V) lay outside the 0.108 V band before the strike. Three attempts were
made to lower it, and the best one was adopted.

Bench
~~~~~

The second version of the ``cell`` bench holds three cells from the operating point. QB, S0 and S1 are set
by ``.ic`` and Q is left free, so every struck cell starts at its settled hold level, as in the upset bench.
After 2 us the three cells are struck with 20 fC toward the opposite rail: one at the low Q, one at the
high QB and one at S0 and S1 together. A fourth cell holding 1 is written to 0 at the start through N7 and
N9. The held cells have their own supply, and the hold current a cell is its average from 1.5 to 1.99 us
divided by three. The double-strike recovery is the time from the strike start to the last crossing of a
band edge by Q, QB, S0 or S1, and it is "none" when a node is outside its band at the end of the window.
The deck sets abstol to 1e-15 A, because the currents that set a low Q at -40 C are a few pA or less.

The figures are the settled Q (``q_settled``), the double-strike recovery (``dnu_ns``), Q at the end of the
window after the double strike (``dq_end``), and the dip of the high QB with its return into the band
(``qb_dip``, ``qb_return_ns``). The hold current (``hold_na``) is given at ff_hot only.
Every table of this section comes from ``signoff sim signoff/athrix.toml cell --corner CORNER`` at tt,
ss_cold and ff_hot and from ``--corner ss_cold --at vdd=0.9`` for the rows marked ss 0.90, on the
schematic, with the configuration's gear integration, reltol = 1e-3 and KLU.

With the first adopted sizes this bench gives the following. Started from its settled level, the cell
flips under the QB strike at ss_cold and 0.90 V (QB falls to -0.58 V and Q rises to 0.90 V), although it
held when struck right after a write.

========  =========  ==========  =========  ======================  =========
corner    settled Q  double      Q at end   high QB strike          hold
          (V)        strike      (V)        (dip, return)           (nA)
========  =========  ==========  =========  ======================  =========
tt        0.057      1.18 ns     0.099      0.947 V, 0.33 ns
ss_cold   0.160      none        0.192      0.665 V, 0.45 ns
ff_hot    0.040      0.72 ns     0.060      1.098 V, 0.29 ns        10.3
ss 0.90   0.140      none        0.164      flips
========  =========  ==========  =========  ======================  =========

Where the leakage comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``cell_leakage`` deck holds Q at 0.1 VDD with the other nodes at their stored rails and measures the
current of every device terminal on Q (``signoff sim signoff/athrix.toml cell_leakage --corner ss_cold``,
first adopted sizes). At ss, 1.08 V and -40 C the gate current of P3, which is on with its gate at Q,
is 2.42 pA into Q, and that of P1 is 0.67 pA. The off current of P2 is 0.096 pA, N1's gate brings
0.047 pA and N7 0.001 pA. P5 sinks only 0.39 pA at that level, so Q settles higher. At -40 C the
gate tunnelling current of the two PMOS gated by Q, not the off current of P2, sets the hold level. It
grows with gate area, so a longer P2 and P3 raise the level.

Attempt A, longer P2 and P3
~~~~~~~~~~~~~~~~~~~~~~~~~~~

P2 and P3 were lengthened to 0.5 um and more, with N3 left at 0.6/0.13, and widened until the QB strike at
ss_cold and 0.90 V recovered. Every other device kept its first adopted size. The settled Q at ss_cold,
1.08 V, rises with every step in length or width.

=========  =========  ======================  =========
P2, P3     settled Q  high QB strike,         hold
W/L (um)   ss_cold    ss 0.90 (dip, return)   ff_hot
=========  =========  ======================  =========
1/0.5      0.171      flips                   8.9
1.5/0.5    0.180      flips                   9.7
2/0.5      0.186      0.364 V, 0.72 ns        10.5
3/0.5      0.196      0.553 V, 0.55 ns        12.1
2/0.8      0.196      0.288 V, 1.13 ns        9.9
3/0.8      0.205      0.454 V, 0.77 ns        11.3
3/1        0.210      0.431 V, 0.94 ns        11.1
4/1        0.217      0.548 V, 0.80 ns        12.4
=========  =========  ======================  =========

At 4/1 the write of a 1 to 0 fails at ss_cold and 0.90 V, because N7 no longer overpowers P2. The
narrowest sizing that holds the QB strike at 0.5 um, 2/0.5, gives:

========  =========  ==========  =========
corner    settled Q  double      Q at end
                     strike
========  =========  ==========  =========
tt        0.082      1.04 ns     0.102
ss_cold   0.186      none        0.202
ff_hot    0.041      0.68 ns     0.054
ss 0.90   0.166      none        0.178
========  =========  ==========  =========

Attempt B, other leakage into Q
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each change below was made alone on the first adopted sizes.

=================================  =========  =========  ==========  =========  =========
change                             settled Q  settled Q  double      QB strike  hold
                                   tt         ss_cold    strike tt   ss 0.90    ff_hot
=================================  =========  =========  ==========  =========  =========
N7, N9 0.3/0.13                    0.057      0.160      1.18 ns     flips      10.3
N7, N9 0.5/0.3                     0.061      0.160      1.18 ns     flips      10.5
P1, P4 0.15/0.13                   0.054      0.155      0.96 ns     flips      12.1
n-well of P5, P6 on q_foot         0.049      0.135      0.82 ns     flips      14.1
n-well of P5, P6 on their gates    0.049      0.135      0.88 ns     flips      10.3
=================================  =========  =========  ==========  =========  =========

N7 and N9 carry about 1 fA into Q and change nothing. With its n-well on q_foot, which is near 0 V while
Q is low, P5 gets a forward body bias of the Q level and sinks several times more current. The well
on q_foot also draws current when its node is high. The source junction of P6 is then forward biased into
the floating well, whose diode current and the collector current of the vertical PNP are set by the off
current of N6. With the wells on S1 and S0 the hold current stays at 10.3 nA, but a double strike that
drives S0 below ground forward biases the source of P6 into its well and pulls QB down. With P5 and P6 at
4/0.2 um and P2 and P3 at 1/0.2 um the cell flipped that way at ss_cold and 0.90 V (Q ended at 0.90 V),
so this well connection was dropped. None of these changes brings the settled Q at ss_cold inside the band, and none holds the QB
strike at 0.90 V.

Attempt C, combination
~~~~~~~~~~~~~~~~~~~~~~

The combination keeps the wells on q_foot and qb_foot, widens P5 and P6 against the gate current of P3,
and shrinks the gate area of P3. N3 and N6 are narrowed to 0.2 um to cut the well current when the node
is high. The sizes are P1, P4 0.4/0.2, P2, P3 1/0.2, P5, P6 4/0.2 with the n-well on q_foot and qb_foot,
and N3, N6 0.2/0.13. N1, N2, N4, N5, N7, N8, N9 and N10 keep their sizes.

========  =========  ==========  =========  ======================  =========
corner    settled Q  double      Q at end   high QB strike          hold
          (V)        strike      (V)        (dip, return)           (nA)
========  =========  ==========  =========  ======================  =========
tt        0.0272     0.52 ns     0.024      1.002 V, 0.28 ns
ss_cold   0.1075     2.39 ns     0.094      0.783 V, 0.39 ns
ff_hot    0.0195     0.45 ns     0.020      1.149 V, 0.22 ns        11.0
ss 0.90   0.0925     none        0.100      0.366 V, 0.64 ns
========  =========  ==========  =========  ======================  =========

The written cell reaches -0.05 V at ss_cold and -0.04 V at ss_cold, 0.90 V. At Q = 0.108 V the gate
current of P3 is 2.05 pA and that of P1 0.68 pA, and P5 now sinks 2.95 pA (``cell_leakage`` at ss_cold).

The wide gates of P5 and P6 load S1 and S0, so after a double strike S0 returns more slowly through P1.
With P1 and P4 at 0.3/0.2 the settled Q at ss_cold was 0.106 V and the double strike took 3.15 ns there.
In the upset bench the 40 fC double strike then took 2.11 ns at tt and 2.07 ns at fs_hot (1.08 V) and
10 ns at fs_hot and sf_cold (0.90 V). Widening P1 and P4 to 0.4 um costs 1.6 mV of cold hold level and
0.4 nA of hold current and brings those figures back within their limits except at sf_cold, 0.90 V. P5
and P6 at 5 um gave 0.103 V at ss_cold and 0.088 V at ss_cold, 0.90 V, but the 20 fC double strike at
sf_cold, 0.90 V no longer recovered within the window.

Adopted sizes
~~~~~~~~~~~~~

Attempt C is adopted in the schematic. Its hold current at ff_hot is 11.0 nA against 10.3 nA, so the 272
array and replica cells draw about 3.0 uA. The upset bench gives the following with the first adopted
sizes (earlier) and with attempt C (adopted), from ``signoff sim signoff/athrix.toml upset --corner CORNER
-j 2`` on the schematic. Each corner runs at 0.90, 1.08 and 1.32 V. Figures are in ns, and 10 ns is the
window length.

==================  =======  =======  =======  =======  =======  =======  =======  =======
figure              ss_cold  ss_cold  sf_cold  sf_cold  tt       tt       fs_hot   fs_hot
                    earlier  adopted  earlier  adopted  earlier  adopted  earlier  adopted
==================  =======  =======  =======  =======  =======  =======  =======  =======
dnu_ns, 1.08 V      10       2.39     10       1.24     1.39     1.06     1.45     1.00
dnu40_ns, 1.08 V    10       10       10       1.94     1.53     1.74     1.59     1.68
snu_ns, 1.08 V      10       10       10       10       10       10       10       10
dnu_ns, 0.90 V      10       10       1.98     2.46     1.94     2.29     1.97     2.13
dnu40_ns, 0.90 V    10       10       2.12     10       2.08     2.69     2.12     2.68
snu_ns, 0.90 V      10       10       10       10       10       10       10       10
==================  =======  =======  =======  =======  =======  =======  =======  =======

The settled low Q in the upset bench is 0.1075 V at ss_cold and 0.070 V at sf_cold (1.08 V), and
0.0925 V and 0.056 V at 0.90 V, against 0.160, 0.111, 0.140 and 0.093 V before. At ff_hot the adopted
cell gives 0.62 ns (dnu_ns) and 1.34 ns (dnu40_ns) at 1.08 V and 1.47 and 2.03 ns at 0.90 V. The strikes
at the high Q and QB recover in 0.31 to 0.45 ns at ss_cold and sf_cold.

The write and the read path were checked on the whole macro with the adopted cell, on the schematic. The
pattern bench (``signoff sim signoff/athrix.toml pattern --corner ss_cold --at vdd=0.9 --at speed=0``, and
the same at sf_cold) writes every cell over its opposite value and reads it back with no wrong bit. The
read bench at ss_cold, 0.90 V, slow mode gives an access time of 4.97 ns (4.00 ns at 125 C), and the split
bench at tt gives 510 mV in the fast mode and 470 mV in the slow mode (mean less 3 sigma of 20 samples).

With attempt C the double-node row is met at sf_cold from 1.08 V (1.24 ns) and at 0.90 V (2.46 ns), and at
tt, ff_hot and fs_hot. At ss_cold the settled Q lies 0.5 mV inside the band at 1.08 V and 2.5 mV outside
it at 0.90 V, and the double strike takes 2.39 ns at 1.08 V. None of the three attempts meets the
double-node rows at ss_cold, so dnu_recovery and dnu_recovery_low stay pending there with the figures
above. The 40 fC double strike at ss_cold and at sf_cold, 0.90 V, and every single-node row also stay
pending.

Sizes on the redrawn tile
~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn column was redrawn with each storage node wired within its own devices (the drawn-column
document). On the new tile the storage nodes carry 1.23 to 1.53 fF of wiring in place of 5.1 to 6.8 fF, and
with the sizes above a 20 fC strike at the high Q or QB flipped the cell at ss_cold, 0.90 V. The double-node
rows were then worked on the extracted column rather than on this bench, with three attempts in their own
records ("Double-node attempt 1: P5 and P6 at minimum length", "Double-node attempt 2: P2 with P3 at
0.13 um" and "Double-node attempt 3: P2 and P3 at 0.13 um with P5 and P6 at 0.18 um"). The third was
adopted: P2 and P3 at 1/0.13 um and P5 and P6 at 4/0.18 um, every other size as above. No strike flips the
cell at the five corners and three supplies of the upset bench, the settled low Q at ss_cold is 0.0861 V at 0.90 V and 0.1011 V at 1.08 V (upset bench, extracted
column, in that record), and this bench gives a hold current of 22.55 nA a cell at ff_hot, 1.32 V, against
11.00 nA with P2 and P3 at 0.2 um (schematic, runs of that record).

Sizes against the low-node strike at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With those sizes a 20 fC strike at the low Q or QB flipped the cell with the ss and sf transistors at
0.90 V and 125 C (Design failures, "Strike at the low Q flipped the cell at 125 C"). N3 and N6 went to
0.4/0.13 um and P1 and P4 to 0.5/0.2 um, every other size as above (Design failures, "Wider N3 slowed
the cold double strike"). This bench then gives a hold current of 24.91 nA a cell at ff_hot, 1.32 V,
against 22.55 nA, and a settled low Q of 0.1071 V at ss_cold, 1.08 V and 0.0924 V at ss_cold, 0.90 V
(the four runs of ``make cell-study`` on the cells of 566843e, schematic). On the extracted column the
settled low Q is 0.1030 V and 0.0879 V there (upset bench, sign-off run of 466bfd2).
