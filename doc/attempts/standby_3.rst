standby, attempt 3: write access devices N7 and N9 at 0.3 um
============================================================

Row ``standby``: macro VDD current with the clock stopped, at most 5 uA at ff_hot (fast process, 1.32 V,
125 C). Third of the three attempts in the rows-not-met document (Rows not met, "Standby current").

Change
------

The write-only access devices N7 and N9 of the cell went from 0.5/0.13 to 0.3/0.13 um, in
``cells/hrlp16t.sch`` and in the size table of ``layout/athrix_column.tcl``, so that the extracted column
carries them too. The bitlines leak into the cells through the access devices, and that leakage is most
of the precharge supply; an off NMOS leaks less when narrower, not when longer (Design failures, "Longer
NMOS leaks more").

Run
---

``signoff sim signoff/athrix.toml standby --corner ff_hot`` and ``signoff sim signoff/athrix.toml pattern
--corner ss_cold --at speed=0 --at vdd=0.9``, on the adopted periphery of that time and the extracted column
in every column position: a working copy of 2f28c4f, the merge of the standby split, the lengthened
periphery PMOS and the read stop, with the two files changed and ``make all``. The change was never
committed; a9e462c, the commit after 2f28c4f, records the attempt. The standby bench is the one of 2f28c4f
(``benches/standby.sp`` as that merge left it, with a 1 ns largest step): each block on its own supply
through ``athrix_split``, each supply averaged over 10 ns windows from 10 ns after the last CLK edge, and
the first window whose total agrees with the one before within 2 % taken.

For this record the attempt and the unchanged 2f28c4f were run again with both commands in fresh clones
(``make all``, then the commands above). The rerun of the attempt gives the recorded 8.18 and 1.44 uA and 32
wrong bits again, which places the attempt on that commit. The attempt was also run on e20ddf9, the current
design with the wordline driver PMOS back at full strength, in a copy (``cp -a``, not kept) with the same
two files changed, ``make all`` and ``signoff sim signoff/athrix.toml standby --corner ff_hot -j 2`` and
``pattern --corner ss_cold,sf_cold --at speed=0 --at vdd=0.9 -j 2``.

Figures
-------

=====================  =============  =========
block (uA)             2f28c4f        attempt 3
                       as committed
=====================  =============  =========
cells                  2.84           2.81
precharge              1.62           1.44
row decoder            0.46           0.46
control                1.74           1.74
sense amplifiers       0.83           0.83
replica timer, column  0.82           0.82
write drivers          0.07           0.07
total (``idd_ua``)     8.39           8.18
=====================  =============  =========

The attempt gave 8.18 uA against the limit of 5 uA (8.1756 uA in the rerun), with 1.44 uA in the
precharge supply. Against the same commit unchanged, which gives 8.39 uA with 1.62 uA in the precharge
supply, the narrower devices cut the bitline leakage by 0.18 uA and the total by 0.21 uA, far short of the
3.4 uA that the row needs. The window from 20 to 30 ns after the last edge was the first to agree in both
runs.

The pattern bench lost both written words at ss_cold and 0.90 V in the slow mode (32 wrong bits against
the ``function_slow`` limit of 0), and the change was not kept for that, the write being put down to N7
no longer overpowering P2. The rerun shows that 2f28c4f unchanged loses the same 32 bits: its wordline
driver PMOS, 2/0.3 um from standby attempt 1, lost every write on the extracted column (Design failures,
"Writes lost on the drawn wordline"). So that run does not show the narrower N7 losing the write.

On e20ddf9 the attempt writes and reads the pattern with no wrong bit at ss_cold and sf_cold, 0.90 V, slow
mode, and the standby bench gives 8.90 uA against 9.11 uA for e20ddf9 unchanged (precharge 1.36 against 1.58
uA, cells 2.35 against 2.33 uA, every other block the same). The change cuts 0.20 uA there, 0.22 uA of it in
the precharge supply, and leaves the row 3.9 uA above its limit. It is not in the design; the other rows
were not run with it.