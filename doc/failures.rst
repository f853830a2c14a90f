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
High QB strike flipped the cell from its settled level
  The first one-cell bench struck the high QB right after a write, while the low Q was still near 0 V, and
  the cell held at ss, 0.90 V and -40 C. Started from its settled level (Q at 0.140 V), the same cell
  flipped, because P3 had less gate drive. The bench now strikes cells held at their settled level, and the
  adopted cell dips to 0.366 V and recovers in 0.64 ns (``cell`` bench at ss_cold, 0.90 V, schematic).

Cold hold level set by gate leakage, not by P2
  Lengthening P2 and P3 raised the settled low Q at ss_cold instead of lowering it (0.160 V at 1/0.25 um,
  0.186 V at 2/0.5 um). At -40 C the gate current of P3 and P1, both on with their gates at Q, is 3.1 pA
  at Q = 0.108 V against 0.096 pA of P2 off current (``cell_leakage`` bench at ss_cold). The gate area of
  P3 was reduced and P5 widened with its n-well on q_foot, which gives 0.1075 V (``cell`` bench at ss_cold,
  schematic).

Floating P5 well drew standby current
  With the n-wells of P5 and P6 on q_foot and qb_foot the hold current at ff_hot rose from 10.3 to 14.1 nA.
  On the side whose node is high the source junction is forward biased into the floating well, and the
  off current of N3 or N6 sets that diode current and the vertical PNP current to the substrate. N3 and N6
  were narrowed to 0.2 um, which gives 11.0 nA with the adopted sizes (``cell`` bench at ff_hot, schematic).

P5 well on its gate flipped a double strike
  With the n-wells of P5 and P6 on S1 and S0 the hold current stayed at 10.3 nA, but a double strike drives
  S0 below ground and forward biases the source of P6 into its well, which pulled QB down. The cell
  flipped at ss_cold and 0.90 V, so the wells were put on q_foot and qb_foot instead (``cell`` bench,
  schematic).

40 fC double strike at 0.90 V lost with the floating well
  With the adopted cell a 40 fC double strike at sf_cold and 0.90 V drives S0 to -0.52 V, and the wide P6
  pulls QB down to 0.31 V into qb_foot, which now carries the n-well of P6. P2 then lifts Q, which is
  still at 0.154 V at the end of the 10 ns window, so dnu40_ns is 10 ns there against 2.12 ns before
  (``signoff sim ... upset --corner sf_cold``, schematic). With P1 and P4 at 0.3/0.2 um the 40 fC strike
  also took 2.11 ns at tt and 2.07 ns at fs_hot (1.08 V), and widening them to 0.4/0.2 um brought those
  back to 1.74 and 1.68 ns. The case at sf_cold, 0.90 V, is open.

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

Operating point of the whole macro by gmin stepping
  Every whole-macro run spent about 113 CPU-s of its 248 CPU-s on the operating point (read bench at tt,
  1.08 V, schematic), because Newton's method from zero failed and ngspice fell back to dynamic gmin
  stepping. 400 Newton iterations in place of 100 failed as well. ``make`` now solves the operating point
  in reset once, at tt and 1.2 V, and writes a ``.nodeset`` for the 833 nodes of the periphery as a fraction
  of VDD (``scripts/gen_nodeset.py``). The cells keep their ``.ic``. With it the same run converges without
  gmin stepping and its operating point takes about 20 CPU-s. A node set that also covered the column's
  inner nodes took 6 CPU-s, but those names change with the extraction and were left out.

Node set deck on the drawn column's names
  Once the cell node names were spelled for the extracted column, the operating-point deck of the node set,
  which uses the schematic column, stopped with a ``.ic`` syntax error. That deck now asks for the
  schematic spelling, since the column's own nodes are not part of its result.

Looser time-step control moved access time
  Two levers against the CPU time were tried on the read bench at tt, 1.08 V, fast mode (schematic). A
  trtol of 14 in place of 7 cut the time points by a quarter but gave 1.879 ns in place of 1.825 ns, and
  the trapezoidal method gave 1.964 ns. Neither was kept. vntol and abstol at 1e-4 V and 1e-10 A saved 4 %
  and were not kept either.

