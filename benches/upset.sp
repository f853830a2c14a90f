athrix upset recovery of one column, 14 strikes each on its own cell

.include spice/athrix_column.sp

.param window=10n ta=200p tb=50p qs=20f qd=40f

* strike starts, one window apart
.param tq0=2n
.param tqb0={tq0+window}
.param ts00={tqb0+window}
.param ts10={ts00+window}
.param tq1={ts10+window}
.param tqb1={tq1+window}
.param ts01={tqb1+window}
.param ts11={ts01+window}
.param tdnu0={ts11+window}
.param tdnu1={tdnu0+window}

* reads start one window after the strike before them, and the calibration run in .control sets
* the lag from a read to its strike
.param calibrate=0 tcalibration=1n lag=0.9n
.param tread1={calibrate ? tcalibration : tdnu1+window}
.param tafter1={tread1+lag}
.param tread0={tafter1+window}
.param tafter0={tread0+lag}
.param tdnu40_0={tafter0+window}
.param tdnu40_1={tdnu40_0+window}
.param tstop={tdnu40_1+window+0.1n}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* column and periphery
xcolumn bl bln wls0 wls1 wls2 wls3 wls4 wls5 wls6 wls7 wls8 wls9 wls10 wls11 wls12 wls13 wls14 wls15
+ wlq0 wlq1 wlq2 wlq3 wlq4 wlq5 wlq6 wlq7 wlq8 wlq9 wlq10 wlq11 wlq12 wlq13 wlq14 wlq15 vdd 0 athrix_column
xprecharge bl bln pre_n vdd 0 precharge
xwrite bl bln d wen vdd 0 write_driver
xsense bl bln sae rst_n dout vdd 0 sense_amp
xload dout_load dout vbench 0 sg13g2_buf_1
xcdout dout 0 cparasitic c=10f

* controls
* reads of cell 10 (stored 1) and cell 11 (stored 0)
vidle idle 0 pwl(0 0)
vrst rst_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
vpre pre_in 0 pwl(0 0 {tread1} 0 {tread1+0.1n} {vdd} {tread1+0.8n} {vdd} {tread1+0.9n} 0
+ {tread0} 0 {tread0+0.1n} {vdd} {tread0+0.8n} {vdd} {tread0+0.9n} 0)
vwls10 wls10_in 0 pwl(0 0 {tread1+0.1n} 0 {tread1+0.2n} {vdd} {tread1+0.7n} {vdd} {tread1+0.8n} 0)
vwls11 wls11_in 0 pwl(0 0 {tread0+0.1n} 0 {tread0+0.2n} {vdd} {tread0+0.7n} {vdd} {tread0+0.8n} 0)
vsae sae_in 0 pwl(0 0 {tread1+0.6n} 0 {tread1+0.7n} {vdd} {tread1+1.2n} {vdd} {tread1+1.3n} 0
+ {tread0+0.6n} 0 {tread0+0.7n} {vdd} {tread0+1.2n} {vdd} {tread0+1.3n} 0)
xbpre pre_n pre_in vbench 0 sg13g2_buf_2
xbsae sae sae_in vbench 0 sg13g2_buf_2
xbrst rst_n rst_in vbench 0 sg13g2_buf_2
xbd d idle vbench 0 sg13g2_buf_2
xbwen wen idle vbench 0 sg13g2_buf_2
xbwls0 wls0 idle vbench 0 sg13g2_buf_2
xbwls1 wls1 idle vbench 0 sg13g2_buf_2
xbwls2 wls2 idle vbench 0 sg13g2_buf_2
xbwls3 wls3 idle vbench 0 sg13g2_buf_2
xbwls4 wls4 idle vbench 0 sg13g2_buf_2
xbwls5 wls5 idle vbench 0 sg13g2_buf_2
xbwls6 wls6 idle vbench 0 sg13g2_buf_2
xbwls7 wls7 idle vbench 0 sg13g2_buf_2
xbwls8 wls8 idle vbench 0 sg13g2_buf_2
xbwls9 wls9 idle vbench 0 sg13g2_buf_2
xbwls10 wls10 wls10_in vbench 0 sg13g2_buf_2
xbwls11 wls11 wls11_in vbench 0 sg13g2_buf_2
xbwls12 wls12 idle vbench 0 sg13g2_buf_2
xbwls13 wls13 idle vbench 0 sg13g2_buf_2
xbwls14 wls14 idle vbench 0 sg13g2_buf_2
xbwls15 wls15 idle vbench 0 sg13g2_buf_2
xbwlq0 wlq0 idle vbench 0 sg13g2_buf_2
xbwlq1 wlq1 idle vbench 0 sg13g2_buf_2
xbwlq2 wlq2 idle vbench 0 sg13g2_buf_2
xbwlq3 wlq3 idle vbench 0 sg13g2_buf_2
xbwlq4 wlq4 idle vbench 0 sg13g2_buf_2
xbwlq5 wlq5 idle vbench 0 sg13g2_buf_2
xbwlq6 wlq6 idle vbench 0 sg13g2_buf_2
xbwlq7 wlq7 idle vbench 0 sg13g2_buf_2
xbwlq8 wlq8 idle vbench 0 sg13g2_buf_2
xbwlq9 wlq9 idle vbench 0 sg13g2_buf_2
xbwlq10 wlq10 idle vbench 0 sg13g2_buf_2
xbwlq11 wlq11 idle vbench 0 sg13g2_buf_2
xbwlq12 wlq12 idle vbench 0 sg13g2_buf_2
xbwlq13 wlq13 idle vbench 0 sg13g2_buf_2
xbwlq14 wlq14 idle vbench 0 sg13g2_buf_2
xbwlq15 wlq15 idle vbench 0 sg13g2_buf_2

