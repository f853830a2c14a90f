Athrix datasheet
================

Athrix is a 256-bit static memory (16 words of 16 bits) on IHP SG13G2, built from sg13_lv devices on one
supply, whose every bit recovers from the particle strike that the Upsets section defines. It holds the
configuration and state of a safety controller where ECC on so small a store would cost too much area and
delay. Each bit is an HRLP16T cell, which stores its value on four nodes (Q, QB, S0 and S1), so that a
strike at any one of them, or at S0 and S1 together, decays back to the stored value for a strike of 20 fC
with time constants of 200 ps and 50 ps (Design of A Highly Reliable and Low-Power SRAM With Double-Node
Upset Recovery for Safety-critical Applications, Section II.B).

The macro is clocked by the system and times itself. A rising CLK edge with CE high starts a cycle, which
reads or writes one word. The SPEED pin selects the fast mode, which reads within 5 ns from 1.08 to 1.32 V,
or the slow mode, which waits for a larger bitline split and works from 0.90 to 1.32 V. Both modes run from
-40 to 125 C. The next edge may come once the minimum cycle of the mode has passed.

Every figure below names the run that made it and whether it came from the schematic, the extracted
column (the drawn column in every column position, the periphery as schematic) or the model.

Ports
-----

==========  =========  ==================================================================================
Port        Direction  Function
==========  =========  ==================================================================================
CLK         input      a rising edge starts a cycle when CE is high
CE          input      chip enable, sampled at the rising edge of CLK
WE          input      1 writes DIN into the addressed word, 0 reads it, sampled at the rising edge
ADDR[3:0]   input      word address, sampled at the rising edge
DIN[15:0]   input      write data, sampled at the rising edge of a write (CE and WE high)
SPEED       input      1 selects the fast mode, 0 the slow mode, sampled at the rising edge
RST_N       input      asynchronous reset, active low, clears the input registers, the cycle flag and the
                       output latches, so DOUT is 0 under reset
DOUT[15:0]  output     read data, valid the access time after CLK and held until the next read
VDD, VSS    supply     one supply, 0.90 to 1.32 V
==========  =========  ==================================================================================

The inputs are registered at the CLK edge. The 16 DIN registers take their clock through two clock gates
(sg13g2_lgcp_1, eight registers each) that CE and WE enable at the pins, so they load only in a write and
keep their value through reads. DOUT changes only in a read and under reset. A write and a
cycle with CE low leave it as the last read left it. Words are unknown after power-up until written, and
reset keeps them, except a word whose write the reset interrupts.

The cycle
---------

A cycle runs through these steps, all timed inside the macro.

====  ============================================================================================
Step  Event
====  ============================================================================================
1     CLK rises. The inputs are registered and the cycle flag ACT rises if CE is high.
2     The precharge turns off. WLEN rises, and the addressed wordline WLS (with WLQ in a write) and
      the replica wordline rise together through matched decode paths.
3     The replica bitline, pulled down by 16 replica cells in the fast mode and 6 in the slow mode (or
      by the write pull-down in a write), reaches the detector. In a read the wordline is pulled down
      and SAE rises.
4     The sense amplifiers decide, and the SR latches drive DOUT. DONE rises a delay line later.
5     DONE clears ACT. SAE falls, the bitlines and the replica bitline recharge, and DONE falls.
====  ============================================================================================

A read in the fast mode::

    CLK   __/~~~~~~~~~~~~~~~~~\________________________/~~~
    ADDR  ==X=====================X=========================   (setup before, hold after the edge)
    ACT   ____/~~~~~~~~~~~~~~~~~~~~~~~~\_____________________
    WLS   _________/~~~~~~~~\____________________________
    RBL   ~~~~~~~~~~~~\______________/~~~~~~~~~~~~~~~~~~~~~~
    SAE   ______________/~~~~~~~~~~~~\_________________________
    DOUT  ==================X=====================================  (valid the access time after CLK)
    DONE  ___________________/~~~~~~~~~~\______________________
                                         |<- next edge after DONE has fallen

A cycle whose CLK edge comes while DONE is still high, or before the cycle flag has recovered from DONE's
fall, is lost, because DONE holds the cycle flag clear through its asynchronous reset.