Timestep too small with a 1 ns largest step
  A largest step of 1 ns in place of 100 ps cut the read bench from 824 to 684 time points at tt and moved
  its access time by 2 ps, but in the clean-clone run of ``.ci/run`` three whole-macro runs stopped with
  "timestep too small" (checkerboard part 2 at tt in the slow mode, and the read bench at ss_cold in both
  modes), each shortly after a CLK edge and with the adopted read stop in the netlist. The read at ss_cold,
  1.08 V, fast mode, stopped at 10.45 ns with 1 ns and ran through with 200 ps and with 100 ps (672 and
  760 time points). The whole-macro benches went back to 100 ps, the step with which every corner had
  already run.

Crossing runs with a mode the cell bench has no use for
  The first ``make crossings`` passed ``--at speed`` to the one-cell bench, which has no SPEED, and signoff
  refused the run. The cell bench now runs on its own at each crossing.

Writes lost on the drawn wordline
  The first clean-clone run with every change of the periphery and the extracted column lost every write
  at every corner (32 wrong bits in every pattern run, 64 in every checkerboard part). The wordline driver
  PMOS had been lengthened to 2/0.3 um against standby leakage on the schematic, whose wordline carried an
  estimated 15 fF. The extracted column puts about 100 fF of wire on every wordline, so WLQ rose too slowly
  to write before the replica closed the cycle. With the driver PMOS back at 4.5/0.15 and 5.5/0.15 um the
  pattern bench writes and reads without error at ss_cold and 1.32 V in the slow mode (``signoff sim
  signoff/athrix.toml pattern --corner ss_cold --at speed=0 --at vdd=1.32``). A weaker replica write
  pull-down (1 um in place of 3 um), which lengthens the write, left 16 wrong bits there and was not kept.
  The standby current loses the decoder's share of attempt 1.

Planted cell fault lost on the extracted column
  The planted fault that puts N8 and N10 on the wrong bitlines patched only the cell's schematic. Once
  every bench simulated the extracted column, the patched schematic no longer matched the layout, the
  split bench ran on the schematic column, whose cell nodes the flat ``.ic`` names miss, and every run
  stopped with a ``.ic`` syntax error, which is no catch. The patch now moves the same two contacts in the
  layout script too, so the extraction matches the patched schematic and carries the slip.

Standby trace too short on the extracted column
  In the clean-clone run on the extracted column the standby bench, which wrote all sixteen words and then
  settled for 40 ns with a 100 ps largest step, found no two 10 ns windows within 2 % at ff_hot before its
  trace ended. The bench now holds every word from the start, stops the clock after the idle cycles and
  settles for 100 ns with a 1 ns largest step, since nothing switches there. In ``signoff run
  signoff/athrix.toml`` (working copy of the commit that presets the words) the window from 20 to 30 ns
  after the last CLK edge was the first to agree, and the run took 57 CPU-s in place of 590.

Timestep too small with a 250 ps step and trtol 14
  With a 250 ps largest step and trtol 14 in the function benches, the pattern run at sf_cold in the fast
  mode stopped at 16.39 ns with "timestep too small" at the internal node of the bench's CLK buffer, in
  ``signoff run signoff/athrix.toml`` and again alone. The same deck ran through with 100 ps and trtol 14
  (3,100 iterations) and with 250 ps and trtol 7 (3,656). The function benches keep 100 ps.

Skew measure on the first cycle of the read plan
  Once the read bench held row 5 and wrote row 10 first, its replica-wordline measure still took the
  second rise of RWL and printed a skew of -6,012 ps. The rise it takes is now counted from the plan: the
  cycle index of the first access to row 10, plus one, since RWL rises once in every active cycle.

Cells not settled in standby from rail levels
  Once the whole-macro decks started without an operating point (``uic``), the standby bench started every
  cell from rail levels too. In ``signoff run signoff/athrix.toml`` (working copy of the commit that
  presets the words) its first agreeing window came 50 ns after the last CLK edge, and the cells drew
  3.19 uA against 2.33 uA from an operating point, so the total read 9.80 uA in place of 9.11 uA. The
  standby bench alone now solves its operating point, with the periphery's reset levels as ``.nodeset``
  and no ``.ic`` on the wells of P5 and P6, and agrees again in the window from 20 to 30 ns.

