Rows not met
============

These rows of the specification are missed and stand in ``signoff/pending``. Each figure names the run
that made it. The attempts below were made on the schematic with estimated wire loads; the sections "On the
extracted column" give the figures of the adopted design with the drawn column in every column position.

Recovery after a strike
-----------------------

``snu_recovery``, ``snu_recovery_low``
  The sign-off run of 466bfd2 gives 2.09 ns at ff_hot, 1.32 V, 3.01 ns at ff_hot, 1.08 V, 4.24 ns at
  ff_hot, 0.90 V, 8.01 ns at fs_hot, 1.32 V and 10 ns, the window, at every other corner and supply.
  On the first drawn tile the upset bench (``signoff run``, whole, and ``signoff sim ... upset``) gave
  10 ns at every corner and supply where the figure was measured. On the adopted cell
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
  Both rows are met. On the first drawn tile the upset bench gave 2.79 ns at ss_cold, 1.08 V and 4.43 to
  10 ns at 0.90 V, because every storage node ran on a lane across the tile. On the redrawn tile the cell of
  "Double-node attempt 3" gave 2.12 ns at ss_cold, 1.08 V (three records, "Double-node attempt 1" to
  "attempt 3"). With N3 and N6 at 0.4 um and P1 and P4 at 0.5 um the sign-off run of 466bfd2 gives 0.36 to
  1.62 ns from 1.08 V up and 1.21 to 3.55 ns at 0.90 V, the longest at ss_cold (Design failures, "Wider
  N3 slowed the cold double strike").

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
  Attempts 1 and 2 with the read stop of "read_energy, attempt 3: a read stop from a second detector",
  whose second detector on RBL adds 0.08 uA to the timer.

On the extracted column
  With the extracted column in every column position and the wordline driver PMOS back at 4.5/0.15 and
  5.5/0.15 um for the drawn wordline (Design failures, "Writes lost on the drawn wordline"), the bench
  gives 9.11 uA at ff_hot (``signoff sim signoff/athrix.toml standby --corner ff_hot``, on the commit where
  the standby bench holds every word): cells 2.33, precharge 1.58, decoder 1.46, control 1.74, sense
  amplifiers 1.03, timer 0.89 and write drivers 0.07 uA, the first agreeing window again 20 to 30 ns
  after the last edge. The decoder's share of attempt 1 is lost, and the drawn bitlines leak a little more
  into the precharge supply.

  With the sense amplifier sized from the split floor and the DIN registers behind two clock gates, the
  sign-off run of 298c01d gives 8.85 uA: cells 2.33, control 1.88, precharge 1.58, decoder 1.46, timer 0.89
  (replica wordline 0.19, detector and logic 0.16, SAE 0.16, RBL 0.15, PRE_N 0.15, stop line 0.08), sense
  amplifiers 0.63 and write drivers 0.07 uA. The smaller amplifier leaks 0.40 uA less and the two gates
  add 0.14 uA to the control.

  On the redrawn tile the bench gives 9.06 uA with the earlier cell (cells 2.57 uA), and 11.99 uA with the
  adopted cell, whose P2 and P3 at 1/0.13 um keep a single strike from flipping it at ss_cold, 0.90 V:
  cells 5.70, control 1.88, decoder 1.46, precharge 1.35, timer 0.89, sense amplifiers 0.63 and write
  drivers 0.07 uA (``signoff sim signoff/athrix.toml standby --corner ff_hot``, records "Double-node
  attempt 2" and "attempt 3"). The shorter P2 and P3 double the cells' share.

  With N3 and N6 at 0.4 um and P1 and P4 at 0.5 um, which keep a strike at the low Q or QB from flipping
  the cell at 125 C, the sign-off run of 466bfd2 gives 12.55 uA: cells 6.25, control 1.88, decoder 1.46,
  precharge 1.35, timer 0.90, sense amplifiers 0.63 and write drivers 0.07 uA. Of the 0.55 uA added,
  0.47 uA comes with N3 and N6 alone (standby bench at ff_hot on the extracted column with the devices
  resized in its netlist), whose off current draws the forward-biased source junction of P5 or P6 when
  its node is high.

Only PMOS were lengthened, because in the kit's ff model at 125 C an off sg13_lv NMOS leaks more at a
longer length (Design failures, "Longer NMOS leaks more").

The remaining levers lie outside the periphery. The control (23 kit flops, before its clock gates) drew 1.74 uA and the cells
2.35 uA, and the bitline leakage into the cells is most of the 1.42 uA of the precharge supply. Even with
the decoder, sense amplifiers and timer at zero the macro would draw about 5.6 uA. Narrower write access
devices (attempt 3) cut the bitline leakage by only 0.18 to 0.22 uA on the extracted column, so the row is
out of reach for this cell and control after three attempts, and it stays pending with its best figure.

Records of the rows out of reach
--------------------------------

The locked limits name three records for each of ``snu_recovery``, ``snu_recovery_low`` and ``standby``,
the records cited above. The spec check on those three rows alone (``signoff run signoff/athrix.toml --only
spec --items 's*n*'`` on a copy of e20ddf9 with the records) prints each row as unmet, open under its
pending row and "recorded as out of reach", with no error. They stand in ``signoff/pending``.

The read energy row is met since the sense amplifier was sized from the replica's split floor and the DIN
registers took a gated clock. Its five attempts stand in their own records, from "read_energy, attempt 1:
replica taps and a one-gate WLEN" to "read_energy, attempt 5: DIN registers on a gated clock, smaller
output latch".