Timing
------

Every input pin goes to one register of the control, and CE and WE also enable the two clock gates of the
DIN registers, so the macro's setup and hold are those of these registers and gates with the macro's loads,
measured at the pins on the control's transistor netlist (the setup and hold bench, ``signoff sim
signoff/athrix.toml setup_hold`` at ss_cold, 0.90 V on a221860, whose sense amplifiers, the earlier and wider
ones, put more load on RST_N, and at ff_hot, 1.32 V on 3715b2e, 2026-12-25,
schematic). In the characterisation of the control before its clock gates, every setup, hold and recovery
was longest at ss_cold and 0.90 V and the removal of RST_N tightest at ff_hot and 1.32 V, so these two points
were run again. Times are in ns, each the worse of both data edges, and a negative figure means
that the input may change (or RST_N be released) that long on the other side of the edge.

=======================  ===============  ===============
quantity                 ss_cold, 0.90 V  ff_hot, 1.32 V
=======================  ===============  ===============
CE setup / hold          0.45 / -0.02     0.11 / -0.02
WE setup / hold          0.47 / 0.00      0.12 / -0.02
SPEED setup / hold       0.35 / 0.06      0.07 / -0.00
ADDR setup / hold        0.35 / 0.06      0.07 / -0.00
DIN setup / hold         -0.21 / 0.61     -0.06 / 0.12
RST_N recovery           1.15             0.20
RST_N removal            -0.28            0.01
CLK to Q, slowest        1.25 (DIN_Q)     0.28
=======================  ===============  ===============

Every figure is taken at the pins with each input driven by a kit sg13g2_buf_2. RST_N drives the resets of
22 flip-flops, the nor2b of the cycle flag and the latches of the 16 sense amplifiers, so a small driver
gives it a slow edge at the pin, and its recovery counts from the pin's crossing of 0.5 VDD. Through a kit
sg13g2_buf_1 at ss_cold, 0.90 V, a release 2 ns before the first edge at the buffer's input loses that
cycle.

The rising setup of CE and WE is set by the clock gates, whose latch must see the enable before CLK rises,
and the DIN registers take their clock through the gates, so DIN must be held 0.61 ns after the edge at
ss_cold, 0.90 V. The benches give 0.5 ns of setup, hold the inputs until the next cycle starts and release
RST_N 1.5 ns before the first edge. The other eight corners and supplies of the characterisation were not
rerun for the control with its clock gates, since one run of the bench now takes about 50 CPU-minutes.
In the fast mode's range the control's routed netlist, which carries hold buffers on DIN, meets the 0.5 ns
setup and 0 ns hold of its constraints at the kit's slow and fast corners (Control logic, below).

The minimum cycle is set at ss_cold, the slowest corner, where the read bench ran at shortened periods
(``make characterise-cycle`` on 25b5afd, 2026-12-26, extracted column). A period passes when every cycle
ends with DONE low before the next edge and every read is right.

=====  =======  ================  ===========  ===============
mode   VDD (V)  passes (ns)       fails (ns)   minimum cycle
=====  =======  ================  ===========  ===============
fast   1.08     4.6, 4.8, 5.2     4.4          4.6 ns
slow   0.90     9.0, 9.3, 9.6     8.4          9.0 ns
=====  =======  ================  ===========  ===============

In each failing run the cycle after the write was lost. DONE was already low at its edge, but the cycle
flag, which DONE holds clear through an asynchronous reset, had not yet recovered from it. The benches of
the specification run at 6 ns (fast) and 12 ns (slow). The input timing was characterised on the first
drawn tile and was not run again, since its bench holds the control with the loads of its outputs and no
cell.

Access time, energy and standby current
---------------------------------------

Access time is CLK to DOUT at 0.5 VDD, the worse of both DOUT edges over a read right after a write of the
opposite data and the read that follows it. Read and write energy are the macro's VDD charge over one cycle
times VDD, at the benches' cycle of 6 ns (fast) and 12 ns (slow), with every word held, and the write inverts
every bit of a held word. Standby is the VDD current with the clock stopped and every word held, once
settled. Every figure comes from the extracted column, run by the commands of ``make
characterise-corners`` on the cells and layout of 466bfd2 (2026-12-26), the corner's temperature kept and
the supply set as given.

