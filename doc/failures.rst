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

Split at SAE four times its budget
  With four replica cells in the fast mode the split at SAE was 550 to 588 mV at ss_cold (``split`` bench,
  three mismatch samples, schematic). RBL fell to 0.17 V before det crossed half VDD, because the detector
  PMOS conducts only once RBL is a PMOS threshold below VDD, and the cells kept discharging the bitline
  through the 0.27 ns from det to SAE. The replica now taps eight cells in the slow mode and all sixteen in
  the fast mode, so det rises about 0.15 ns after the replica wordline at ss_cold, 1.08 V.

Wider decode devices delayed the wordline
  Doubling the devices that pull the wordline down (predecoder EN PMOS and output NMOS, row NAND PMOS, WLS
  driver NMOS) brought the close 0.06 ns nearer to det at ss_cold, 1.08 V, but their gates delayed the
  wordline rise by 0.22 ns (``split`` bench, schematic). The change was dropped.

Stop pull-up lost to the select stack
  A PMOS on WLS_N of each row, gated by a read stop line from det, could not raise WLS_N while the row NAND's
  NMOS stack still conducted, so the wordline fell only when the predecoder output did (0.29 ns after det at
  tt, ``split`` bench, schematic). Its line also loaded seventeen gates, an estimated 80 fF charged on every read. The
  stop now pulls WLS itself down through an NMOS, which outdrives the 2/0.3 um driver PMOS.

Longer NMOS leaks more
  In the kit's ff model at 125 C and 1.32 V an off sg13_lv NMOS of 1 um width leaks 7.1 nA at 0.13 um length,
  21 nA at 0.2 um and 37 nA at 0.3 um, while a PMOS leaks 15, 4.2 and 2.4 nA (operating point of single
  devices, ngspice). This is why a longer sense-amplifier tail raised the standby current earlier. Only
  PMOS are lengthened against leakage, and an NMOS is narrowed or stacked instead.

Sweep in place of a point
  ``signoff sim ... --at speed=1,vdd=1.08`` ran speed over the two values 1 and vdd=1.08, and the split
  rows then reported the second run as if it were the slow mode. Each parameter needs its own ``--at``.