* stored states. The three nodes held at a rail are set by .ic, which gmin stepping cannot lose, and the
* low one of Q and QB is left free, so the operating point puts it at its settled hold level
.ic v(xcolumn.xcell0_qb)={vdd} v(xcolumn.xcell0_s0)={vdd} v(xcolumn.xcell0_s1)=0
.nodeset v(xcolumn.xcell0_q)=0
.ic v(xcolumn.xcell1_qb)={vdd} v(xcolumn.xcell1_s0)={vdd} v(xcolumn.xcell1_s1)=0
.nodeset v(xcolumn.xcell1_q)=0
.ic v(xcolumn.xcell2_qb)={vdd} v(xcolumn.xcell2_s0)={vdd} v(xcolumn.xcell2_s1)=0
.nodeset v(xcolumn.xcell2_q)=0
.ic v(xcolumn.xcell3_qb)={vdd} v(xcolumn.xcell3_s0)={vdd} v(xcolumn.xcell3_s1)=0
.nodeset v(xcolumn.xcell3_q)=0
.ic v(xcolumn.xcell4_q)={vdd} v(xcolumn.xcell4_s1)={vdd} v(xcolumn.xcell4_s0)=0
.nodeset v(xcolumn.xcell4_qb)=0
.ic v(xcolumn.xcell5_q)={vdd} v(xcolumn.xcell5_s1)={vdd} v(xcolumn.xcell5_s0)=0
.nodeset v(xcolumn.xcell5_qb)=0
.ic v(xcolumn.xcell6_q)={vdd} v(xcolumn.xcell6_s1)={vdd} v(xcolumn.xcell6_s0)=0
.nodeset v(xcolumn.xcell6_qb)=0
.ic v(xcolumn.xcell7_q)={vdd} v(xcolumn.xcell7_s1)={vdd} v(xcolumn.xcell7_s0)=0
.nodeset v(xcolumn.xcell7_qb)=0
.ic v(xcolumn.xcell8_qb)={vdd} v(xcolumn.xcell8_s0)={vdd} v(xcolumn.xcell8_s1)=0
.nodeset v(xcolumn.xcell8_q)=0
.ic v(xcolumn.xcell9_q)={vdd} v(xcolumn.xcell9_s1)={vdd} v(xcolumn.xcell9_s0)=0
.nodeset v(xcolumn.xcell9_qb)=0
.ic v(xcolumn.xcell10_q)={vdd} v(xcolumn.xcell10_s1)={vdd} v(xcolumn.xcell10_s0)=0
.nodeset v(xcolumn.xcell10_qb)=0
.ic v(xcolumn.xcell11_qb)={vdd} v(xcolumn.xcell11_s0)={vdd} v(xcolumn.xcell11_s1)=0
.nodeset v(xcolumn.xcell11_q)=0
.ic v(xcolumn.xcell12_qb)={vdd} v(xcolumn.xcell12_s0)={vdd} v(xcolumn.xcell12_s1)=0
.nodeset v(xcolumn.xcell12_q)=0
.ic v(xcolumn.xcell13_q)={vdd} v(xcolumn.xcell13_s1)={vdd} v(xcolumn.xcell13_s0)=0
.nodeset v(xcolumn.xcell13_qb)=0
.ic v(xcolumn.xcell14_qb)={vdd} v(xcolumn.xcell14_s0)={vdd} v(xcolumn.xcell14_s1)=0
.nodeset v(xcolumn.xcell14_q)=0
.ic v(xcolumn.xcell15_q)={vdd} v(xcolumn.xcell15_s1)={vdd} v(xcolumn.xcell15_s0)=0
.nodeset v(xcolumn.xcell15_qb)=0