=======  ====  =======  ========  =========  ==========  ============
corner   mode  VDD (V)  taa (ns)  read (pJ)  write (pJ)  standby (uA)
=======  ====  =======  ========  =========  ==========  ============
tt       fast  1.08     1.89      2.55       4.14        0.0511
tt       fast  1.32     1.21      3.88       6.44        0.105
tt       slow  0.90     3.21      1.75       2.78        0.0335
tt       slow  1.08     1.93      2.57       4.15        0.0502
tt       slow  1.32     1.24      3.93       6.46        0.104
ss_cold  fast  1.08     2.39      2.49       3.94        0.00401
ss_cold  fast  1.32     1.39      3.81       6.15        0.0125
ss_cold  slow  0.90     4.8       1.69       2.57        0.00148
ss_cold  slow  1.08     2.46      2.49       3.94        0.00371
ss_cold  slow  1.32     1.43      3.8        6.16        0.0119
ff_hot   fast  1.08     1.5       2.71       4.78        10.7
ff_hot   fast  1.32     1.08      4.13       7.42        12.5
ff_hot   slow  0.90     2.21      1.93       3.29        9.41
ff_hot   slow  1.08     1.53      2.81       4.85        10.6
ff_hot   slow  1.32     1.1       4.28       7.55        12.5
sf_cold  fast  1.08     1.88      2.5        4.28        0.0136
sf_cold  fast  1.32     1.16      3.82       6.69        0.0344
sf_cold  slow  0.90     3.46      1.71       2.86        0.00644
sf_cold  slow  1.08     1.92      2.5        4.28        0.0131
sf_cold  slow  1.32     1.18      3.85       6.68        0.0335
fs_hot   fast  1.08     1.91      2.66       4.23        2.04
fs_hot   fast  1.32     1.31      4.02       6.58        2.45
fs_hot   slow  0.90     2.97      1.84       2.84        1.81
fs_hot   slow  1.08     1.95      2.7        4.25        2.04
fs_hot   slow  1.32     1.33      4.09       6.6         2.46
=======  ====  =======  ========  =========  ==========  ============

At the specification's own points the sign-off run of 466bfd2 gives 3.17 pJ for a fast-mode read at tt,
1.2 V and 27 C, within the limit of 4 pJ, and 12.55 uA of standby at ff_hot, 1.32 V and 125 C, above the
limit of 5 uA. At the energy point the sense amplifiers take 1.00 pJ, the replica timer and its column
0.99 pJ, the control 0.46 pJ, the precharge and bitlines 0.40 pJ and the row decoder 0.32 pJ. Of the
standby current the cells draw 6.25 uA, the control 1.88, the row decoder 1.46, the precharge supply 1.35,
the timer 0.90, the sense amplifiers 0.63 and the write drivers 0.07 uA. Standby is out of reach after
three recorded attempts ("standby, attempt 1" to "attempt 3"), because the 272 cells, the control and the
leakage of the precharged bitlines into the cells draw more than 5 uA before any other periphery
(rows-not-met document). The cells' share doubled with P2 and P3 at 0.13 um, which keep a strike at the
high Q or QB from flipping the cell at ss_cold, 0.90 V (record "Double-node attempt 2"). N3 and N6 at
0.4 um with P1 and P4 at 0.5 um, which keep a strike at the low Q or QB from flipping it at 125 C, add
0.55 uA.

Sense amplifier
---------------

Each column's sense amplifier is a StrongARM latch with a NAND SR latch behind it, which holds DOUT until
the next read. Its input pair is 0.8/0.13 um and its latch devices 1 um wide, sized for at least 8 sigma of
untrimmed offset at the replica's split floor. The floor is the split at SAE, mean less 3 sigma over 20
mismatch samples, at ss_cold, where the cell current is lowest, and the slow mode taps six replica cells so
that its floor matches that of the fast mode. The rows take the worse of tt and ss_cold, which is ss_cold in
both modes. The input pair's gate area sets both the offset and the
charge that the pair draws from the bitlines as it turns on, so it was taken as small as the floor allows.
All figures are from the sign-off run of 466bfd2 (split and offset on transistors with mismatch, read on
the extracted column).

