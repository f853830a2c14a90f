.subckt replica_column RBL WLEN TAP VDD VSS

* dummy decode path, one predecoder output and one row driver as for row 0, its read stop
* tied off so that RBL is never left floating near the detector threshold
xpredecoder VSS VSS WLEN rp0 rp1 rp2 rp3 VDD VSS predecoder
xrow rp0 rp0 VSS VSS rwl rwlq VDD VSS row_driver

* fanout of the other three rows on rp0, and wire
xcrp0 rp0 VSS cparasitic c=12f

* gates of the 16 access devices a data wordline has beyond the replica's (10 fF), and its wire
* across 16 drawn columns (3.67 fF each, extracted) and from the decoder
xcrwl rwl VSS cparasitic c=70f

* six cells always, all sixteen in the fast mode through the tap switch
xcell0 RBL rwl VSS VDD VSS replica_cell
xcell1 RBL rwl VSS VDD VSS replica_cell
xcell2 RBL rwl VSS VDD VSS replica_cell
xcell3 RBL rwl VSS VDD VSS replica_cell
xcell4 RBL rwl VSS VDD VSS replica_cell
xcell5 RBL rwl VSS VDD VSS replica_cell
xcell6 RBL rwl TAP VDD VSS replica_cell
xcell7 RBL rwl TAP VDD VSS replica_cell
xcell8 RBL rwl TAP VDD VSS replica_cell
xcell9 RBL rwl TAP VDD VSS replica_cell
xcell10 RBL rwl TAP VDD VSS replica_cell
xcell11 RBL rwl TAP VDD VSS replica_cell
xcell12 RBL rwl TAP VDD VSS replica_cell
xcell13 RBL rwl TAP VDD VSS replica_cell
xcell14 RBL rwl TAP VDD VSS replica_cell
xcell15 RBL rwl TAP VDD VSS replica_cell

* bitline wire, as the extracted BL of the drawn column (21.2 fF)
xcrbl RBL VSS cparasitic c=21f
.ends
