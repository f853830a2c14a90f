Drawn column
============

The array column ``athrix_column`` is drawn in Magic by ``layout/athrix_column.tcl``. The script paints one
HRLP16T cell into the tile ``hrlp16t_tile`` and places it 16 times, with every odd row mirrored so that
neighbouring rows share their supply rail. Every device size is a constant at the top of the script and
equals the schematic of the cell. ``make layout`` writes ``build/layout/athrix_column.gds``.

Tile
----

The tile is 13.51 um wide and 8.31 um high (112.27 um2), as ``make layout`` prints it on 466bfd2. The column of 16
tiles is 13.51 um by 133.36 um including the half rails at both ends, and the sign-off run below gives
1802.5 um2 for its bounding box, which includes the substrate ties on the two end rails.

The transistors sit in three rows of horizontal diffusion strips with vertical gates, so that each
storage node is wired within its own devices and no node runs across the tile.

=======================  ===============================================================
Row, from the VSS edge   Devices, in order along the strip
=======================  ===============================================================
S0 and S1, p-well        N10, N1, N2, N5, N4, N8 (BLN, S0, VSS, S1 and BL contacts)
P1 and P4, VDD well      P1 on the Q line, P4 on the QB line (S0, VDD, S1)
P2 and P3, VDD well      P3 on the Q line, P2 on the QB line (QB, VDD, Q)
=======================  ===============================================================

N1, P1 and P3 share one vertical poly line, the Q line, and N4, P4 and P2 share the QB line, so the gates
of Q and QB need no metal. P2 and P3 stand 2 um above P1 and P4, which keeps the QB drain of P3 2 um from
the S0 drain of P1. The feet and the access devices sit in the p-well beside the VDD well: N6 and N9 on
the left with the qb_foot well of P6 above them, and N3 and N7 on the right with the q_foot well of P5.
P5 and P6 are each drawn as two fingers of 2 um that share the Q or QB diffusion between them, and LVS
merges the fingers into the schematic's one device.

N1 and N2 share their foot diffusion, as do N4 and N5, and the foot nodes have no contact. N3 and N6 sit
one well space above the bridge of the VDD well, and the poly branches to their gates run 0.3 um above
their 0.4 um diffusion.

Storage-node wiring
-------------------

=========  ===================================================================================
Node       Wiring
=========  ===================================================================================
S0         first metal from the N10 and N1 contact up to the drain of P1, a branch to the N5 pad
           between the strip and P1, and a run to the gate pad of P6 under the qb_foot well
S1         first metal from the N4 and N8 contact up to the drain of P4, a branch under the strip
           to the N2 pad, and a run to the gate pad of P5 under the q_foot well
Q          the Q line, a branch of it in poly to N6, and first metal from its pad under P3 to the
           drain of P2, N7 and the middle diffusion of P5
QB         the QB line, a branch of it in poly to N3, and first metal from its pad above P2 to the
           drain of P3, N9 and the middle diffusion of P6
=========  ===================================================================================

The branches of the Q and QB lines cross the storage gap between P1 and P3 above the VSS ends of N6 and
N3, and the fingers of P5 and P6 are joined by poly under their strips.

=========  ==========================================================================
Layer      Use
=========  ==========================================================================
Metal1     storage nodes, feet, contact pads and the jogs to the bitlines
Metal2     BL and BLN over the whole height, VDD and VSS stubs to the rails
Metal3     VSS rail on the bottom edge, VDD rail on the top edge (0.40 um), WLS and WLQ
Metal4     one VDD and one VSS strap over the height of the column
=========  ==========================================================================

WLS runs over the S0 and S1 strip beside the VSS edge and WLQ over the access row of N7 and N9, 5.86 um
apart, and each reaches its gates through a stack of contact and vias on a poly pad. The rails are wide
lines and keep 0.24 um to WLS and WLQ.

Wells and ties
--------------

P1 to P4 are in one VDD n-well, which reaches the VSS edge through a neck left of the S0 and S1 strip, so
it runs the height of the column through every pair of rows. P5 is in its own n-well, tapped to q_foot,
and P6 in its own n-well, tapped to qb_foot, as in the schematic. Wells of different nets are at least
1.8 um apart (NW.b1), within the tile and across its edges, and the script stops if they are not. The
qb_foot well stands over the neck by that distance, which sets the height of the tile.

Magic writes nBuLay under every tapped n-well, and its GDS reader takes a smaller well island with
nBuLay as a pnp, which then fails LVS. The q_foot and qb_foot wells are therefore at least 2.30 um in each
direction, and the neck of the VDD well is 1 um wide, the width that nBuLay needs (NBL.a).

Every tile has two p+ substrate ties on its VSS edge, 0.8 by 0.4 um so that their pSD meets its area
rule, an n-well tap of the VDD well in the storage gap and one tap in each island well. The script checks
that every corner of an n+ diffusion lies within 20 um of a substrate tie (LU.b).

Node spacing
------------

