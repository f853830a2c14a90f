.subckt replica_column RBL WLEN TAP VDD VSS

* dummy decode path, one predecoder output and one row driver as for row 0
xpredecoder VSS VSS WLEN rp0 rp1 rp2 rp3 VDD VSS predecoder
xrow rp0 rp0 VSS rwl rwlq VDD VSS row_driver

* fanout of the other three rows on rp0, and wire
xcrp0 rp0 VSS cparasitic c=12f

* gates of the 28 untapped access devices of a data wordline (17 fF), and its wire
* across 16 drawn columns (6.5 fF each, extracted) and from the decoder
xcrwl rwl VSS cparasitic c=125f

* two cells always, two more in the fast mode through the tap switch
xcell0 RBL rwl VSS VDD VSS replica_cell
xcell1 RBL rwl VSS VDD VSS replica_cell
xcell2 RBL rwl TAP VDD VSS replica_cell
xcell3 RBL rwl TAP VDD VSS replica_cell
xcell4 RBL VSS VSS VDD VSS replica_cell
xcell5 RBL VSS VSS VDD VSS replica_cell
xcell6 RBL VSS VSS VDD VSS replica_cell
xcell7 RBL VSS VSS VDD VSS replica_cell
xcell8 RBL VSS VSS VDD VSS replica_cell
xcell9 RBL VSS VSS VDD VSS replica_cell
xcell10 RBL VSS VSS VDD VSS replica_cell
xcell11 RBL VSS VSS VDD VSS replica_cell
xcell12 RBL VSS VSS VDD VSS replica_cell
xcell13 RBL VSS VSS VDD VSS replica_cell
xcell14 RBL VSS VSS VDD VSS replica_cell
xcell15 RBL VSS VSS VDD VSS replica_cell

* bitline wire, as the extracted BL of the drawn column (35.7 fF)
xcrbl RBL VSS cparasitic c=36f
.ends