Offset bisection read before the decision settled
  The first bisection deck read DOUT 1.35 ns after SAE. In a hand run of its sample 1 at ss_cold and
  0.90 V (sense amplifier schematic) a split of a few mV had not resolved by then (DOUT between 0.17 and
  0.53 V for 5 to 10 mV), so the decisions steered the search to +8.6 mV for a sample that the ramp bench
  put at -1.9 mV in the clean-clone run of 2026-12-24. Read 2.9 ns after SAE, the same sample gave
  -3.5 mV. In the clean-clone run of the commit that brought the bisection, 13 of the 120 samples had one
  decision still short of its rail at that time, and none had two (``unresolved_decisions``). The post
  step first also refused 4 of 30 samples because it compared each difference with the middle of its
  interval to 1 nV, while ngspice prints six digits. It now allows 1 uV.

Cell read current from an operating point
  The first current block of the model bench took the cell's read current from an operating point with
  both bitlines held at VDD and the wordline high. At tt, 1.2 V it gave 4.43 uA on BL and on BLN alike,
  because the operating point settled between the two stored values in spite of the cell's
  ``.nodeset``. The block now latches the cell with ``.ic``, raises its wordline through a kit buffer and
  averages the bitline current 0.4 to 0.6 ns later, which gave 72.8 uA on BL, the replica cell's current
  (``signoff sim signoff/athrix.toml model --corner tt --at vdd=1.2``, schematic cell).

Bitline capacitance fitted without the sense amplifier
  To save time the first control block of the model bench left out every sense amplifier. The bitline of
  its drawn column then fell at 1.26 V/ns in place of 1.17 V/ns at tt, 1.2 V, so the fitted bitline
  capacitance came out at 57.7 fF, short of the input pair that loads it in the macro. Column 0 keeps its
  sense amplifier now, and the fit gives 62.2 fF (same command as above).

Unknown cycle flag in the model
  The first logic bench started RST_N at 0. The control's registers reset on the falling edge of RST_N,
  which a signal that starts at 0 never has, so ACT stayed unknown in Icarus until the first CLK edge and
  the bench's check of the cycle flag failed at that edge. The benches around the model now take RST_N
  from x to 0, as the reset test does.

Speed check that read the register it checks
  The logic bench's first check that SPEED reaches the replica sorted the splits by the model's own
  SPEED_Q. With the RTL's SPEED_Q register stuck at 1, every split was sorted as a fast-mode one and the
  check passed with 397 checks and no failure. It now sorts them by the mode that the bench put on the
  SPEED pin for the cycle, and the same stuck register fails it.

Control's flow short of setup at WR and at the release of RST_N
  The first run of the control through the kit's OpenROAD flow left -0.088 ns of setup slack at the WR
  output at the slow corner, where WR drives 0.22 pF of write drivers, and a later one -0.021 ns on the
  recovery of RST_N, after the hold repair for removal at the fast corner had delayed it. The flow now
  builds the clock tree from sg13g2_buf_8 only, keeps sg13g2_and2_1 and sg13g2_and2_2 out so that WR comes
  from a NAND2 and an inverter before its buffer, and repairs hold to a margin of 0.02 ns in place of
  0.1 ns. The constraints did not change (``python3 -m athrix_meas.flow``, 0.038 ns of setup and 0.040 ns
  of hold slack).

Control block's trace shorter than the cycle at ss_cold
  Once the model bench's control block ran the read alone, its trace stopped 4.5 ns after the first CLK
  edge. At ss_cold, 1.08 V DONE falls about 4.4 ns after that edge in this block, and in the clean-clone
  ``.ci/run`` of the commit that brought the logic bench the fall was not found in the trace, so the model
  bench failed at ss_cold and the planted replica fault could catch nothing. The trace now runs a whole
  period after each cycle's edge, and the bench gives 3.36 % at ss_cold (``signoff sim
  signoff/athrix.toml model --corner ss_cold``).

Setup and hold that moved with the time step
  The first setup and hold bench kept the default truncation-error factor of 7 with a 100 ps largest step.
  At tt, 1.2 V its worst hold came out at 43.1 ps, and at 23.3 ps with a 50 ps step, and single figures
  moved by up to 32 ps against a 10 ps step, so its first sweep was stopped. The bench now takes trtol 1,
  which keeps every figure within 4.1 ps of the 10 ps run. Its second sweep stopped on RST_N at ss_cold,
  0.90 V, whose recovery to the cycle flag lies beyond 1 ns and its removal beyond -0.5 ns, outside the
  bench's span; its edges are now 6 ns apart and RST_N is bisected over -2 to 2 ns (characterisation
  document, "Sweeps that failed").

