Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second reading of the
plan and the specification added three cases. Each row below gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. A run that is not built yet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The low one of Q and QB is pulled down only through P5 or P6, so after a 20 fC strike it returns to
       about a PMOS threshold quickly and then by subthreshold current. Its settled hold level already lies
       outside the 0.1 VDD band.
     - blocks the specification
     - None found. The one-cell study measured the hold level and the strike at tt, ss_cold and ff_hot and
       recorded three attempts, and three more on the cold hold level followed. P5 and P6 now sit in n-wells
       on q_foot and qb_foot, which brings the settled level inside the band at every corner at 1.08 V
       (0.1075 V at ss_cold) but not at ss_cold, 0.90 V. On the redrawn tile, with P2 and P3 at 0.13 um and
       P5 and P6 at 0.18 um, it lies inside the band at ss_cold too (0.0861 V at 0.90 V, 0.1011 V at 1.08
       V). The single-node rows stay pending with their best figures, since the struck low node still
       returns by subthreshold current.
     - ``cell`` bench, recorded in the one-cell study; ``upset`` bench
   * - 2
     - With one wordline a read ties the low Q or QB to a bitline at VDD and leaves it near VDD/2, so P1 and
       P3 lose gate drive and a following strike at QB flips the cell at ss_cold, 0.90 V.
     - blocks the specification
     - Split wordline. WLS opens N8 and N10 on every access, WLQ opens N7 and N9 on writes only, and the row
       driver raises WLQ only when WE_Q is high.
     - ``upset`` bench, strikes right after a read of the struck cell
   * - 3
     - A high Q or QB struck low is held only by P2 or P3. If that device sources less than the 63 uA peak
       the cell flips.
     - blocks the specification
     - P2 and P3 sized from the QB strike at ss, 0.90 V, -40 C. At 0.6/0.25 um the cell flipped, at 1/0.25 um
       QB dips to 0.51 V and recovers in 0.47 ns.
     - ``cell`` bench; ``upset`` bench, Q and QB strikes toward 0
   * - 4
     - Reset cleared only ACT, so the SR latches and input registers start unknown and a read bench can see
       no DOUT edge or one from mid-rail.
     - blocks a locked row
     - RST_N clears every input register, ACT and the sense amplifiers' SR latches, so DOUT is 0 after
       reset. Benches hold RST_N low through the operating point. The read bench reads a word and its
       inverse back to back, and the access measure fails unless DOUT starts at the opposite rail.
     - ``read`` bench; measurement tests; the Icarus reset test of the RTL and the gate netlist (``logic`` bench, logic_reset)
   * - 5
     - The replica wordline came straight from WLEN while a data wordline passes predecoder, NAND2 and
       driver, so RBL started one decode delay early and the split shrank.
     - costs margin
     - The replica wordline is driven by a predecoder and a row driver as for row 0, with the fanout and
       wordline loads of a data row.
     - ``read`` and ``split`` benches print ``wl_skew_ps``
   * - 6
     - A whole checkerboard in one run exceeds the run limit, and the CPU table left out stretch, model and
       fault runs.
     - costs time, fails CI
     - The checkerboard runs as four parts, whole-macro benches set ``minutes``, decks save only what they
       measure, and every bench logs its transistors, time points and CPU seconds.
     - bench logs; CI wall time
   * - 7
     - A strike source of the wrong sign or charge, or on a node that does not exist, lets the recovery
       measure pass a strike that never happened.
     - false pass on binding rows
     - The bench integrates each source, and the measure fails unless the charge is within 5 % with the
       expected sign and the struck node left its band toward the opposite rail.
     - measurement tests: no excursion, reversed excursion, truncated trace, wrong charge
   * - 8
     - The split was judged on nominal devices only, and the offset was never measured at 0.90 V.
     - can hide a miss
     - The split bench runs with mismatch over 20 samples at tt and ss_cold in both modes, and the offset
       bench at 0.90 and 1.08 V.
     - ``split_fast``, ``split_slow``, ``sa_offset_sigma`` and the split goals
   * - 9
     - Slow process at 125 C, the kit's slow timing corner, was never simulated for access time.
     - can hide a miss
     - Access rows also run at slow process and 125 C.
     - ``taa_fast_hot``, ``taa_slow_hot``
   * - 10
     - The standby budget left out the replica cells and the wide P2 and P3.
     - costs margin
     - The replica cells are counted, and the cell's hold current at ff_hot was taken from a one-cell
       transient (25.5 nA at first, 10.3 nA after lengthening P1 to P6, 11.0 nA with the adopted cell).
     - ``cell`` bench; ``standby`` row
   * - 11
     - The kit-cell control overran its delay and energy items.
     - costs margin
     - Budgets updated. Gating the clock of the DIN and WE registers on reads is the first energy lever.
     - ``taa`` rows; ``read_energy``
   * - R1
     - The double-strike row is judged on freshly written cells, whose low Q is still near 0 V, while a
       cell that holds its value for long sits at its settled level.
     - can hide a miss
     - Every strike starts from the settled hold levels of a converged operating point, and the band stays
       referred to the rails.
     - ``upset`` bench
   * - R2
     - No bench overwrites an opposite stored value away from typical, so a cell that cannot be written at
       sf_cold would still pass the pattern rows.
     - can hide a miss
     - Every whole-macro bench starts each written cell latched at the inverse of its first write, and the
       pattern bench checks this before the first write.
     - ``pattern`` bench at every corner
   * - R3
     - DONE low did not show that the bitlines had recharged after a write, so a read of opposite data at
       the earliest allowed edge could start from a leftover difference.
     - can hide a miss
     - A write also empties RBL through a copy of the write driver, so RBL recharges from 0 V through a copy
       of the bitline precharge, and DONE falls only a delay after RBL has passed the detector on its way
       up. The split bench reads opposite data directly after a write at its cycle period.
     - ``split`` bench: the split of those reads, and ``recharge_mv``, the bitlines' distance from VDD when
       DONE falls after each write (under 0.02 mV in the sign-off run)

