Rows not met
============

These rows of the specification are missed and stand in ``signoff/pending``. Each figure names the run
that made it. The attempts below were made on the schematic with estimated wire loads; the sections "On the
extracted column" give the figures of the adopted design with the drawn column in every column position.

Recovery after a strike
-----------------------

``snu_recovery``, ``snu_recovery_low``
  The upset bench (``signoff run``, whole, and ``signoff sim ... upset``) gave 10 ns, the length of each
  strike's window, at every corner and supply where the figure is measured. On the adopted cell
  ``signoff sim ... upset`` gives 3.70 ns at ff_hot, 1.08 V, 5.33 ns at ff_hot, 0.90 V, and 10 ns at tt,
  ss_cold, sf_cold and fs_hot. The low one of Q and QB is
  lifted to 0.7 to 0.9 V by the strike, returns quickly to about one PMOS threshold and then only by
  subthreshold current through P5 or P6, and is still at 0.29 V 10 ns later at tt, 1.08 V. At 1.32 V the
  figure is not given at all, because a 20 fC strike lifts the low S0 or S1 to 0.128 V only, inside its
  0.132 V band, so the bench cannot show that the strike took place. The one-cell study records the
  analysis and three attempts, each in its own record: "snu_recovery, attempt 1: P5 and P6 widened to
  2 um", "snu_recovery, attempt 2: P5 and P6 in their own n-well" and "snu_recovery, attempt 3: P2, P3,
  N2, N3, N7 and N9 lengthened to 0.3 um". At 0.90 V the records "snu_recovery_low, attempt 1: the first
  adopted cell at 0.90 V", "snu_recovery_low, attempt 2: the adopted cell at 0.90 V" and
  "snu_recovery_low, attempt 3: P5 and P6 at minimum length" give the upset bench at every corner on the
  extracted column.

``dnu_recovery``, ``dnu_recovery_low``
  The upset bench on the adopted cell (``signoff sim signoff/athrix.toml upset --corner CORNER -j 2``) gives
  1.06 ns at tt, 1.08 V, 2.29 ns at tt, 0.90 V, 0.45 to 2.13 ns at ff_hot and fs_hot, and 1.24 ns and
  2.46 ns at sf_cold, 1.08 and 0.90 V. At ss_cold it gives 2.39 ns at 1.08 V and 10 ns at 0.90 V. The
  settled low Q at ss_cold is 0.1075 V against the 0.108 V band at 1.08 V and 0.0925 V against 0.090 V at
  0.90 V, and after the strike S0 returns slowly through P1. The one-cell study records the three attempts
  on the cold hold level, which at -40 C is set by the gate current of P3 and P1 into the low Q.

Standby current
---------------

``standby`` is 7.67 uA at ff_hot against 5 uA (``signoff sim signoff/athrix.toml standby --corner ff_hot``,
schematic). The standby bench feeds each block from its own supply through ``athrix_split``, a second top
level that ``scripts/gen_netlists.py`` writes from the same function as ``athrix`` with one supply port per
block, so the two cannot differ. Its post step averages each supply over 10 ns windows from 10 ns after the
last CLK edge and takes the first window whose total agrees with the window before it within 2 %. A trace
that ends before two windows agree fails the measurement. In every run below the window from 20 to 30 ns
after the last edge was the first to agree.

=====================  =========  =========
block                  first cut  adopted
=====================  =========  =========
cells                  2.61       2.35
precharge              1.36       1.42
row decoder            1.49       0.46
control                1.74       1.74
sense amplifiers       1.37       0.82
replica timer, column  0.81       0.80
write drivers          0.07       0.07
total (``idd_ua``)     9.45       7.67
=====================  =========  =========

Both columns come from the command above, run on the netlist of each stage. The first cut gives 9.45 uA
in place of the 9.58 uA of the whole sign-off run, which averaged from 9.5 to 19.5 ns after the last edge.
The precharge supply carries the leakage of the bitlines into the cells and the write drivers. The cells
draw 2.4 to 2.6 uA in the transient, where the earlier split at the operating point gave 0.57 uA, and this
is most of the current that the operating point missed.