Smaller sense amplifier's decisions short of their rail
  With the input pair at 1 um, every one of 30 offset samples at ss_cold, 0.90 V had a decision within
  about 0.1 mV of its offset whose DOUT was still between 0.1 and 0.9 VDD 2.9 ns after SAE, so the post
  step, which now fails such a sample, refused all 30. In a hand run of one sample the latch resolved
  every input down to 1 uV within 3.3 ns of SAE at that corner. The offset deck now reads DOUT 5.9 ns after
  SAE, and all 120 samples of ``signoff sim signoff/athrix.toml sa_offset --samples 30`` resolve.

Kickback measured to the precharge
  The first kickback figure of the read bench took the high bitline's fall from SAE's rise to PRE_N's
  fall, 64 mV at ss_cold, 1.08 V with a 1 um input pair. In hand runs of the split bench deck at that
  corner the high line still fell 18 mV with the input pair shrunk to 0.15 um and 31 mV with the 7.7 fF
  between BL and BLN moved to ground, against 42 mV with both in place. Most of the fall after SAE comes
  from the wordline, which stays open about 0.3 ns after SAE, through the low bitline's coupling and its
  own fall. The read bench now takes the kickback within 150 ps of SAE reaching 0.9 VDD, when the high
  side's INT node is down, and prints the whole fall to PRE_N as ``high_drop_mv`` beside it.

Read stop through the row NAND
  To close the wordline at SAE, a STOP_N line from the timer was tried as a third input of every row
  driver's NAND in place of the pull-down that fights the driver PMOS (split bench deck at ss_cold,
  1.08 V, fast mode, by hand). The wordline fell no earlier, 0.55 ns after the detector: an inv_4 drove
  STOP_N through 16 NAND inputs in 250 ps, and the NMOS stack held WLS_N low until STOP_N was below its
  threshold. A NOR of SEL_N and STOP in the low predecoder moved its outputs 200 ps earlier, but the
  wordline then fell only 90 ps earlier, since its 2 um pull-down and the 1 um NAND PMOS take another
  250 ps on the drawn wordline. Neither was kept.

Clock gate behind the clock tree
  In the first flow with the DIN clock gate, the flow's clock-tree step put the gate behind a root and a
  leaf buffer and delayed the other registers to match, so WR and DIN_Q ended 0.44 ns over their budget and
  the hold buffers then failed detailed placement (DPL-0036). ``flow/clock_tree.tcl`` now puts the gates
  directly on CLK and the seven ungated registers behind one buf_4, and the clock-tree step skips CLK. With
  that step skipped, its repair saw an ideal clock and found no hold violation, so the hook now sets the
  propagated clock first.

One clock gate on all 16 DIN registers
  The kit's fanout limit of 8 forced a buffer behind a single gate, and the hold buffers on DIN, about 3.3
  times slower at the slow corner, then broke DIN setup by up to 0.30 ns. Each half of DIN_Q now has its own
  gate, which cut the gated clock's latency from 0.47 to 0.30 ns at the slow corner.

Parasitics lost on a clock net
  A buffer and a net of the same base name made OpenSTA's SPEF reader drop the parasitics of the registers'
  clock net (35 warnings). The hand-built clock tree gives them distinct names.

Setup and hold deck with gated DIN registers
  A 1 ns RST_N pulse between phases did not clear DIN_Q at ss_cold, 0.90 V, and with WE held at 1 the
  recovery test started from WE_Q at 1. RST_N is now held low across a whole edge between phases, and an
  edge with every input at 0 comes before the recovery tests. The old deck passed only because its last
  hold edge set every register to 0.

Checkerboard blind to address faults within a parity
  Each checkerboard part wrote one word into rows p, p+4, p+8 and p+12, so A2 stuck at 0 sent row p+4 to
  row p unseen. A march catches the stuck bit at DOUT, but no read can see A2 and A3 swapped, because every
  row of a part holds the same word at every step. The bench now also checks every Q node at the end of
  every cycle (by hand at tt, fast mode, part 0: 64 and 256 wrong bits with A2 stuck at 0, 0 and 128 with
  A2 and A3 swapped).

250 ps step stopped a checkerboard part
  With trtol 14 and reltol 2e-3 a 250 ps largest step cut the march's slow-mode part 0 at tt from 11,959 to
  10,877 Newton iterations, but part 2 in the slow mode stopped at 65 ns with 'timestep too small' in the
  bench's clock buffer. The checkerboard keeps the 100 ps largest step.