* the bitlines and controls get their levels too, because without them (SAE above all) the first
* Newton solve fails and the gmin stepping that follows ignores every nodeset
.nodeset v(bl)={vdd} v(bln)={vdd} v(pre_n)=0 v(sae)=0 v(rst_n)=0 v(dout)=0

* strikes toward the opposite rail, with i(vam) counted into the node, and breakpoints at
* each start, so the first step does not jump over a pulse

* single nodes, stored 0
istrike_q0 0 strike_q0 exp(0 {qs/(ta-tb)} {tq0} {tb} {tq0} {ta})
vam_q0 strike_q0 xcolumn.xcell0_q 0
vmark_q0 mark_q0 0 pwl(0 0 {tq0} 0 {tq0+1p} 1 {tq0+100p} 0 {tq0+300p} 1 {tq0+700p} 0 {tq0+1.5n} 1)
istrike_qb0 strike_qb0 0 exp(0 {qs/(ta-tb)} {tqb0} {tb} {tqb0} {ta})
vam_qb0 strike_qb0 xcolumn.xcell1_qb 0
vmark_qb0 mark_qb0 0 pwl(0 0 {tqb0} 0 {tqb0+1p} 1 {tqb0+100p} 0 {tqb0+300p} 1 {tqb0+700p} 0 {tqb0+1.5n} 1)
istrike_s00 strike_s00 0 exp(0 {qs/(ta-tb)} {ts00} {tb} {ts00} {ta})
vam_s00 strike_s00 xcolumn.xcell2_s0 0
vmark_s00 mark_s00 0 pwl(0 0 {ts00} 0 {ts00+1p} 1 {ts00+100p} 0 {ts00+300p} 1 {ts00+700p} 0 {ts00+1.5n} 1)
istrike_s10 0 strike_s10 exp(0 {qs/(ta-tb)} {ts10} {tb} {ts10} {ta})
vam_s10 strike_s10 xcolumn.xcell3_s1 0
vmark_s10 mark_s10 0 pwl(0 0 {ts10} 0 {ts10+1p} 1 {ts10+100p} 0 {ts10+300p} 1 {ts10+700p} 0 {ts10+1.5n} 1)

* single nodes, stored 1
istrike_q1 strike_q1 0 exp(0 {qs/(ta-tb)} {tq1} {tb} {tq1} {ta})
vam_q1 strike_q1 xcolumn.xcell4_q 0
vmark_q1 mark_q1 0 pwl(0 0 {tq1} 0 {tq1+1p} 1 {tq1+100p} 0 {tq1+300p} 1 {tq1+700p} 0 {tq1+1.5n} 1)
istrike_qb1 0 strike_qb1 exp(0 {qs/(ta-tb)} {tqb1} {tb} {tqb1} {ta})
vam_qb1 strike_qb1 xcolumn.xcell5_qb 0
vmark_qb1 mark_qb1 0 pwl(0 0 {tqb1} 0 {tqb1+1p} 1 {tqb1+100p} 0 {tqb1+300p} 1 {tqb1+700p} 0 {tqb1+1.5n} 1)
istrike_s01 0 strike_s01 exp(0 {qs/(ta-tb)} {ts01} {tb} {ts01} {ta})
vam_s01 strike_s01 xcolumn.xcell6_s0 0
vmark_s01 mark_s01 0 pwl(0 0 {ts01} 0 {ts01+1p} 1 {ts01+100p} 0 {ts01+300p} 1 {ts01+700p} 0 {ts01+1.5n} 1)
istrike_s11 strike_s11 0 exp(0 {qs/(ta-tb)} {ts11} {tb} {ts11} {ta})
vam_s11 strike_s11 xcolumn.xcell7_s1 0
vmark_s11 mark_s11 0 pwl(0 0 {ts11} 0 {ts11+1p} 1 {ts11+100p} 0 {ts11+300p} 1 {ts11+700p} 0 {ts11+1.5n} 1)