=================================================  ==================================================
quantity                                           figure
=================================================  ==================================================
split at SAE, mean less 3 sigma, ss_cold           211.1 mV (fast, 1.08 V), 211.2 mV (slow, 0.90 V)
the same at tt                                     217.3 mV (fast, 1.08 V), 215.7 mV (slow, 0.90 V)
untrimmed offset sigma, worst of tt and ss_cold    21.6 mV (tt, 1.08 V, 30 samples)
split in offset sigmas (6 required)                9.77 (fast), 9.77 (slow)
kickback on the high bitline within the SAE edge   40.4 mV at ss_cold, 1.08 V (bound of 50 mV)
=================================================  ==================================================

The kickback is the fall of the bitline that the read leaves high, from SAE's rise through 0.5 VDD until
150 ps after SAE reaches 0.9 VDD, when the high side of the latch is down. The whole fall of that line until
the precharge starts again, which adds the falling wordline, is 60 mV there. The offset figure misses the
stretch row of 12 mV, which was met by the earlier amplifier with a 6 um input pair at 20 sigma.

Upsets
------

A strike is a current source from the struck node to VSS, I(t) = Q / (ta - tb) (exp(-t/ta) - exp(-t/tb)),
with Q = 20 fC (40 fC for the stretch rows), ta = 200 ps and tb = 50 ps, so it peaks at 63 uA 92 ps after
it starts for 20 fC. Each strike drives its node toward the opposite rail. A node at 1 loses the charge and
a node at 0 gains it. A sharper strike of the same charge is not recovered: with time constants of 50 ps
and 5 ps, a 20 fC strike at the high Q or QB flips the cell at tt, 1.08 V (``signoff sim
signoff/athrix.toml upset --corner tt --at vdd=1.08 --at ta=50e-12 --at tb=5e-12`` on a8f2d1e, extracted
column, each cell read 30 ns after its strike, the strikes after a read included).

The upset bench strikes its own cell of the drawn column for each of the eight single-node cases (Q, QB,
S0 and S1 in both stored values), the double strike on S0 and S1 in both values, a strike right after a
read of the struck cell, and the double strike at 40 fC, each from the cell's settled hold level.

Recovery is counted from the start of the strike to the moment after which every storage node of the
struck cell stays within 0.1 VDD of its rail to the end of the 10 ns window. A node that never returns
gives the window's length. The time back to within 0.1 VDD of each node's level before the strike is
given beside it.

The tables give every strike's recovery in the sign-off run (``signoff run signoff/athrix.toml`` in
``.ci/run`` on a clean clone of 466bfd2, extracted column). Each cell gives the time back into the band and
the time back to within 0.1 VDD of the level before the strike, in ns, and 10 is the whole window (no
return). After a read the struck Q starts from the level the read left (Q 1.08 V and S1 1.06 V at tt,
1.08 V). At 1.32 V a 20 fC strike at a low S0 or S1, or at a high QB, moves it by less than the 0.132 V
band and counts as recovered at once (0.00).

At 0.90 V (band / back to the level before the strike, ns):

