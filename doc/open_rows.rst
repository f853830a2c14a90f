Rows not met
============

These rows of the specification are missed by the schematic and stand in ``signoff/pending``. Each figure
names the run that made it. Every run here simulated the schematic with estimated wire loads.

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
  analysis and three attempts.

``dnu_recovery``, ``dnu_recovery_low``
  The upset bench on the adopted cell (``signoff sim signoff/athrix.toml upset --corner CORNER -j 2``) gives
  1.06 ns at tt, 1.08 V, 2.29 ns at tt, 0.90 V, 0.45 to 2.13 ns at ff_hot and fs_hot, and 1.24 ns and
  2.46 ns at sf_cold, 1.08 and 0.90 V. At ss_cold it gives 2.39 ns at 1.08 V and 10 ns at 0.90 V. The
  settled low Q at ss_cold is 0.1075 V against the 0.108 V band at 1.08 V and 0.0925 V against 0.090 V at
  0.90 V, and after the strike S0 returns slowly through P1. The one-cell study records the three attempts
  on the cold hold level, which at -40 C is set by the gate current of P3 and P1 into the low Q.

Standby current
---------------

``standby`` is 9.58 uA at ff_hot against 5 uA in the whole sign-off run (every word written, clock
stopped, average from 10 to 20 ns after the last edge). An earlier run of the same bench, with the
control that still held its registers through multiplexers, gave 10.3 uA. A split of the
supply by block, with the earlier control,, from the operating point at ff_hot with every cell held by ``.ic`` and the control in
reset, gave 7.7 uA in all:

==========================  ========
block                       uA
==========================  ========
cells, through VDD          0.57
precharge (bitline leakage  1.83
into the cells)
row decoder                 1.46
control                     1.63
sense amplifiers            1.32
replica timer and column    0.82
write drivers               0.07
==========================  ========

Three changes were tried on that split, one at a time. The wordline driver PMOS at 2/0.3 um in place of
4.5/0.15 and 5.5/0.15 um cut the decoder to 0.45 uA and the total to 6.6 uA. The sense amplifier tail at
4/0.3 um and the four access devices of the cell at 0.2 um length both raised the total (9.8 and
9.7 uA), because their operating points settled elsewhere. None was adopted, since the access time and
the function were not rerun with them. The control (23 kit flops) and the bitline leakage into the cells
are the next levers.

Read energy
-----------

``read_energy`` is 4.34 pJ against 4 pJ in the whole sign-off run (the second of two reads, every DOUT
toggling). The bitlines swing by about 0.9 V instead of the 100 mV of the
budget, because the wordline stays open about 0.7 ns after the detector trips, through the gates from
det to WLEN and the decode path back to the wordline. That costs about 0.86 pJ where the budget has
0.2 pJ. A wordline that closes within 0.2 ns of the detector, for example by one AOI gate from det to
WLEN, is the first lever.