Review of the revised plan
--------------------------

After the first cut, the revised sections of the plan (upsets, budgets, CPU time, column layout, model and
logic, risks) were read once more with the requirements, the plan and the first cut's netlists and records.
Two of the rows below come from the first cut's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The read bench timed only the reads whose every bit toggles, so the first read, which follows a
       write, was left out. At ss_cold, fast mode, its bits came 2.350 ns after CLK against the 2.337 ns
       printed.
     - can hide a miss
     - Every bit that changes is timed in every read, the first read after reset and the writes too, with
       DOUT taken as 0 after reset.
     - ``read`` bench; measurement test with the slowest edge in the first read
   * - 13
     - At 1.32 V a 20 fC strike lifts a low S0 or S1 by 128 mV only, inside its 132 mV band, so the
       measurement refused the strike and 5 of 10 snu_recovery runs printed nothing.
     - fails a row that is only stiff
     - A strike whose charge checks and that moves its node at least 30 mV toward the opposite rail counts
       as recovered at once for that node.
     - ``upset`` bench; measurement tests
   * - 14
     - The extracted column is flat, so ``xcell0.q`` becomes ``xcell0_q``, and signoff renames only under a
       column instance at the deck's top level. The ``.ic`` lines of the whole-macro decks and the upset
       measurement would then name no node.
     - fails CI
     - One function in the cycle plans spells every cell node name for the drawn column, and the bench
       generator, the hand-written column decks and the measurement code take their names from it. A
       whole-macro pattern run at tt on the first LVS-clean extraction read back without error before
       anything else moved.
     - every whole-macro bench on the extracted column; ``upset`` bench and its tests
   * - 15
     - The operating-point split of the standby current added to 7.7 uA, while the binding transient gave
       10.3 uA with the same control.
     - blocks the specification
     - The standby bench feeds each block from its own supply in the binding transient and averages only
       after two 10 ns windows agree within 2 %. The cells draw 2.4 uA there, not 0.57 uA. The row stays
       open after three attempts (rows not met), at 9.11 uA on the extracted column.
     - ``standby`` bench, per-block currents
   * - 16
     - With only a direction check, a strike table one cell off would print 0 ns for a cell that moved by
       microvolts.
     - can hide a miss
     - A node must move at least 30 mV toward the opposite rail, so a flat trace with the right charge
       fails.
     - measurement tests: flat trace with the right charge, 29 mV and 31 mV excursions
   * - 17
     - The cold hold level lever was already weak, and P2's length was never tried alone.
     - blocks the specification at -40 C
     - Three attempts were recorded in the one-cell study. A longer P2 and P3 raised the level, because gate
       tunnelling of the PMOS gated by Q, not P2's off current, sets it at -40 C. The adopted cell (wide P5
       and P6 in wells on q_foot and qb_foot, small gates on Q) meets the double-node row at sf_cold and
       brings the level at ss_cold to the band's edge, where the row is still missed.
     - ``cell`` and ``cell_leakage`` benches, recorded in the one-cell study; ``upset`` bench
   * - 18
     - The bitline swing can fall no lower than the split at SAE, so an early wordline close alone still
       left about 3.95 pJ.
     - blocks the specification
     - The replica taps sixteen cells in the fast mode and eight in the slow mode, and a read stop from a
       second detector on RBL closes the wordline 0.17 ns after det at tt (schematic). The energy row stood
       open at 4.32 pJ on the schematic and at 4.84 pJ on the extracted column, and is met at 3.35 pJ in
       the sign-off run of 298c01d, after the sense amplifier was sized from the split floor and the DIN
       registers took a gated clock (finding 21), and at 3.17 pJ in that of f9eef13, with the redrawn tile
       and the replica's loads following it.
     - ``energy`` bench; the read bench's ``bl_swing_mv``; split rows with mismatch
   * - 19
     - The CPU budget had no reserve and undercounted the model.
     - fails CI on a 2-core machine
     - ``.ci/run`` prints its CPU time. The whole-macro benches hold the words they only read, start
       without an operating point, and those that judge only wrong bits use a looser truncation-error
       bound and relative tolerance; the offset bench finds each offset by bisection, and the fault on
       the read access runs on the drawn column alone. The clean-clone run of the commit that brought
       the bisection took 154.7 CPU-minutes (CPU time document), against 179 to 195 before it. The model
       bench reads the macro for one cycle from reset and runs its control block without a write, and
       the clean-clone run of 14031ae, with the model, its fault, the logic bench and the flow, printed
       159.1 CPU-minutes, that of 298c01d, with the checkerboard as a march, 168.5, and that of f9eef13,
       with the redrawn tile and the checkerboard at trtol 12, 177.4.
     - ``.ci/run``, which prints its CPU time beside the budget