============================  =============  =============  =============  =============  =============
strike                        tt             ss_cold        ff_hot         sf_cold        fs_hot
============================  =============  =============  =============  =============  =============
stored 0, Q                   10 / 10        10 / 10        4.22 / 2.55    10 / 10        10 / 10
stored 0, QB                  0.37 / 0.37    10 / 0.55      0.30 / 0.30    0.35 / 0.35    0.40 / 0.40
stored 0, S0                  0.74 / 0.74    10 / 1.04      0.67 / 0.67    0.70 / 0.70    0.83 / 0.83
stored 0, S1                  0.40 / 0.40    0.57 / 0.55    0.37 / 0.37    0.49 / 0.49    0.39 / 0.39
stored 1, Q                   0.37 / 0.37    10 / 0.55      0.30 / 0.30    0.35 / 0.35    0.40 / 0.40
stored 1, QB                  10 / 10        10 / 10        4.24 / 2.56    10 / 10        10 / 10
stored 1, S0                  0.40 / 0.40    0.59 / 0.55    0.37 / 0.37    0.49 / 0.49    0.39 / 0.39
stored 1, S1                  0.74 / 0.74    10 / 1.05      0.67 / 0.67    0.70 / 0.70    0.83 / 0.83
stored 1, Q after a read      0.36 / 0.36    10 / 0.54      0.30 / 0.30    0.34 / 0.34    0.40 / 0.39
stored 0, QB after a read     0.36 / 0.36    10 / 0.54      0.30 / 0.30    0.34 / 0.34    0.40 / 0.39
stored 0, S0 and S1           1.85 / 1.85    3.55 / 3.55    1.21 / 1.21    2.05 / 2.05    1.65 / 1.65
stored 1, S0 and S1           1.86 / 1.86    3.54 / 3.54    1.22 / 1.22    2.05 / 2.05    1.65 / 1.65
stored 0, S0 and S1, 40 fC    2.03 / 2.03    3.43 / 3.42    1.45 / 1.45    2.24 / 2.24    1.85 / 1.85
stored 1, S0 and S1, 40 fC    2.03 / 2.03    3.42 / 3.41    1.44 / 1.44    2.24 / 2.24    1.85 / 1.85
============================  =============  =============  =============  =============  =============

At 1.08 V (band / back to the level before the strike, ns):

============================  =============  =============  =============  =============  =============
strike                        tt             ss_cold        ff_hot         sf_cold        fs_hot
============================  =============  =============  =============  =============  =============
stored 0, Q                   10 / 10        10 / 10        3.00 / 1.93    10 / 10        10 / 7.23
stored 0, QB                  0.24 / 0.24    0.32 / 0.32    0.19 / 0.19    0.21 / 0.21    0.28 / 0.28
stored 0, S0                  0.52 / 0.52    10 / 0.62      0.51 / 0.51    0.47 / 0.47    0.59 / 0.59
stored 0, S1                  0.24 / 0.24    0.51 / 0.26    0.26 / 0.26    0.24 / 0.24    0.27 / 0.27
stored 1, Q                   0.24 / 0.24    0.32 / 0.32    0.19 / 0.19    0.21 / 0.21    0.28 / 0.28
stored 1, QB                  10 / 10        10 / 10        3.01 / 1.94    10 / 10        10 / 7.26
stored 1, S0                  0.24 / 0.24    0.51 / 0.26    0.26 / 0.26    0.24 / 0.24    0.27 / 0.27
stored 1, S1                  0.52 / 0.52    10 / 0.62      0.51 / 0.51    0.47 / 0.47    0.59 / 0.59
stored 1, Q after a read      0.24 / 0.24    0.32 / 0.32    0.19 / 0.19    0.21 / 0.21    0.28 / 0.27
stored 0, QB after a read     0.24 / 0.24    0.32 / 0.32    0.19 / 0.19    0.21 / 0.21    0.28 / 0.27
stored 0, S0 and S1           0.83 / 0.83    1.61 / 1.61    0.53 / 0.53    0.93 / 0.93    0.77 / 0.77
stored 1, S0 and S1           0.84 / 0.84    1.62 / 1.62    0.53 / 0.53    0.93 / 0.93    0.77 / 0.77
stored 0, S0 and S1, 40 fC    1.33 / 1.33    1.98 / 1.98    1.10 / 1.10    1.39 / 1.39    1.31 / 1.31
stored 1, S0 and S1, 40 fC    1.33 / 1.33    1.98 / 1.98    1.10 / 1.10    1.39 / 1.39    1.31 / 1.31
============================  =============  =============  =============  =============  =============

At 1.32 V (band / back to the level before the strike, ns):

