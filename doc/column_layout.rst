Drawn column
============

The array column ``athrix_column`` is drawn in Magic by ``layout/athrix_column.tcl``. The script paints one
HRLP16T cell into the tile ``hrlp16t_tile`` and places it 16 times, with every odd row mirrored so that
neighbouring rows share their supply rail. Every device size is a constant at the top of the script and
equals the schematic of the cell. ``make layout`` writes ``build/layout/athrix_column.gds``.

Tile
----

The tile is 19.89 um wide and 7.70 um high (153.15 um2), as ``make layout`` prints it. The column of 16
tiles is 19.89 um by 123.60 um including the half rails at both ends (2458.4 um2, the area figure of the
sign-off run below). The height is set by P5 and P6, whose 4 um wide diffusions stand in the device row,
and by the half of NW.b1 that their wells keep to the wells of the mirrored row.

The transistors sit in one row of horizontal diffusion strips with vertical gates, in this order from the
left edge:

=======================  ===============================================================
Strip                    Devices, in order along the strip
=======================  ===============================================================
NMOS, p-well             N10, N1, N2, N5, N4, N8 (BLN, S0, VSS, S1 and BL contacts)
PMOS, VDD well           P1, P4 (S0, VDD, S1)
n-well tap               VDD
PMOS, VDD well           P2, P3 (Q, VDD, QB)
NMOS, p-well             N7, then N9, then N3
PMOS, q_foot well        P5 and the q_foot well tap
NMOS, p-well             N6
PMOS, qb_foot well       P6 and the qb_foot well tap
=======================  ===============================================================

N1 and N2 share their foot diffusion, as do N4 and N5, and the foot nodes have no contact. N3 and N6
(0.2 um) are narrower than a contact with its active enclosure, so their end diffusions are widened to
0.30 um and step down 0.07 um (Gat.d) before the gate. Each gate runs down to a horizontal Metal1 lane of
its net. Each source or drain contact carries a stacked via to a short Metal2 stub that reaches its Metal1
lane, a Metal3 rail or a Metal3 bitline lane. The feet of P5 and P6 are joined to N3 and N6 on Metal1 in
the device row.

=========  ==========================================================================
Layer      Use
=========  ==========================================================================
Metal1     WLS, WLQ (across the tile), Q, QB, S0 and S1 lanes, device row pads, foot straps
Metal2     BL and BLN over the whole height, contact stubs
Metal3     VDD rail on one tile edge, VSS rail on the other (0.40 um), BL and BLN lanes
Metal4     one VDD and one VSS strap over the height of the column
=========  ==========================================================================

The BL and BLN lanes on Metal3 are placed 1.5 um apart because the first draft ran them 0.3 um apart over
the width of the tile, which coupled 19.4 fF between the bitlines. The rails are wide lines and keep
0.24 um to the bitline lanes.

Wells and ties
--------------

P1 to P4 are in one VDD n-well that runs the height of the column. P5 is in its own n-well, tied to
q_foot, and P6 in its own n-well, tied to qb_foot, as in the schematic. The tap of each of these wells is
placed beside the Q or QB source contact, 0.6 um above the contact row, and a Metal1 strap runs from the
foot contact over the source to the tap. Wells of different nets are at least 1.8 um apart (NW.b1). This
sets the width of the p-well between the wells and, across the shared VSS rail, the gap between the wells
of neighbouring rows.

The q_foot and qb_foot wells must be at least 2.30 um in each direction. Magic writes nBuLay under every
tapped n-well, and its GDS reader takes a smaller well island with nBuLay as a pnp, which then fails LVS.
The script widens them to 2.30 um, and with P5 and P6 at 4 um they are 4.62 um high.

Every tile has a p+ substrate tie beside the VSS rail at each of its three NMOS source contacts, and one
n-well tap in each well. The script checks that every corner of an n+ diffusion lies within 20 um of a
substrate tie (LU.b).

Node spacing
------------

``make layout`` prints the smallest drawn spacing between the diffusions of each pair of storage nodes,
and the same with the island wells included. The q_foot well is counted with Q and the qb_foot well with
QB, because each holds the source diffusion of P5 or P6 on that node. The figures include the mirrored
rows above and below and the columns that abut on either side. Every diffusion of QB and the qb_foot well
are at least 2 um from every diffusion of S0 and S1, and the script stops if they are not. The smallest QB
to S0 figure (2.00 um) is from the qb_foot well to the S0 diffusion of the next column.

=========  ====================  ==========================
Pair       Diffusions (um)       Diffusions and wells (um)
=========  ====================  ==========================
Q, QB      0.62                  0.62
Q, S0      2.02                  2.02
Q, S1      0.90                  0.90
QB, S0     3.11                  2.00
QB, S1     2.02                  2.02
S0, S1     0.78                  0.78
=========  ====================  ==========================

Ports
-----

Every port is labelled on metal in the top cell.

============  ========  ==============================================
Port          Layer     Place
============  ========  ==============================================
BL, BLN       Metal2    bottom edge
WLS0..WLS15   Metal1    both side edges of their row
WLQ0..WLQ15   Metal1    both side edges of their row
VDD, VSS      Metal4    supply straps
============  ========  ==============================================

Extraction
----------

``signoff extract signoff/athrix_column.toml athrix_column`` writes the flat netlist with wiring
capacitance only. A cell's storage nodes are named ``xcell0_q``, ``xcell0_qb``, ``xcell0_s0`` and
``xcell0_s1`` there, and the foot nodes ``xcell0_s0_foot``, ``xcell0_s1_foot``, ``xcell0_q_foot`` and
``xcell0_qb_foot``. The figures below are the sums of the extracted capacitors on each net in the netlist
of the sign-off run below (``signoff run signoff/athrix_column.toml -j 2``, extracted layout, 430.8 fF of
wiring in all). Junction and gate capacitance come from the transistor models and are not included.

==============  ===========
Net             Wiring (fF)
==============  ===========
BL              35.7
BLN             40.6
BL to BLN       7.7
WLS0            6.5
WLQ0            5.0
xcell0_q        5.1
xcell0_qb       6.8
xcell0_s0       6.5
xcell0_s1       5.8
xcell0_q_foot   0.9
xcell0_qb_foot  0.6
==============  ===========

The bitlines carry more than twice the 16 fF that the schematic column used to add as an estimate, which
is now removed from the SPICE column.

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

With its first fault alone, the whole run took 1.9 CPU-minutes (1 min 49 s user and 3 s system) and 60 s
of wall time on two cores of a shared machine. With both faults it took 3.8 CPU-minutes (3 min 45 s user
and 6 s system, ``time signoff run signoff/athrix_column.toml``) and 57 s on eight cores; the faults item
took 42 s in the clean-clone ``.ci/run`` of the commit whose whole-macro traces stop after the trailing
CLK edge. Each bench run took 7.7 to 9.7 CPU-s for 1,483 to 1,621 time
points.

.. image:: plots/column_layout.png

The plot shows the lowest two tiles of the column, drawn from the GDS by ``make layout-plot``.
