CPU time of CI
==============

``.ci/run`` prints its wall time and, with the shell's ``times``, the CPU time of every process that it
started. The plan holds the whole run to 180 CPU-minutes and aims at 150, because CI must land within
120 minutes on a machine that may have only two cores. This document gives the CPU time of each bench
before and after the levers below, as the sum of ngspice's "Total elapsed time" over the runs of that bench
in the run named (one thread a run, so elapsed time stands for CPU time while no run waits for a core;
the upset deck prints no statistics, so its figure is the sum of each run's start-to-end time).

Where the time goes
-------------------

A whole-macro run (6,065 transistors) costs about 42 ms of CPU a Newton iteration, 95 % of it in the
evaluation of the transistor models, and three to five iterations a time point while the macro switches
(read bench at tt, 1.08 V, fast mode, before the levers: 4,057 iterations, 980 time points, 174 of 189 s in the model load).
Each run also spends about 19 s reading and expanding the netlist, since the kit's transistor wraps its
model card in the subcircuit of every instance (about 800,000 deck lines after expansion), and before this
work about 20 s on its operating point, in 26 iterations.

Time points that the 100 ps largest step sets in idle stretches are cheap: they converge in one or two
iterations. On the read bench at tt, 0.90 V, slow mode, a largest step of 1 ns in place of 100 ps removed
447 of 1,116 accepted time points but only 531 of 4,564 iterations (12 %), and 250 ps removed 340 of 1,116
and 7 % of the iterations. So the largest step is a weak lever here, unlike what the plan expected; the
iterations follow the switching.

Levers
------

Words held from the start
  The read bench holds all ones in row 5 and writes all zeros into row 10, then reads row 5 and row 10:
  every DOUT rises in the first read, which follows a write of the opposite data on every bitline, and
  falls in the second (three cycles in place of five). The standby bench holds every word and stops the
  clock after the idle cycles, with a 1 ns largest step in its settling tail, and the energy bench holds
  every word and reads rows 0 and 1. Their figures move as the design does, not with the lever: the read
  at ss_cold, 1.08 V, fast mode gave 2.5285 ns against 2.5271 ns with a four-cycle plan, and at tt the
  four-cycle plan gave 1.9684 ns as the five-cycle plan did.

Trace ends after the trailing edge
  The whole-macro decks that end with an idle cycle stop 0.5 ns after its CLK edge instead of running it
  to its end, since the post steps sample the last read just before that edge. The checkerboard deck
  now has that trailing edge too, as the other decks had.

Start without an operating point
  ``make`` writes the reset level of every periphery node as a ``.ic``; with the cells' words and the wells
  of P5 and P6 the whole-macro decks start their transient from them (``uic``). On the read bench at tt,
  1.08 V, fast mode this saved about 20 CPU-s a run and gave 1.96825 ns in place of 1.9684 ns.

Looser step control where only wrong bits count
  The checkerboard and pattern benches, which judge only wrong bits, use trtol 14 in place of 7 and a
  relative tolerance of 2e-3 in place of 1e-3. With trtol 14 alone a checkerboard part at tt in the slow
  mode fell from 14,268 to 11,915 Newton iterations. Reltol 2e-3 took it to 9,874 (542 to 426 s, alone on
  the machine), still with no wrong bit, and its SAE edges stayed within 42 ps of those at 1e-3. These are
  runs of the deck that ``signoff sim signoff/athrix.toml checkerboard --corner tt --at speed=0 --at part=0``
  wrote (extracted column), run again by hand with only the options changed. The 15
  pattern runs fell from 47,710 to 41,844 iterations, with no wrong bit at any corner
  (``signoff sim signoff/athrix.toml pattern``). The benches that time a figure keep the defaults, since
  trtol 14 moved the read bench's access time by 3 % (Design failures, "Looser time-step control moved
  access time").

Upset step
  The upset bench takes a 100 ps largest step in place of 20 ps; the strikes' edges still set the step
  where they act. At tt, 1.08 V the double-node figure moved from 0.9002 to 0.8984 ns and the 40 fC one
  from 3.1436 to 3.1513 ns, and the run took 21 s in place of 60 s.

Split step
  The split bench takes a 100 ps largest step in place of 50 ps. At tt the split of one sample moved from
  238.5 to 240.6 mV in the slow mode and from 245.8 to 244.5 mV in the fast mode, and the slow-mode run
  took 17 % fewer iterations (2 % in the fast mode).

Offset by bisection
  The offset bench applies a static difference between BL and BLN, fires the sense amplifier once from
  reset and halves the span of 160 mV by the decision, ten times, in place of clocking 80 decisions over
  a 240 ns input ramp. A sample costs about 1 s of CPU in place of 4 s, the offset is resolved to 0.16 mV
  in place of 2 mV, and no decision carries the memory of the one before it. On the sense amplifier's
  schematic, thirty samples at tt, 1.08 V gave a sigma of 9.27 mV against 9.38 mV from the ramp, and
  thirty at ss_cold, 0.90 V gave 7.85 mV (``signoff sim signoff/athrix.toml sa_offset --samples 30``).

Planted read-access fault on the column
  The fault that puts the read access devices on the wrong bitlines is judged by the drawn column's own
  row (column_function, ten column runs of a few seconds) instead of split_fast (40 mismatch runs of the
  column with its periphery, about 14 CPU-minutes).

March in the checkerboard
  Each checkerboard part is a march of 20 cycles in place of 16 cycles of writes and reads (Design review,
  finding 20). The cells start at the inverse of their words from their ``.ic``, so the march needs no first
  pass of writes, and the deck has no idle reset cycle in front, which had cost 319 Newton iterations
  (14 CPU-s) in the slow mode. The part at tt in the slow mode (``signoff sim signoff/athrix.toml
  checkerboard --corner tt --at speed=0 --at part=0``, extracted column) took 9,874 iterations before and
  11,959 as a march, and the eight runs 85,374 iterations in place of 70,599.

Levers tried and dropped
  A 250 ps largest step in the function benches: with trtol 14 the pattern run at sf_cold in the fast
  mode stopped with 'timestep too small' at the bench's clock buffer, and with trtol 7 alone it saved
  less than trtol 14 at 100 ps. On the checkerboard part named above, reltol 3e-3 gave 9,600 iterations,
  trtol 28 with reltol 1e-3 gave 10,036, and trtol 28 with reltol 2e-3 or 3e-3 gave 9,576 and 9,399, so
  the looser settings add little to reltol 2e-3 and were not taken. The trapezoidal method took 10,467
  iterations with trtol 14 and 11,707 with trtol 7. An absolute current tolerance of 1e-10 A, or a
  voltage tolerance of 10 uV, made that run slower, and each was stopped unfinished after 13 minutes
  against 9 minutes for the default. A 200 ps step in the split bench took 2,947 iterations in the slow
  mode against 3,053 at 100 ps and 3,698 at 50 ps, and was not taken, and a 200 ps step made the earlier
  ramp offset bench slower. A 1 ns step and the trapezoidal method on the read bench are in the design
  failures. A 250 ps largest step cut the march's slow-mode part 0 at tt to 10,877 iterations with no
  wrong bit, but part 2 in the slow mode stopped with 'timestep too small' in the bench's clock buffer.

Per bench
---------

CPU-minutes. "First cut" is the plan's table. "Before" is the clean-clone ``.ci/run`` of the design with the
extracted column in every bench, before the levers above (CI CPU not printed, since that run stopped on the
planted fault). "Held words" is the clean-clone ``.ci/run`` of the commit whose whole-macro traces stop
after the trailing CLK edge (2026-12-24), with every lever above but the looser relative tolerance and the
bisection: 1,704 s of wall time on 8 cores and 190.3 CPU-minutes in the children of ``.ci/run``. Three
more clean-clone runs of that design printed 179.1, 187.3 and 195.4 CPU-minutes. "Bisect" is the clean-clone
``.ci/run`` of the commit that brought the bisection and reltol 2e-3 (2026-12-25): 1,404 s on 8 cores and
154.7 CPU-minutes, with the same figures but the offset sigma (9.27 mV in place of 9.38 mV).

=========================  =====  =========  ======  ==========  ======  =====  ===
bench                      runs   first cut  before  held words  bisect  march  aim
=========================  =====  =========  ======  ==========  ======  =====  ===
checkerboard               8      85         76.0    68.2        48.7    58.9   36
pattern                    15     65         52.4    40.3        34.0    31.0   26
read                       12     58         47.5    27.8        24.8    21.4   18
standby, energy            2      23         20.1    3.0         3.1     2.0    7
upset                      15                11.9    4.6         4.6
split                      80                27.9    27.3        29.0    18.7
sa_offset                  120               8.8     10.1        3.5     2.1
upset, split, sa_offset    215    44         48.6    42.0        37.1           20
planted read-access fault  40/10             14      2.0         2.0
=========================  =====  =========  ======  ==========  ======  =====  ===

"March" is the clean-clone ``.ci/run`` of 298c01d (2026-12-25), with the checkerboard as a march, the
pattern bench at the default trtol, the smaller sense amplifier and the clock gates: 1,525 s on 8 cores
and 168.5 CPU-minutes. Its figures are the sum of each bench's ``cpu_s`` over its runs; the upset deck
prints none, and the model bench prints its own runs' times in its log only, so those are not given.
Against the run of 14031ae the checkerboard took 10.2 CPU-minutes more for its 20 cycles a part, while
the split and read benches took 10.3 and 3.4 less, for the smaller sense amplifier and for the time of an
iteration, which moves by 3 to 11 % between runs on this machine.

The planted fault's "before" is 40 split runs at about 21 s each (that run crashed them on a ``.ic``
name, Design failures). Its later figures are its ten column runs in the drawn column's configuration,
out of the column configuration's whole run, which the last two runs did not time on their own.