* S0 and S1 together
istrike_dnu0_s0 strike_dnu0_s0 0 exp(0 {qs/(ta-tb)} {tdnu0} {tb} {tdnu0} {ta})
vam_dnu0_s0 strike_dnu0_s0 xcolumn.xcell8_s0 0
istrike_dnu0_s1 0 strike_dnu0_s1 exp(0 {qs/(ta-tb)} {tdnu0} {tb} {tdnu0} {ta})
vam_dnu0_s1 strike_dnu0_s1 xcolumn.xcell8_s1 0
vmark_dnu0 mark_dnu0 0 pwl(0 0 {tdnu0} 0 {tdnu0+1p} 1 {tdnu0+100p} 0 {tdnu0+300p} 1 {tdnu0+700p} 0 {tdnu0+1.5n} 1)
istrike_dnu1_s0 0 strike_dnu1_s0 exp(0 {qs/(ta-tb)} {tdnu1} {tb} {tdnu1} {ta})
vam_dnu1_s0 strike_dnu1_s0 xcolumn.xcell9_s0 0
istrike_dnu1_s1 strike_dnu1_s1 0 exp(0 {qs/(ta-tb)} {tdnu1} {tb} {tdnu1} {ta})
vam_dnu1_s1 strike_dnu1_s1 xcolumn.xcell9_s1 0
vmark_dnu1 mark_dnu1 0 pwl(0 0 {tdnu1} 0 {tdnu1+1p} 1 {tdnu1+100p} 0 {tdnu1+300p} 1 {tdnu1+700p} 0 {tdnu1+1.5n} 1)

* right after a read
istrike_read1 strike_read1 0 exp(0 {qs/(ta-tb)} {tafter1} {tb} {tafter1} {ta})
vam_read1 strike_read1 xcolumn.xcell10_q 0
vmark_read1 mark_read1 0 pwl(0 0 {tafter1} 0 {tafter1+1p} 1 {tafter1+100p} 0 {tafter1+300p} 1 {tafter1+700p} 0 {tafter1+1.5n} 1)
istrike_read0 strike_read0 0 exp(0 {qs/(ta-tb)} {tafter0} {tb} {tafter0} {ta})
vam_read0 strike_read0 xcolumn.xcell11_qb 0
vmark_read0 mark_read0 0 pwl(0 0 {tafter0} 0 {tafter0+1p} 1 {tafter0+100p} 0 {tafter0+300p} 1 {tafter0+700p} 0 {tafter0+1.5n} 1)

* S0 and S1 together at 40 fC
istrike_dnu40_0_s0 strike_dnu40_0_s0 0 exp(0 {qd/(ta-tb)} {tdnu40_0} {tb} {tdnu40_0} {ta})
vam_dnu40_0_s0 strike_dnu40_0_s0 xcolumn.xcell12_s0 0
istrike_dnu40_0_s1 0 strike_dnu40_0_s1 exp(0 {qd/(ta-tb)} {tdnu40_0} {tb} {tdnu40_0} {ta})
vam_dnu40_0_s1 strike_dnu40_0_s1 xcolumn.xcell12_s1 0
vmark_dnu40_0 mark_dnu40_0 0 pwl(0 0 {tdnu40_0} 0 {tdnu40_0+1p} 1 {tdnu40_0+100p} 0 {tdnu40_0+300p} 1 {tdnu40_0+700p} 0 {tdnu40_0+1.5n} 1)
istrike_dnu40_1_s0 0 strike_dnu40_1_s0 exp(0 {qd/(ta-tb)} {tdnu40_1} {tb} {tdnu40_1} {ta})
vam_dnu40_1_s0 strike_dnu40_1_s0 xcolumn.xcell13_s0 0
istrike_dnu40_1_s1 strike_dnu40_1_s1 0 exp(0 {qd/(ta-tb)} {tdnu40_1} {tb} {tdnu40_1} {ta})
vam_dnu40_1_s1 strike_dnu40_1_s1 xcolumn.xcell13_s1 0
vmark_dnu40_1 mark_dnu40_1 0 pwl(0 0 {tdnu40_1} 0 {tdnu40_1+1p} 1 {tdnu40_1+100p} 0 {tdnu40_1+300p} 1 {tdnu40_1+700p} 0 {tdnu40_1+1.5n} 1)

