Design failures
===============

Each entry gives what failed on the way, its cause and the fix.

Strike skipped by the time step
  The first 20 fC strike in the one-cell deck integrated to 0.1 fC. After a 2 us hold ngspice took steps
  of about 2 ns and jumped over the 200 ps pulse, because a current source's EXP waveform sets no
  breakpoint. A PWL marker source with corners at the strike start and a few hundred ps later now forces
  small steps there, and the integrated charge is within 1 % of 20 fC (``cell`` bench, schematic).

Strike pulling a high QB low flipped the cell
  With P2 and P3 at 0.6/0.25 um a 20 fC strike at the high QB at ss, 0.90 V and -40 C flipped the cell.
  P3 could not source the strike current once lengthened against leakage. P2 and P3 were widened to
  1/0.25 um, and QB now dips to 0.51 V and recovers in 0.47 ns (``cell`` bench, schematic).

Standby current over budget
  The first cell drew 25.5 nA at ff_hot, so the 272 cells alone took 6.9 uA against the 5 uA limit. P1 and
  P4 (0.3 um), P2 and P3 (0.25 um) and P5 and P6 (0.2 um) were lengthened, which gave 10.3 nA a cell (``cell`` bench at ff_hot, schematic).

Cells left metastable by the operating point
  In the split bench the cells given a ``.nodeset`` came out at mid-rail or in the wrong state, because
  ngspice's dynamic gmin stepping lost the node sets. The benches now hold the cell nodes with ``.ic``
  through the operating point, and the pattern bench checks the start state before its first write.

Every transient ran twice
  Decks with a ``.tran`` line and a ``run`` in their control section were simulated twice, since ngspice in
  batch mode runs the netlist's analysis again after the control section. Each control section now ends
  with ``quit``, which halved the CPU time of every bench.

Late sense enable
  The first replica timer raised SAE 0.39 ns after its detector at tt, 1.08 V, because det drove a
  NAND3 of ACT, det and the read qualifier into an eight-fold inverter, and the detector also fed a delay
  chain of 0.5 um devices. ACT and the read qualifier are now combined ahead of det, det drives a NAND2 of
  double strength, the detector PMOS was doubled and the delay devices shortened to 0.2 um. SAE now
  follows det by 0.21 ns and the cycle ends 2.9 ns after CLK (``split`` bench at tt, 1.08 V, schematic).

xschem run without the kit's settings
  On this machine PDK names another kit, so the kit's xschemrc tried to read that kit's files and
  stopped. The Makefile sets PDK=ihp-sg13g2 for every xschem run.

First write after reset missed at 0.90 V and at ss_cold
  The pattern and read benches lost the first write after reset at 0.90 V (tt, ss_cold, sf_cold, fs_hot)
  and at ss_cold, 1.08 V, so one word read back wrong. The input registers held their value when CE was
  low, through 22 multiplexers whose select pins hung on CE. The kit buffer that drives the pin then gave CE
  an edge too slow for the 0.5 ns setup of the ACT flop. The input registers now load on every edge, so
  CE drives one flop input, and the control shrank from 1018 to 754 transistors.

Sense amplifier offset of 39 mV
  With the bitlines near VDD the input pair of the StrongARM latch works in triode, so the cross-coupled
  NMOS of the latch set most of the offset, and the first sizing gave a sigma of about 39 mV. A wide input
  pair, long and wide latch NMOS, a moderate tail and NMOS capacitors on the internal nodes brought it to
  about 7 mV in a slow-ramp mismatch run of the sense amplifier alone (30 samples, schematic).

Sense amplifier memory of its last decision
  The SR latch loaded the two StrongARM outputs unequally depending on its state, which gave about 11 mV
  of hysteresis from one decision to the next. Two small PMOS loads now balance the outputs, and the
  hysteresis is below 1 mV (the same runs).

Offset bench clocked too fast at 0.90 V
  With a 1.5 ns sense clock the amplifier had 0.65 ns to resolve at 0.90 V, which is too short for a split
  of a few mV, so many samples never turned over the ramp. The bench now clocks at 3 ns, and every one of the
  120 samples of the sign-off run turns over the ramp.

P5 and P6 extracted as pnp devices
  The first column failed LVS with 32 pnpMPA devices and 32 PMOS missing. Magic writes nBuLay under every
  tapped n-well, and on reading the GDS it takes pdiff in an n-well island under 2.28 um with nBuLay for a
  pnp. The Q and QB wells, 1.62 um high, were such islands. Both wells now reach at least 2.30 um in each
  direction, and LVS matches (``signoff extract signoff/athrix_column.toml athrix_column``).

Bitlines coupled through their Metal3 lanes
  The first column extracted 19.4 fF between BL and BLN, because their Metal3 lanes ran 0.3 um apart over
  the width of every tile, and BLN carried 59.7 fF of wiring. N9 moved beside N7 to shorten the BLN lane,
  and the two lanes are now 1.5 um apart, which gives 7.9 fF between them and 32.9 and 37.3 fF on BL and
  BLN (extracted column, capacitance only).

Layout painted over a stale cell
  A second run of the layout script in the same folder loaded the ``.mag`` files of the first and painted
  over them. The make target deletes them first, and the script only writes GDS.

Column row judged on periphery without layout
  With precharge, write driver and sense amplifier listed as cells of the analog configuration, the
  column_function row failed with 0 wrong bits, because a listed cell without layout makes the row a
  schematic figure. The column bench now includes their schematic netlists, and only the HRLP16T cell is
  listed beside the column.