Pattern run stopped by the time step
  In the first clean-clone run with the sized sense amplifier and the clock gates, the pattern bench's
  slow-mode run at tt, 1.32 V stopped at 51.6 ns with 'timestep too small' in the bench's CLK buffer, with
  the trtol 14 and reltol 2e-3 of the benches that judge only wrong bits. The same deck ran to its end with
  trtol 7 (157 s), with trtol 12 (144 s) and with reltol 1e-3 (161 s), run by hand. The pattern bench, which
  runs at every corner and supply, now keeps the default trtol with reltol 2e-3, and its 15 runs (``signoff
  sim signoff/athrix.toml pattern``) gave no wrong bit and took 32.7 CPU-minutes on 8 cores. The checkerboard
  keeps trtol 14.

A single strike flipped the cell on the redrawn tile
  On the first upset run of the redrawn tile, a 20 fC strike at the high Q or QB flipped the cell at ss_cold,
  0.90 V (the strikes at the high QB and the high Q and both strikes after a read). The storage nodes had lost
  about three quarters of their wiring. The struck QB fell to -0.44 V, and P2 and P4, whose gate it is,
  lifted Q and S1 before P3 could restore it. N1 and N2 then pulled S0 down, and P6 held QB low. The first
  drawn tile had stood the same strike (10 / 0.61 ns in the datasheet of its sign-off run). P2 and P3 were
  shortened together to 1/0.13 um, and no strike of the upset bench then flipped the cell at its five
  corners and three supplies. At 0.15 um the
  cell still flipped. The shorter pair adds 2.9 uA of standby at ff_hot (records "Double-node attempt 2" and
  "Double-node attempt 3", upset bench at every corner on the extracted column).

nBuLay under the neck of the VDD well
  The first redrawn tile joined its VDD well to the VSS edge through a neck and a bridge 0.62 um wide (NW.a).
  Magic writes nBuLay under every tapped n-well, and the kit's deck asks 1 um of it (NBL.a), so DRC failed at
  every neck. Neck and bridge are now 1 um wide. To keep NW.b1 to the wider bridge the qb_foot well moved up,
  and the tile grew from 7.825 to 8.31 um in height.

Substrate ties on the shared edge
  A 0.45 by 0.3 um tie centred on the VSS edge is drawn by both rows as one piece, and its pSD stayed under
  the 0.25 um2 of pSD.k. The ties are 0.8 by 0.4 um, and the script stops if their area falls under the rule.

First DRC of the redrawn tile
  The first GDS of the three-row tile also broke four rules: the wordline via stacks were short of the
  0.144 um2 of Metal2 area (M2.d), the WLQ pad of N9 left a poly notch beside its gate (Gat.b), the QB
  contact of P6 sat 0.11 um from the qb_foot strap (M1.b), and the WLS stack of N10 came 0.209 um from the
  BLN jog (M2.b). The stacks carry a Metal2 bar of the rule's area, the WLQ pad of N9 moved one poly space
  away from its gate, the QB contact of P6 went to the top of its strip with the feet at the bottom, and
  the WLS pad of N10 moved 0.05 um further out.

Checkerboard part stopped by the time step on the redrawn tile
  In the first clean-clone run of the redrawn tile, the checkerboard's part 2 at tt in the slow mode stopped
  at 4.15 ns with 'timestep too small' in the bench's CLK buffer, with trtol 14 and reltol 2e-3, and again
  when run alone. With trtol 12 the same part ran through with no wrong bit in 552 CPU-s (``signoff sim
  signoff/athrix.toml checkerboard --corner tt --at speed=0 --at part=2`` on a deck with the option
  changed), and with the default trtol in 632 CPU-s. The other slow-mode parts had taken 574 to 591 CPU-s
  at trtol 14. The checkerboard now takes trtol 12. In the next clean-clone run, still with the replica's
  loads of the first tile, part 3 at tt in the slow mode stopped in the same buffer at 5.39 ns. With those
  loads corrected all eight parts run through at trtol 12 (``signoff sim signoff/athrix.toml checkerboard
  -j 8``: no wrong bit, 537 to 541 CPU-s for the slow-mode parts and 425 to 432 CPU-s for the fast-mode
  parts). The slow-mode parts at tt stay sensitive to the time step, and the default trtol, which ran part 2
  through, would cost about a sixth more.

