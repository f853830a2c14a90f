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

Looser truncation-error bound where only wrong bits count
  The checkerboard and pattern benches, which judge only wrong bits, use trtol 14 in place of 7. A
  checkerboard part at tt in the slow mode fell from 14,268 to 11,745 Newton iterations and still read no
  wrong bit. The benches that time a figure keep the default, since trtol 14 moved the read bench's access
  time by 3 % (Design failures, "Looser time-step control moved access time").

Upset step
  The upset bench takes a 100 ps largest step in place of 20 ps; the strikes' edges still set the step
  where they act. At tt, 1.08 V the double-node figure moved from 0.9002 to 0.8984 ns and the 40 fC one
  from 3.1436 to 3.1513 ns, and the run took 21 s in place of 60 s.

Split step
  The split bench takes a 100 ps largest step in place of 50 ps. At tt the split of one sample moved from
  238.5 to 240.6 mV in the slow mode and from 245.8 to 244.5 mV in the fast mode, and the slow-mode run
  took 17 % fewer iterations (2 % in the fast mode).

Planted read-access fault on the column
  The fault that puts the read access devices on the wrong bitlines is judged by the drawn column's own
  row (column_function, ten column runs of a few seconds) instead of split_fast (40 mismatch runs of the
  column with its periphery, about 14 CPU-minutes).

Levers tried and dropped
  A 250 ps largest step in the function benches: with trtol 14 the pattern run at sf_cold in the fast
  mode stopped with 'timestep too small' at the bench's clock buffer, and with trtol 7 alone it saved
  less than trtol 14 at 100 ps. A 200 ps step in the split bench took 2,947 iterations in the slow mode
  against 3,053 at 100 ps and 3,698 at 50 ps, and was not taken; a 200 ps step made the offset bench
  slower. A 1 ns step and the trapezoidal method are in the design failures.

Per bench
---------

CPU-minutes. "First cut" is the plan's table. "Before" is the clean-clone ``.ci/run`` of the design with the
extracted column in every bench, before the levers above (CI CPU not printed, since that run stopped on the
planted fault). "After" is the clean-clone ``.ci/run`` of the commit whose whole-macro traces stop after the
trailing CLK edge (2026-12-24), which holds every lever above: 1,704 s of wall time on 8 cores and
190.3 CPU-minutes in the children of ``.ci/run``. A clean-clone run of the commit before the three-cycle
read plan, the 100 ps split step and the shorter traces printed 187.3 CPU-minutes in 1,718 s, and one of
a later commit that changed only documents and a docstring printed 195.4 CPU-minutes in 1,728 s, with the
same figures and 72.0 CPU-minutes in the checkerboard. A clean-clone run of the commit that gave these
ranges in the documents printed 179.1 CPU-minutes in 1,616 s, again with the same figures.

=============================  =====  =========  ======  =====  ====
bench                          runs   first cut  before  after  aim
=============================  =====  =========  ======  =====  ====
checkerboard                   8      85         76.0    68.2   36
pattern                        15     65         52.4    40.3   26
read                           12     58         47.5    27.8   18
standby, energy                2      23         20.1    3.0    7
upset                          15                11.9    4.6
split                          80                27.9    27.3
sa_offset                      120               8.8     10.1
upset, split, sa_offset        215    44         48.6    42.0   20
planted read-access fault      40/10             14      2.0
=============================  =====  =========  ======  =====  ====

The planted fault's "before" is 40 split runs at about 21 s each (that run crashed them on a ``.ic``
name, Design failures); "after" is its ten column runs in the drawn column's configuration.

The Newton iterations of the same benches fell as follows: checkerboard 105,163 to
87,371, pattern 59,174 to 47,710, read 51,363 to 32,707, split 267,546 to 233,004. The CPU time of one
iteration, taken as a bench's elapsed time over its iterations, varied by about 10 % from run to run on
this machine (checkerboard 42 ms in the run that printed 187.3 CPU-minutes, 47 ms in the run above), so a whole run lands between about 179 and 195
CPU-minutes, mostly over the budget.

Not met
-------

The whole run stays around and mostly above the plan's 180 CPU-minutes, and far above its aim of 150,
with the model and the logic benches still to come. Its simulations are bound by iterations, not by time points: each
whole-macro cycle that switches costs 500 to 700 iterations of about 45 ms, and the locked rows fix the
cycles (64 checkerboard cycles in each mode, four in each of 15 pattern runs, three in each of 12 read
runs). The levers the plan names are used, and the looser step control is kept to the benches that judge
only wrong bits. ``ci_cpu_time`` stays in ``signoff/pending`` with this figure, after three recorded
attempts: the node set of the periphery, the larger step and looser control tried on the timing benches
(Design failures), and the levers of this document.