Newton iterations, summed over each bench's runs, in the "held words" run and now: checkerboard 87,371
and 70,599, pattern 47,710 and 41,844, read 32,707 in both, split 269,112 in both (303,654 with its
earlier 50 ps step, in the clean-clone run of 2026-12-24 that printed 187.3 CPU-minutes), sa_offset
2,447,565 and 622,666. The read and split benches did not change, and their CPU time moved by 3 to 11 %
between runs, which is how much the time of one iteration varies on this machine (42 to 47 ms in the
checkerboard). The sum over the benches above is 147.7 of the 154.7 CPU-minutes; the rest is the drawn
column's configuration, the build, the tests and the sign-off command itself.

Model, logic and flow
---------------------

The model bench runs five corners, and its planted fault five more. Alone on the machine one run took
80 CPU-s at ss_cold (``signoff sim signoff/athrix.toml model --corner ss_cold``, after the control
block's trace was lengthened), of which the macro's read is about 50 CPU-s and the control block 29, and
the five corners took 7.5 CPU-minutes together (``signoff sim signoff/athrix.toml model -j 3``, with the
control block's earlier write cycle). The macro's read starts at the first CLK edge after reset and ends a
cycle later, 9 ns in all, in place of the read bench's four cycles, and the control block runs the read
alone, since no read figure depends on its write cycle. The flow of the control took 50 to 65 CPU-s with
two cores, and the logic bench and the reset test a few seconds each.

The clean-clone ``.ci/run`` of 82f6dc8 (2026-12-25), the first with the model, the logic bench and the
flow, took 1,932 s of wall time on 8 cores and printed 135.9 CPU-minutes, but a characterisation run held
four of the cores for all of that time. The clean-clone run of 14031ae (2026-12-25), with the same design
and the same figures and alone on the machine, took 1,490 s and printed 159.1 CPU-minutes, 4.4 more than the
run of the bisection. The shared run's lower figure is not explained here, and the budget below takes the
run of 14031ae. The clean-clone run of e20e000, which failed on the model bench's control block at ss_cold,
is not counted.

Budget
------

The clean-clone ``.ci/run`` of 466bfd2 (2026-12-26, 2,025 s on 8 cores) printed 230.8 CPU-minutes, above
the plan's budget of 180 and its aim of 150, and that of 25b5afd, with the same design and the same
figures, printed 251.6 CPU-minutes in 2,214 s on the same machine. On two cores of that machine the run
would take at least 116 to 126 minutes, against the 120 that CI has. The earlier runs below, 168.9 CPU-minutes for 9400d09 and 177.4 for
f9eef13, were made on another machine. The design of 466bfd2 adds ten upset runs (the rows on the value
after a strike, 5.7 CPU-minutes for all 25 upset runs), and its cell does not change the work of the
whole-macro benches: a pattern run at tt, 1.08 V, fast mode, took 2,716 Newton iterations on e1ccb48 and
2,723 on the present design, 150 and 153 s side by side on this machine (``signoff sim
signoff/athrix.toml pattern --corner tt --at speed=1 --at vdd=1.08``). The rest is the time of an
iteration, 53 to 56 ms on this machine in the whole-macro benches of the run of 466bfd2 against 42 to 47 ms
in the earlier ones. The sum of ``cpu_s`` over each bench's runs gives:

=========================  =====  =======  =======  =======  =======
bench                      runs   298c01d  f9eef13  9400d09  466bfd2
=========================  =====  =======  =======  =======  =======
checkerboard               8      58.9     63.6     59.9     86.9
pattern                    15     31.0     32.8     30.4     39.9
read                       12     21.4     21.8     20.5     27.6
split                      80     18.7     19.3     19.2     24.3
sa_offset                  120    2.1      2.2      2.0      3.0
standby, energy            2      2.0      2.3      2.1      2.9
=========================  =====  =======  =======  =======  =======

The Newton iterations of the run of 466bfd2 are 93,072 (checkerboard), 48,120 (pattern), 33,397 (read)
and 258,057 (split). Against the run of 9400d09 on the earlier machine (168.9 CPU-minutes in 1,530 s),
the whole run took 1.37 times the CPU and the whole-macro benches 1.31 to 1.45 times. The budget is
therefore missed on this machine. Whether the present design keeps it on the earlier one was not run, and
no bench was made cheaper for it here.

The checkerboard takes trtol 12 in place of 14 since the redrawn tile (Design failures, "Checkerboard part
stopped by the time step on the redrawn tile"), and took 1.0 to 4.7 CPU-minutes more. The redrawn column holds
half the extracted wiring of the first one (214.5 against 430.8 fF), which did not shorten
the runs, since the transistors set the time of an iteration. On two cores of the earlier machine the runs of
f9eef13 and 9400d09 would take at least 85 to 89 minutes of wall time. The checkerboard, pattern and read
benches remain above their aims: each whole-macro cycle that switches costs 400 to 700 iterations of 42 to
56 ms, and the
locked rows fix the cycles (20 a part in the checkerboard's march, four in each of 15 pattern runs, three
in each of 12 read runs).
