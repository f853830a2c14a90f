standby, attempt 1: wordline driver PMOS at 2/0.3 um
====================================================

Row ``standby``: macro VDD current with the clock stopped, at most 5 uA at ff_hot (fast process, 1.32 V,
125 C). First of the three attempts in the rows-not-met document (Rows not met, "Standby current").

Change
------

The wordline driver PMOS of ``row_driver``, MPWLS and MPWLQ, went from 4.5/0.15 and 5.5/0.15 um to
2/0.3 um. The row decoder drew 1.49 uA in the first cut, and in the kit's ff model at 125 C an off PMOS
leaks less at a longer length (Design failures, "Longer NMOS leaks more"). The change is commit b423e5c.

Run
---

``signoff sim signoff/athrix.toml standby --corner ff_hot``, on the schematic, with the standby bench of
1409a9d: each block on its own supply through ``athrix_split``, each supply averaged over 10 ns windows
from 10 ns after the last CLK edge, and the first window whose total agrees with the one before within 2 %
taken. The netlist of this stage carried the replica timer of eec169e (attempt 1 of the read energy) and
not yet the sense amplifiers of f7d0836, so no single commit holds it: it is eec169e with
``cells/sense_amp.sch`` taken from f7d0836's parent. The same command on that tree gives the figures below
again (8.1436 uA, rerun for this record).

Figures
-------

=====================  =========  =========
block (uA)             first cut  attempt 1
=====================  =========  =========
cells                  2.61       2.43
precharge              1.36       1.41
row decoder            1.49       0.46
control                1.74       1.74
sense amplifiers       1.37       1.31
replica timer, column  0.81       0.72
write drivers          0.07       0.07
total (``idd_ua``)     9.45       8.14
=====================  =========  =========

The decoder fell from 1.49 to 0.46 uA and the total from 9.45 to 8.14 uA against the limit of 5 uA; the
wider detector PMOS and tap of the read energy's attempt 1 moved the timer to 0.72 uA. The window from 20
to 30 ns after the last edge was the first to agree. The change was adopted, and later undone for the
drawn wordline, whose extracted wire load made every write fail with the longer PMOS (Design failures,
"Writes lost on the drawn wordline", commit 5c1e65d), so the extracted design loses the decoder's share.