.save v(xcolumn.xcell0_q) v(xcolumn.xcell0_qb) v(xcolumn.xcell0_s0) v(xcolumn.xcell0_s1) v(xcolumn.xcell1_q) v(xcolumn.xcell1_qb) v(xcolumn.xcell1_s0) v(xcolumn.xcell1_s1)
+ v(xcolumn.xcell2_q) v(xcolumn.xcell2_qb) v(xcolumn.xcell2_s0) v(xcolumn.xcell2_s1) v(xcolumn.xcell3_q) v(xcolumn.xcell3_qb) v(xcolumn.xcell3_s0) v(xcolumn.xcell3_s1)
+ v(xcolumn.xcell4_q) v(xcolumn.xcell4_qb) v(xcolumn.xcell4_s0) v(xcolumn.xcell4_s1) v(xcolumn.xcell5_q) v(xcolumn.xcell5_qb) v(xcolumn.xcell5_s0) v(xcolumn.xcell5_s1)
+ v(xcolumn.xcell6_q) v(xcolumn.xcell6_qb) v(xcolumn.xcell6_s0) v(xcolumn.xcell6_s1) v(xcolumn.xcell7_q) v(xcolumn.xcell7_qb) v(xcolumn.xcell7_s0) v(xcolumn.xcell7_s1)
+ v(xcolumn.xcell8_q) v(xcolumn.xcell8_qb) v(xcolumn.xcell8_s0) v(xcolumn.xcell8_s1) v(xcolumn.xcell9_q) v(xcolumn.xcell9_qb) v(xcolumn.xcell9_s0) v(xcolumn.xcell9_s1)
+ v(xcolumn.xcell10_q) v(xcolumn.xcell10_qb) v(xcolumn.xcell10_s0) v(xcolumn.xcell10_s1) v(xcolumn.xcell11_q) v(xcolumn.xcell11_qb) v(xcolumn.xcell11_s0) v(xcolumn.xcell11_s1)
+ v(xcolumn.xcell12_q) v(xcolumn.xcell12_qb) v(xcolumn.xcell12_s0) v(xcolumn.xcell12_s1) v(xcolumn.xcell13_q) v(xcolumn.xcell13_qb) v(xcolumn.xcell13_s0) v(xcolumn.xcell13_s1)
+ v(dout) v(wls10) v(wls11)
.save i(vam_q0) i(vam_qb0) i(vam_s00) i(vam_s10) i(vam_q1) i(vam_qb1)
+ i(vam_s01) i(vam_s11) i(vam_dnu0_s0) i(vam_dnu0_s1) i(vam_dnu1_s0) i(vam_dnu1_s1)
+ i(vam_read1) i(vam_read0) i(vam_dnu40_0_s0) i(vam_dnu40_0_s1) i(vam_dnu40_1_s0) i(vam_dnu40_1_s1)

.csparam half={vdd/2}
.csparam tcalibration={tcalibration}
* a strike's edges set the step themselves; 100 ps bounds it between them (0.2 % on the recovery times against 20 ps)
.tran 10p {tstop} 0 100p

* quit ends the control section, since batch mode would run the .tran line again
.control
* the bench buffers alone spread the fall of WLS over 110 ps across the corners, so a read of
* cell 10 early in a short run finds it at this corner, and the after-read strikes start 50 ps later
alterparam calibrate=1
reset
tran 10p 1.98n
meas tran wls_fall when v(wls10)=$&half fall=1
let read_lag = wls_fall - tcalibration + 50p
alterparam calibrate=0
alterparam lag=$&read_lag
reset
run