============================  =============  =============  =============  =============  =============
strike                        tt             ss_cold        ff_hot         sf_cold        fs_hot
============================  =============  =============  =============  =============  =============
stored 0, Q                   10 / 10        10 / 10        2.09 / 1.45    10 / 10        7.98 / 4.08
stored 0, QB                  0.00 / 0.00    0.14 / 0.14    0.00 / 0.00    0.00 / 0.00    0.14 / 0.14
stored 0, S0                  0.39 / 0.39    0.41 / 0.41    0.39 / 0.39    0.35 / 0.35    0.44 / 0.44
stored 0, S1                  0.00 / 0.00    0.25 / 0.00    0.00 / 0.00    0.00 / 0.00    0.00 / 0.00
stored 1, Q                   0.00 / 0.00    0.14 / 0.14    0.00 / 0.00    0.00 / 0.00    0.14 / 0.14
stored 1, QB                  10 / 10        10 / 10        2.09 / 1.45    10 / 10        8.01 / 4.10
stored 1, S0                  0.00 / 0.00    0.25 / 0.00    0.00 / 0.00    0.00 / 0.00    0.00 / 0.00
stored 1, S1                  0.39 / 0.39    0.41 / 0.41    0.39 / 0.39    0.35 / 0.35    0.43 / 0.43
stored 1, Q after a read      0.00 / 0.00    0.13 / 0.14    0.00 / 0.00    0.00 / 0.00    0.14 / 0.14
stored 0, QB after a read     0.00 / 0.00    0.14 / 0.15    0.00 / 0.00    0.00 / 0.00    0.14 / 0.14
stored 0, S0 and S1           0.39 / 0.39    0.42 / 0.42    0.40 / 0.40    0.36 / 0.36    0.44 / 0.44
stored 1, S0 and S1           0.39 / 0.39    0.42 / 0.42    0.39 / 0.39    0.36 / 0.36    0.44 / 0.44
stored 0, S0 and S1, 40 fC    0.89 / 0.89    1.15 / 1.15    0.73 / 0.73    0.86 / 0.86    0.92 / 0.92
stored 1, S0 and S1, 40 fC    0.89 / 0.89    1.15 / 1.15    0.73 / 0.73    0.87 / 0.87    0.93 / 0.93
============================  =============  =============  =============  =============  =============


Single-node recovery, out of reach
  Single-node recovery misses its limits of 2 ns (1.08 V and up) and 4 ns (0.90 V) at every corner but
  ff_hot, where it takes 2.09 ns at 1.32 V, 3.01 ns at 1.08 V and 4.24 ns at 0.90 V. The low one of Q and
  QB is pulled down only through P5 or P6. After a strike lifts it, it falls quickly to about one PMOS
  threshold and then only by subthreshold current, so it stays above its band for microseconds. At
  ss_cold a strike at another node of the cell also leaves the low Q or QB a few millivolts above its
  band for longer than the window (0.091 V against 0.090 V at 0.90 V, 0.113 V against 0.108 V at
  1.08 V). Three attempts on each row are recorded ("snu_recovery, attempt 1" to "attempt 3" and
  "snu_recovery_low, attempt 1" to "attempt 3"), and the rows are printed unmet and out of reach. The
  analysis is in the rows-not-met document and the one-cell study.

Value after a strike
  The upset bench also reads every storage node of the struck cell 30 ns after each 20 fC strike and
  counts the strikes after which the cell holds the other value (``flips``). The count is 0 at every
  corner and supply, with the ss and sf transistors at 0.90 V and 125 C, and in each of eight
  mismatch samples of the column and its periphery at tt, 0.90 V, 125 C (rows ``upset_flips``,
  ``upset_flips_hot`` and ``upset_flips_mismatch``, same run). A strike at the low Q or QB is the
  weakest single strike when hot. It lifts Q, N6 then pulls qb_foot, which is also the n-well of P6,
  to VSS, and QB drains into that well while P5 and N3 bring Q back. With N3 and N6 at 0.4 um the cell
  holds such a strike of 25 fC at every corner at 0.90 V and 125 C, while at ss_cold, 0.90 V a strike
  of 25 fC at the high Q or QB flips it (``signoff sim signoff/athrix.toml upset --at qs=25e-15`` on
  466bfd2, extracted column, each cell read 30 ns after its strike).