``make layout`` prints the smallest drawn spacing between the diffusions of each pair of storage nodes
(the table below is its output on 466bfd2),
and the same with the island wells included. The q_foot well is counted with Q and the qb_foot well with
QB, because each holds the source diffusion of P5 or P6 on that node. The figures include the mirrored
rows above and below and the columns that abut on either side. Every diffusion of QB and the qb_foot well
are at least 2 um from every diffusion of S0 and S1, and the script stops if they are not. The QB to S0
figure (2.00 um) is from the QB drain of P3 to the S0 drain of P1 below it.

=========  ====================  ==========================
Pair       Diffusions (um)       Diffusions and wells (um)
=========  ====================  ==========================
Q, QB      1.60                  1.60
Q, S0      2.58                  2.58
Q, S1      2.00                  2.00
QB, S0     2.00                  2.00
QB, S1     2.58                  2.58
S0, S1     1.60                  1.60
=========  ====================  ==========================

Ports
-----

Every port is labelled on metal in the top cell.

============  ========  ==============================================
Port          Layer     Place
============  ========  ==============================================
BL, BLN       Metal2    bottom edge
WLS0..WLS15   Metal3    both side edges of their row
WLQ0..WLQ15   Metal3    both side edges of their row
VDD, VSS      Metal4    supply straps
============  ========  ==============================================

Extraction
----------

``signoff extract signoff/athrix_column.toml athrix_column`` writes the flat netlist with wiring
capacitance only. A cell's storage nodes are named ``xcell0_q``, ``xcell0_qb``, ``xcell0_s0`` and
``xcell0_s1`` there, and the foot nodes ``xcell0_s0_foot``, ``xcell0_s1_foot``, ``xcell0_q_foot`` and
``xcell0_qb_foot``. The figures below are the sums of the extracted capacitors on each net, couplings
included, in the netlist of the sign-off run below (``signoff run signoff/athrix_column.toml`` in the
clean-clone ``.ci/run`` of 466bfd2, extracted layout, 215.0 fF of wiring in all). Junction and gate capacitance come from the transistor
models and are not included. The island wells of P5 and P6 meet the p-substrate in a junction that neither
the extraction nor the transistor models hold, so its capacitance and leakage on q_foot and qb_foot are not
simulated. The storage nodes of the other 15 cells carry the same figures within
0.01 fF.

==============  ===========
Net             Wiring (fF)
==============  ===========
BL              21.2
BLN             25.6
BL to BLN       0
WLS0            3.67
WLQ0            1.70
WLS0 to WLQ0    0.091
xcell0_q        1.48
xcell0_qb       1.53
xcell0_s0       1.41
xcell0_s1       1.24
xcell0_q_foot   0.60
xcell0_qb_foot  0.79
==============  ===========

Each storage node carries less than the 2 fF that the plan allows, and Q, S0 and S1 less than the 1.5 fF
it aims at. The first drawn tile, which ran every node on a Metal1 lane across its 19.89 um width, carried
5.1 (Q), 6.8 (QB), 6.5 (S0) and 5.8 fF (S1), coupled WLS0 to WLQ0 by 3.2 fF and BL to BLN by 7.7 fF.

Sign-off
--------

``signoff run signoff/athrix_column.toml -j 2`` judges the GDS on the kit's KLayout deck (main and
maximal rules), matches it against the SPICE column with its HRLP16T cells, and simulates the extracted
netlist in the ``column`` bench. The precharge, write driver and sense amplifier are the schematic
netlists, included by the deck.

The bench drives WLS0, WLQ0, WLS15, WLQ15, PRE_N, the write enable, the data, SAE and RST_N through
sg13g2_buf_2 buffers on a bench supply, from sources with 100 ps edges. The other wordlines are held at
VSS. It runs nine 6 ns cycles: a read of cell 15, then for cell 0 a write of 0, a read, a write of 1 and a
read, and the same for cell 15. Every cell starts at 1, the opposite of the first value written, so every
read returns the opposite of the read before it. The post step samples DOUT at each strobe edge and
prints the wrong bits as ``errors``.

=========================================  ==============================================  =========
Item                                       Result                                          State
=========================================  ==============================================  =========
DRC                                        0 errors                                        met
LVS                                        match, 256 transistors and 36 ports             met
column_function, 0.90 and 1.32 V           0 wrong bits at every corner, extracted column  met
Planted fault, P5 and P6 wells on VDD      LVS fails, q_foot and qb_foot unmatched         caught
Planted fault, N8 and N10 on swapped BLs    column_function fails, 5 of 5 reads wrong      caught
=========================================  ==============================================  =========

In the clean-clone ``.ci/run`` of 466bfd2 the drawn column's configuration took 7 s for DRC, 1 s each for
LVS and extraction, 28 s for the ten column_function runs and 43 s for its two planted faults, on eight
cores.

.. image:: plots/column_layout.png

The plot shows the lowest two tiles of the column, drawn from the GDS by ``make layout-plot``.