Attempts
  Three attempts stand in their own records, with their runs and figures: "standby, attempt 1: wordline
  driver PMOS at 2/0.3 um", "standby, attempt 2: sense-amplifier latch and DOUT PMOS at 0.2 um" and
  "standby, attempt 3: write access devices N7 and N9 at 0.3 um". The first two were adopted, and the
  third was not kept. Its record also gives its rerun: the write it lost at 0.90 V was lost by its commit
  unchanged as well, and on the current design it writes at ss_cold and sf_cold, 0.90 V and gives 8.90 uA.

Adopted
  Attempts 1 and 2 with attempt 3 of the read energy, whose second detector on RBL adds 0.08 uA to the
  timer.

On the extracted column
  With the extracted column in every column position and the wordline driver PMOS back at 4.5/0.15 and
  5.5/0.15 um for the drawn wordline (Design failures, "Writes lost on the drawn wordline"), the bench
  gives 9.11 uA at ff_hot (``signoff sim signoff/athrix.toml standby --corner ff_hot``, on the commit where
  the standby bench holds every word): cells 2.33, precharge 1.58, decoder 1.46, control 1.74, sense
  amplifiers 1.03, timer 0.89 and write drivers 0.07 uA, the first agreeing window again 20 to 30 ns
  after the last edge. The decoder's share of attempt 1 is lost, and the drawn bitlines leak a little more
  into the precharge supply.

Only PMOS were lengthened, because in the kit's ff model at 125 C an off sg13_lv NMOS leaks more at a
longer length (Design failures, "Longer NMOS leaks more").

The remaining levers lie outside the periphery. The control (23 kit flops) draws 1.74 uA and the cells
2.35 uA, and the bitline leakage into the cells is most of the 1.42 uA of the precharge supply. Even with
the decoder, sense amplifiers and timer at zero the macro would draw about 5.6 uA. Narrower write access
devices (attempt 3) cut the bitline leakage by only 0.18 to 0.22 uA on the extracted column, so the row is
out of reach for this cell and control after three attempts, and it stays pending with its best figure.

Read energy
-----------

``read_energy`` is 4.32 pJ at tt against 4 pJ (``signoff sim signoff/athrix.toml energy --corner tt --at
speed=1``, schematic). The energy bench uses ``athrix_split`` as the standby bench does and gives the energy
of each block over the measured read cycle, and ``read_pj`` is their sum.

=====================  ===========  =========  =========
block                  attempt 1    attempt 3  adopted
                       and SA
=====================  ===========  =========  =========
precharge (bitlines)   0.49         0.24       0.24
row decoder            0.16         0.19       0.19
control                1.11         1.11       1.11
sense amplifiers       1.65         1.71       1.75
replica timer, column  0.83         0.94       0.94
write drivers          0.07         0.07       0.07
total (``read_pj``)    4.32         4.28       4.32
=====================  ===========  =========  =========

The first column is attempt 1 of the read energy with attempts 1 and 2 of the standby current. The second
is attempt 3 with a sense amplifier whose latch and DOUT PMOS were 1.5/0.3 and 3/0.3 um, sizes that
were not kept. The cells
draw under 1 fJ.

Attempt 1
  The replica taps eight cells in the slow mode and all sixteen in the fast mode, in place of two and
  four. The tap switch MNTAP went from 4 to 8 um and the detector PMOS MPDET from 2 to 3 um. WLEN now comes
  from one a21oi_2 gate of det, the read qualifier and the end of the cycle, in place of a NAND2, a NAND3
  and an inverter. In the split bench (``signoff sim signoff/athrix.toml split --corner ss_cold --samples
  3``, each mode at its supply) the split fell from 550 to 588 mV to 340 to 367 mV in the fast mode and was
  264 to 308 mV in the slow mode. The wordline still fell 0.58 ns after det at ss_cold, 1.08 V. With the
  wordline driver of standby attempt 1 the macro took 4.29 pJ, and the read bench at ss_cold, 1.08 V gave
  2.42 ns and a bitline swing of 694 mV.

Attempt 2
  On top of attempt 1, the devices that pull the wordline down were doubled (predecoder EN PMOS and output
  NMOS, row NAND PMOS, WLS driver NMOS). In the split bench at ss_cold, 1.08 V the wordline fell 0.52 ns
  after det, but it rose 0.22 ns later, and the split was 327 to 354 mV. It was dropped without a whole
  macro run.