Double-node recovery
  The double strike recovers within 4 ns at 0.90 V at every corner (3.55 ns at ss_cold), and within 2 ns
  at 1.08 and 1.32 V at every corner (1.62 ns at ss_cold, 1.08 V). At 40 fC (stretch rows) it recovers
  in 0.73 to 1.98 ns from 1.08 V up and in 1.44 to 3.43 ns at 0.90 V. At ss_cold Q, S0 and S1 come back
  together once S0 is recharged through P1, whose gate Q the struck S1 has lifted through the gate of
  P5, and P1 and P4 are 0.5 um wide for that return.

Cell and column
---------------

The cell is drawn once in Magic and placed 16 times in the column, every second row mirrored so that
neighbouring rows share a supply rail (the drawn-column document gives the tile, its wells and ties, and
the extraction). Sizes are drawn as ``make layout`` prints them on 466bfd2, and the wiring is that of the
column's sign-off run in the clean-clone ``.ci/run`` of 466bfd2 (``signoff run signoff/athrix_column.toml``).

=====================  ========================
Item                   Drawn
=====================  ========================
cell (tile)            13.51 um by 8.31 um, 112.27 um2
column of 16 cells     13.51 um by 133.36 um, 1801.7 um2
storage-node wiring    1.48 fF (Q), 1.53 fF (QB), 1.41 fF (S0), 1.24 fF (S1), extracted
bitline wiring         21.2 fF (BL), 25.6 fF (BLN), no coupling between them, extracted
=====================  ========================

The first drawn tile, which ran every storage node on a Metal1 lane across its width, was 19.89 um by
7.70 um (153.15 um2) and carried 5.1 to 6.8 fF of wiring on each storage node.

The node spacing is the smallest drawn distance between the diffusions of each pair of storage nodes, and
the same with the island wells of P5 (q_foot, counted with Q) and P6 (qb_foot, counted with QB), over the
cell, the mirrored rows above and below and the columns that abut on either side. A double strike on QB
and S0, or on QB and S1, flips the cell, so the reference paper asks for a wide separation of those pairs
(Section II.B), and every diffusion and well of QB is drawn at least 2 um from every diffusion of S0 and S1.

=========  ==================  ==========================
Pair       diffusion (um)      diffusion or well (um)
=========  ==================  ==========================
Q, QB      1.60                1.60
Q, S0      2.58                2.58
Q, S1      2.00                2.00
QB, S0     2.00                2.00
QB, S1     2.58                2.58
S0, S1     1.60                1.60
=========  ==================  ==========================

.. image:: plots/column_layout.png

The split wordline
------------------

The reference cell has one wordline on all four access devices (Design of A Highly Reliable and Low-Power
SRAM With Double-Node Upset Recovery for Safety-critical Applications, Section II.A). Athrix splits it.
WLS opens N8 and N10, which join S1 to BL and S0 to BLN, on every access, and WLQ opens N7 and N9, which
join Q to BL and QB to BLN, on writes only. A write still uses all four devices as in the reference, and
the row driver raises WLQ only when WE is registered high.

With one wordline a read ties the low one of Q and QB to a bitline held at VDD. P5 and P6 cannot pull a
node below a PMOS threshold, so the read lifts that node to about VDD/2, and it stays near 0.45 V for
microseconds after the read, with P1 and P3 starved of gate drive. A strike at QB right after such a read
was estimated in the design review to flip the cell at ss_cold and 0.90 V (finding 2). The split wordline reads through N8, N4 and
N5 (or N10, N1 and N2) and never connects Q or QB to a bitline, and the upset bench's strikes right after a
read show that the cell keeps its value.

The model
---------

The model (``model/athrix.sv``) is a real-number SystemVerilog model with the macro's pins, one module a
block: the control's own RTL with its clock-to-output delay, the replica bitline and detector with the
SPEED tap, the decoder and wordline delay, the bitline slew from the cell's read current and the bitline
capacitance, the sense delay against the split, and the output stage. It stores data, reads and writes in
both modes, and gives DOUT its time. The model bench fits its parameters at each corner from block
simulations on transistors, reads a word of ones in the model and on the whole macro, and compares the
two fast-mode access times. The specification holds the model within 15 % of the transistors at each
corner.

