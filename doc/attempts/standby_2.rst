standby, attempt 2: sense-amplifier latch and DOUT PMOS at 0.2 um
=================================================================

Row ``standby``: macro VDD current with the clock stopped, at most 5 uA at ff_hot (fast process, 1.32 V,
125 C). Second of the three attempts in the rows-not-met document (Rows not met, "Standby current").

Change
------

In each sense amplifier the SR latch PMOS that do not load the StrongARM outputs, MPHB, MPHNB and the
reset pull-up MPHNC, went from 1/0.13 to 1/0.2 um, and the DOUT PMOS MPDOUT from 2/0.13 to 2/0.2 um.
MPHA and MPHNA were left alone, because they load the StrongARM outputs and the balance of those loads
sets the decision memory. An off PMOS leaks less at a longer length in the kit's ff model at 125 C
(Design failures, "Longer NMOS leaks more"). The change is commit f7d0836.

Run
---

``signoff sim signoff/athrix.toml standby --corner ff_hot``, on the schematic, with the standby bench of
1409a9d (each block on its own supply through ``athrix_split``, each supply averaged over 10 ns windows
from 10 ns after the last CLK edge, and the first window whose total agrees with the one before within 2 %
taken), on commit eec169e, which holds this attempt, attempt 1 and the replica timer of the read energy's
attempt 1. The same command on eec169e gives the figures below again (7.6505 uA, rerun for this record).

Figures
-------

=====================  =========  =========
block (uA)             attempt 1  attempt 2
=====================  =========  =========
cells                  2.43       2.43
precharge              1.41       1.41
row decoder            0.46       0.46
control                1.74       1.74
sense amplifiers       1.31       0.82
replica timer, column  0.72       0.72
write drivers          0.07       0.07
total (``idd_ua``)     8.14       7.65
=====================  =========  =========

The sense amplifiers fell from 1.31 to 0.82 uA and the total to 7.65 uA against the limit of 5 uA. The
window from 20 to 30 ns after the last edge was the first to agree. The change was adopted and stands in
the current design.