Review of the drawn column and its results
------------------------------------------

The design with the drawn column was then read from the waveforms of a clean-clone sign-off run, the cell,
sense-amplifier and timer netlists, the layout script and the column's extraction figures, and once more
against the specification. Findings 22, 24, 26 and 29 concern the tile and the double-node rows, whose
runs are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Each checkerboard part wrote one word into rows p, p+4, p+8 and p+12, which share their parity, and
       the pattern bench touches rows 0 and 15 only, so A2 stuck at 0 sent the write and the read of row
       4 to row 0 unseen. A march alone still cannot see A2 and A3 swapped, which exchanges rows p+4 and
       p+8, because every row of a part holds the same word at every read.
     - can hide a miss
     - Each part is a march: ascending, read each row at its preset inverse and write its word; ascending,
       read each and write the inverse; descending, read each. The deck saves every Q node, and the bench
       also counts the cells of the whole array that do not hold the plan's word at the end of every
       cycle (``cell_errors``).
     - ``checkerboard`` bench (``dout_errors``, ``cell_errors``). Runs by hand at tt, fast mode, part 0
       (``signoff sim signoff/athrix.toml checkerboard --corner tt --at speed=1 --at part=0`` on a copy
       with ``tests/cases/a2_stuck_at_0.patch`` or ``tests/cases/a2_a3_swapped.patch``): fault-free 0 and
       0 wrong bits, A2 stuck at 0 64 and 256, A2 and A3 swapped 0 and 128.
   * - 21
     - At SAE the 6 um input pairs pulled the high bitline of every column from 1.10 to 0.88 V at ss_cold,
       1.08 V, and the sense amplifiers took 1.74 of the 4.84 pJ with 20 offset sigma of split, where 6
       are needed.
     - blocks the specification (read energy)
     - The sense amplifier is sized from the replica's split floor (finding 27): input pair 0.8/0.13 um,
       latch 1 um, SR latch at half width. The kickback within the SAE edge is bounded at 50 mV by a row
       of the design's own, and only the DIN registers are clock-gated (finding 25). Read energy records
       4 and 5.
     - ``energy`` bench split by block; ``kickback`` row (``read.kickback_mv``, with ``high_drop_mv`` for
       the whole fall to the precharge); ``sa_offset`` and split rows
   * - 22
     - The first drawn tile ran Q, QB, S0 and S1 on Metal1 lanes across its 19.89 um width, 5.1 to 6.8 fF
       of wiring a node, and the stored-1 double strike took 4.43 ns at tt, 0.90 V against 2.29 ns on the
       schematic.
     - blocks the specification (dnu_recovery_low)
     - The tile is redrawn in three rows: the S0 and S1 strip with P1 and P4 above it, and P2 and P3 one
       storage spacing higher on the same Q and QB poly lines, with the feet and access devices beside the
       VDD well and the island wells on either side. Each node is wired within its own devices: 1.47 (Q),
       1.53 (QB), 1.41 (S0) and 1.23 fF (S1) in the column's sign-off run of eb02981. The double strike at tt, 0.90 V
       takes 2.20 ns. With a quarter of the wiring a strike at the high Q or QB flipped the cell at
       ss_cold, 0.90 V, and P2 and P3 at 0.13 um restore it (finding 26).
     - column extraction table of the drawn-column document; upset bench at every corner and supply
       (records double-node attempts 1 to 3); ``dnu_recovery_low``, met
   * - 23
     - The locked rows named each out-of-reach attempt as a citation, and signoff reads each record as a
       file, so both single-node rows printed an error in the spec check.
     - misreports rows
     - Nine records, ``doc/attempts/single_node_{1,2,3}.rst``, ``single_node_low_{1,2,3}.rst`` and
       ``standby_{1,2,3}.rst``, one attempt each, and the lock copy names them.
     - spec check of ``signoff run``: the three rows are printed unmet and out of reach, with no error
   * - 24
     - WLS and WLQ of a row ran on adjacent Metal1 lanes of 16 tiles, 3.2 fF apart, and in a write at
       ss_cold, 1.08 V WLS10 rose to 1.15 V, above VDD, while WLQ10 rose.
     - minor
     - Both wordlines run on Metal3, WLS over the S0 and S1 strip by the VSS edge and WLQ above the access
       row, 5.86 um apart. Their coupling is 0.093 fF a row in the column's sign-off run of eb02981.
     - column extraction table of the drawn-column document; WLS10 in the read bench's write at ss_cold,
       1.08 V (1.092 V at its peak against 1.15 V before, ``signoff sim signoff/athrix.toml read --corner ss_cold --at speed=1 --at vdd=1.08`` on f9eef13)
   * - 25
     - With the WE register clocked only in write cycles, WE_Q stays 1 after a write, so every later read
       becomes a write.
     - blocks binding rows
     - Two sg13g2_lgcp_1 gates, enabled by CE and WE at the pins, clock the 16 DIN registers. WE_Q,
       SPEED_Q, ADDR_Q and ACT stay on CLK.
     - ``logic`` bench: a write, then two reads, with WE_Q, DIN_Q and DOUT checked after each; ``pattern``
       bench, whose writes of 0x5555 and 0xAAAA come back to back; ``flow`` setup, hold and the gates'
       clock-gating checks; the WE and CE setup to the gates at ss_cold, 0.90 V (characterisation)
   * - 26
     - A smaller gate area on Q alone leaves the stored-1 state where it is, a shorter P1 to P4 leaks more,
       and a stronger P2 or P3 may win against N7 or N9 in a write at ss_cold, 0.90 V.
     - blocks dnu_recovery_low as first written
     - P1 to P4 changed only in pairs and by length. On the redrawn tile P5 and P6 went to 0.13 um after
       the leakage deck showed that at ss_cold they sink only 0.56 (0.90 V) and 0.53 (1.08 V) of the 0.2 um
       current (attempt 1, not kept), P2 with P3 went to 1/0.13 um (attempt 2), and the two were combined
       with P5 and P6 at 0.18 um (attempt 3, adopted). Each attempt ran the pattern bench at ss_cold and
       sf_cold, 0.90 V in the slow mode (0 wrong bits in each), the strike at the high QB at ss_cold, 0.90
       V and the hold current at ff_hot (22.55 nA a cell, 11.99 uA for the macro, adopted).
     - ``cell_leakage`` deck; ``upset``, ``pattern``, ``cell`` and ``standby`` benches in the records
       double-node attempts 1 to 3
   * - 27
     - Sized for 12 sigma at the 189 mV split of that time, the offset would have been 15.8 mV, which
       leaves 6.3 sigma if the replica then moved the split to a 100 mV floor.
     - risks the split rows
     - The floor came first: the slow mode taps six replica cells in place of eight, and the split is
       207.4 mV (fast) and 203.9 mV (slow) mean less 3 sigma at ss_cold, 204.8 and 201.8 mV at tt. The
       sense amplifier was then sized to 21.6 mV of untrimmed offset sigma, 9.5 and 9.3 sigma at the
       worse of the two. A decision that has not reached its rail fails its sample, and DOUT is read
       5.9 ns after SAE.
     - ``split_fast``, ``split_slow`` and ``sa_offset_sigma`` with the split goals; offset measurement
       tests
   * - 28
     - The one-cell study's attempts ran at 1.08 to 1.32 V and struck only the low Q and the high QB, so
       they could not show snu_recovery_low out of reach.
     - would let a row stand without its evidence
     - snu_recovery_low names its own three records, each an upset bench run at 0.90 V at every corner on
       the extracted column.
     - spec check of snu_recovery_low with its records
   * - 29
     - The plan tied the P5 and P6 wells to Q and QB, while the adopted cell puts them on q_foot and
       qb_foot, so a tile drawn to the plan would fail LVS.
     - minor
     - The plan says q_foot and qb_foot. The redrawn tile taps each island well from its foot strap, and
       its column matches the SPICE column with its cells (256 transistors, 36 ports).
     - column LVS; planted fault with the island taps on VDD
       (``tests/faults/island_wells_tapped_to_vdd.patch``), caught by LVS
   * - 30
     - A 20 fC strike at the low Q or QB flipped the cell at ss and sf, 0.90 V, 125 C.
     - blocks the specification
     - N3 and N6 at 0.4 um, P1 and P4 at 0.5 um.
     - ``upset_flips``, ``upset_flips_hot``, ``upset_flips_mismatch``