* cost
rusage time
let time_points = length(time)
print time_points
inventory

* strike charges
meas tran charge_q0 integ i(vam_q0)
meas tran charge_qb0 integ i(vam_qb0)
meas tran charge_s00 integ i(vam_s00)
meas tran charge_s10 integ i(vam_s10)
meas tran charge_q1 integ i(vam_q1)
meas tran charge_qb1 integ i(vam_qb1)
meas tran charge_s01 integ i(vam_s01)
meas tran charge_s11 integ i(vam_s11)
meas tran charge_dnu0_s0 integ i(vam_dnu0_s0)
meas tran charge_dnu0_s1 integ i(vam_dnu0_s1)
meas tran charge_dnu1_s0 integ i(vam_dnu1_s0)
meas tran charge_dnu1_s1 integ i(vam_dnu1_s1)
meas tran charge_read1 integ i(vam_read1)
meas tran charge_read0 integ i(vam_read0)
meas tran charge_dnu40_0_s0 integ i(vam_dnu40_0_s0)
meas tran charge_dnu40_0_s1 integ i(vam_dnu40_0_s1)
meas tran charge_dnu40_1_s0 integ i(vam_dnu40_1_s0)
meas tran charge_dnu40_1_s1 integ i(vam_dnu40_1_s1)

set wr_singlescale
set wr_vecnames
wrdata upset.txt v(xcolumn.xcell0_q) v(xcolumn.xcell0_qb) v(xcolumn.xcell0_s0) v(xcolumn.xcell0_s1) v(xcolumn.xcell1_q) v(xcolumn.xcell1_qb) v(xcolumn.xcell1_s0) v(xcolumn.xcell1_s1)
+ v(xcolumn.xcell2_q) v(xcolumn.xcell2_qb) v(xcolumn.xcell2_s0) v(xcolumn.xcell2_s1) v(xcolumn.xcell3_q) v(xcolumn.xcell3_qb) v(xcolumn.xcell3_s0) v(xcolumn.xcell3_s1)
+ v(xcolumn.xcell4_q) v(xcolumn.xcell4_qb) v(xcolumn.xcell4_s0) v(xcolumn.xcell4_s1) v(xcolumn.xcell5_q) v(xcolumn.xcell5_qb) v(xcolumn.xcell5_s0) v(xcolumn.xcell5_s1)
+ v(xcolumn.xcell6_q) v(xcolumn.xcell6_qb) v(xcolumn.xcell6_s0) v(xcolumn.xcell6_s1) v(xcolumn.xcell7_q) v(xcolumn.xcell7_qb) v(xcolumn.xcell7_s0) v(xcolumn.xcell7_s1)
+ v(xcolumn.xcell8_q) v(xcolumn.xcell8_qb) v(xcolumn.xcell8_s0) v(xcolumn.xcell8_s1) v(xcolumn.xcell9_q) v(xcolumn.xcell9_qb) v(xcolumn.xcell9_s0) v(xcolumn.xcell9_s1)
+ v(xcolumn.xcell10_q) v(xcolumn.xcell10_qb) v(xcolumn.xcell10_s0) v(xcolumn.xcell10_s1) v(xcolumn.xcell11_q) v(xcolumn.xcell11_qb) v(xcolumn.xcell11_s0) v(xcolumn.xcell11_s1)
+ v(xcolumn.xcell12_q) v(xcolumn.xcell12_qb) v(xcolumn.xcell12_s0) v(xcolumn.xcell12_s1) v(xcolumn.xcell13_q) v(xcolumn.xcell13_qb) v(xcolumn.xcell13_s0) v(xcolumn.xcell13_s1)
+ v(dout) v(wls10) v(wls11)
+ i(vam_q0) i(vam_qb0) i(vam_s00) i(vam_s10) i(vam_q1) i(vam_qb1)
+ i(vam_s01) i(vam_s11) i(vam_dnu0_s0) i(vam_dnu0_s1) i(vam_dnu1_s0) i(vam_dnu1_s1)
+ i(vam_read1) i(vam_read0) i(vam_dnu40_0_s0) i(vam_dnu40_0_s1) i(vam_dnu40_1_s0) i(vam_dnu40_1_s1)
quit
.endc
.end