Attempt 3 (adopted)
  On top of attempt 1, a second detector on RBL (a NOR of RBL and WE_Q, MPSTOPW, MPSTOPR, MNSTOPR and
  MNSTOPW in ``replica_timer``) drives a stop line to a 1.5 um NMOS on WLS in every row driver. On a read
  the wordline falls 0.17 ns after det at tt, 1.2 V, before SAE, and 0.29 ns after det at ss_cold, 1.08 V,
  where the decode path alone took 0.58 ns. The replica row keeps its stop input at VSS, so RBL is never
  left floating near the detector threshold. The bitline energy halved, but the stop line, the short
  overlap of the stop NMOS with the driver PMOS and the sense amplifiers, which resolve a smaller split,
  took the same amount back.

The adopted design was checked as follows, all on the schematic. The offset sigma is 9.38 mV at tt,
1.08 V over 30 samples (``sa_offset --corner tt --samples 30 --at vdd=1.08``), against 9.4 mV in the whole
sign-off run, and the split is given in units of it.

===================================  ====================================  ==========================================
check                                figure                                command (``signoff sim signoff/athrix.toml``)
===================================  ====================================  ==========================================
split, fast mode, ss_cold, 1.08 V    239 mV mean less 3 sigma, 25 offset   ``split --corner ss_cold --samples 20
                                     sigma                                 --at speed=1 --at vdd=1.08``
split, slow mode, ss_cold, 0.90 V    213 mV mean less 3 sigma, 23 offset   ``split --corner ss_cold --samples 20
                                     sigma                                 --at speed=0 --at vdd=0.9``
access, fast mode, 1.08 V            2.49 ns at ss_cold, 2.50 ns at ss,    ``read --corner ss_cold --at speed=1
                                     125 C                                 --at vdd=1.08``
access, slow mode, 0.90 V            4.90 ns at ss_cold, 4.11 ns at ss,    ``read --corner ss_cold --at speed=0
                                     125 C                                 --at vdd=0.9``
bitline swing (``bl_swing_mv``)      460 and 432 mV fast, 399 and 398 mV   the same read runs
                                     slow
function, pattern bench              0 wrong bits at ss_cold and ff_hot,   ``pattern --corner ss_cold`` and
                                     fast mode at the corner supply and    ``--corner ff_hot``, each with
                                     slow mode at 0.90 and 1.32 V          ``--at speed=1`` or ``--at speed=0
                                                                           --at vdd=0.9`` (and ``1.32``)
===================================  ====================================  ==========================================

The fast-mode split stays above its budget of 100 to 200 mV, because det reaches SAE through two gates
that take about 0.26 ns at ss_cold, during which the cells keep discharging the bitline. The slow-mode
split lies inside its budget of 150 to 300 mV.

The bitlines are now within their 0.3 pJ budget. The control (1.11 pJ) and the sense amplifiers (1.75 pJ)
hold most of the rest. Gating the clock of the DIN and WE registers on reads, the first energy lever of the
design review, lies in the control. The sense amplifier's internal capacitors and its wide input pair were
sized for its offset and were not changed.

On the extracted column
  In ``signoff run signoff/athrix.toml`` with the extracted column in every column position (working copy
  of the commit where the energy bench holds every word and reads rows 0 and 1), the read takes 4.84 pJ
  at tt: sense amplifiers 1.74, control 1.11, replica timer and column 1.11, precharge 0.43, decoder 0.37,
  write drivers 0.07 and cells 0.02 pJ. The drawn bitlines (35.7 and 40.6 fF of wire against the estimated
  load) raise the precharge share from 0.24 to 0.43 pJ, and the timer takes 0.17 pJ more. The read bench
  of the same run gives a bitline swing of 473 mV at tt, 1.08 V, fast mode, and 444 to 501 mV at the other
  corners in that mode.

Out-of-reach records
  The locked limits name three records for each of ``snu_recovery``, ``snu_recovery_low`` and ``standby``,
  the records cited above. The spec check on those three rows alone (``signoff run signoff/athrix.toml
  --only spec --items 's*n*'`` on a copy of e20ddf9 with the records) prints each row as unmet, open under
  its pending row and "recorded as out of reach", with no error. They stand in ``signoff/pending``.