Replica loads left at the first drawn tile
  After the redraw the model read 4.6 to 7.7 % early in place of 1.5 to 3.5 %, and the split at SAE grew to
  about 290 mV mean less 3 sigma, 14 offset sigma where the amplifier was sized for 8 to 9. The replica
  column still carried the estimates of the first drawn tile: 115 fF on its wordline, for 6.5 fF of drawn
  wordline a column, and 36 fF on RBL, for the 35.7 fF of the drawn BL. They now follow the redrawn tile,
  70 fF (3.67 fF a column) and 21 fF (21.2 fF), so SAE comes earlier, as the lighter bitlines allow.

Island gate poly wider than its gate
  The poly that joins the two fingers of P5 and P6 under their strip was drawn 0.2 um wide, the fingers'
  length when it was written, and stayed so when P5 and P6 went to 0.18 um. It sat below the diffusion,
  so the devices kept their length and DRC passed, but each finger's extension stood 0.01 um out on either
  side. It is now drawn at the length of the finger's own gate, and an XOR of the two GDS files showed
  only that poly moved (0.39 um2 over the column).

Strike at the low Q flipped the cell at 125 C
  A 20 fC strike at the low Q of a stored 0, or the low QB of a stored 1, left the cell holding the other
  value with the ss and sf transistors at 0.90 V and 125 C, and in two of eight mismatch samples at tt,
  0.90 V, 125 C. With Q struck high, N6 pulls qb_foot, which is also the n-well of P6, to VSS, and QB
  drains into that well through the source junction of P6 while S0 sags with it. Q has only P5 and N3
  (then 0.2 um), whose gate is the sagging QB, to come down, and P2 and P4 turned on first. The upset
  bench read each strike only within its 10 ns window, where a flip gives the window's length as the
  single-node miss does, and no bench ran slow transistors at 125 C. The bench now reads the struck cell
  30 ns after each 20 fC strike, three rows hold that count at 0, and N3 and N6 are 0.4 um wide. A strike
  at the low Q then holds to 25 fC at ss, sf, tt, ff and fs, 0.90 V, 125 C, where 0.3 um flipped at
  22.5 fC (upset bench with the strike charge changed, on the drawn column at 0.4 um, and on the earlier
  extraction with N3 and N6 resized in its netlist at 0.3 um).

Wider N3 slowed the cold double strike
  With N3 and N6 at 0.4 um the double strike at ss_cold, 0.90 V took 4.24 ns against the 4 ns of
  ``dnu_recovery_low`` (3.50 ns at 0.2 um, 3.82 ns at 0.3 um, 4.66 ns at 0.6 um). The strike on S1 lifts
  q_foot through the gate of P5, and the narrow N3 had let it rise to 0.72 V. Its fall afterwards pulled S1
  and Q down, which helped P1 recharge S0. P1 and P4 at 0.5 um recharge S0 faster and give 3.55 ns on the
  drawn column. At 0.6 um the gate leakage of P1 lifted the settled low Q at ss_cold, 0.90 V to 0.0896 V,
  against the band's 0.090 V (upset bench on the extracted column with the devices resized in its netlist,
  then on the redrawn extraction).

Split bench operating point lost with free rows
  With N3 and N6 at 0.4 um, two of the 80 split runs of a clean-clone run stopped in their operating point
  at ss_cold (fast mode sample 19, slow mode sample 4): gmin and source stepping failed, and the transient
  operating point ended with 'timestep too small'. The bench held only the three rows that it writes and
  reads, and left the other thirteen cells free. They now hold alternating words from ``.ic``, and all 80
  runs converge (``signoff sim signoff/athrix.toml split`` at tt and ss_cold in both modes).

Branch poly over the wider feet
  With N3 and N6 at 0.4 um the column failed DRC in 32 places (Gat.d, poly 0.07 um from active): the
  feet were placed 0.5 um under the poly that brings Q and QB to their gates, which left 0.035 um beside
  the wider diffusion. The feet now sit one well space above the bridge of the VDD well and the poly runs
  0.3 um above their diffusion, whatever its width (``signoff run signoff/athrix_column.toml``, DRC clean).

Cold low node read as undecided
  The first count of flips took a node between 0.25 and 0.75 VDD as holding neither value, and at ss_cold
  the low Q after a strike at it still stood at 0.28 V 30 ns later (0.31 VDD at 0.90 V), so the count was
  not given there (``signoff sim signoff/athrix.toml upset``, extracted column). That node is a PMOS
  threshold up and on its own side of mid-rail, so only a node within 0.05 VDD of mid-rail is now
  undecided, and a test holds a low Q at 0.31 VDD as kept.