The fitted parameters and both access times of the sign-off run of 466bfd2 (model bench at 1.08 V and fast
mode at each corner, blocks and macro on the extracted column) are:

====================================  =========  =========  =========  =========  =========
quantity                              tt         ss_cold    ff_hot     sf_cold    fs_hot
====================================  =========  =========  =========  =========  =========
CLK to ACT (ps)                       306        386        232        292        307
ACT to WLEN (ps)                      278        349        217        264        287
WLEN to wordline (ps)                 415        523        333        419        416
replica wordline to RBL start (ps)    80.8       83.3       67         59.5       106
C_RBL (fF)                            137        174        98.3       167        78.9
I_REPLICA (uA)                        51.2       40         59.1       45.1       53.7
V_DET (V)                             0.605      0.573      0.646      0.625      0.592
detector to SAE (ps)                  181        224        154        187        185
I_CELL (uA)                           51.2       40         59.1       45.1       53.7
C_BL (fF)                             40.4       39         40.2       38.1       42.6
T_SENSE (ps)                          170        209        148        184        165
TAU (ps)                              10.1       11.5       10.2       10.2       10.8
output stage, rise (ps)               354        443        293        350        371
model access (ns)                     1.88       2.37       1.5        1.87       1.89
macro access (ns)                     1.91       2.43       1.52       1.91       1.94
error (%)                             2.04       2.59       1.1        1.98       2.16
====================================  =========  =========  =========  =========  =========

The model reads 1.1 to 2.6 % early at every corner. It takes the replica wordline to rise with a data
wordline, while in the macro the replica's wordline rises 16 to 55 ps after the drawn data wordline
(``wl_skew_ps`` of the read bench), which is of the size of the difference. C_RBL is an effective capacitance fitted from the two taps, and
it also holds the tap switch's resistance in the fast mode. The model's default parameters
(``model/athrix_typical.sv``) are the fit at tt and 1.2 V with the control block's write cycle, and the
logic bench runs with them.

Control logic
-------------

The control is the synthesisable RTL ``athrix_ctrl`` (23 registers, the 16 DIN registers behind two kit clock
gates enabled by CE and WE). Its reset test runs in Icarus with
every input unknown and RST_N asserted, on the RTL and on the gate netlist that the transistor benches
simulate, and counts the outputs still unknown. The kit's OpenROAD flow places and routes it, and
OpenSTA times the routed netlist with its extracted parasitics at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners with a 5 % derate, at a 6 ns clock with 0.5 ns of input setup and outputs due
1 ns after the edge. DONE clears the cycle flag asynchronously and is constrained by its measured edges,
so the recovery and removal of that clear are timed.

=================  ==========================================  ======================
Check              Figure                                      Limit
=================  ==========================================  ======================
logic_reset        0 unknown outputs, RTL and gate netlist     0
logic_bench        0 failed checks of 441                      0
flow_setup         0.074 ns (slow corner)                      not negative
flow_hold          0.033 ns (fast corner)                      not negative
flow_violations    0                                           0
=================  ==========================================  ======================

These figures come from the ``logic`` and ``flow`` benches of the sign-off run of 466bfd2. OpenSTA also
times the enable of each clock gate against CLK with the cell's own setup and hold arcs, on the path from
the CE or WE pin through an input buffer, a NAND2 and an inverter (``signoff sim signoff/athrix.toml flow`` on a221860,
routed control: 0.135 ns of setup slack at the slow corner and 0.074 ns of hold slack at the fast corner). The flow puts the two gates
directly on CLK and the seven other registers behind one buffer (``flow/clock_tree.tcl``), and adds hold
buffers on DIN for the gated clock.

Plots
-----

.. image:: plots/read_cycle.png

.. image:: plots/strikes.png

.. image:: plots/access_supply.png

.. image:: plots/column_layout.png

The plots are drawn by ``scripts/plot_figures.py``. The read cycle is the read bench at ss_cold, 1.08 V,
fast mode, and the strikes are the upset bench at tt, 1.08 V, both from the sign-off run of 466bfd2 on the
extracted column. Access time against supply comes from the characterisation table above, and the layout
plot from ``make layout-plot``.
