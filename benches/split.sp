athrix bitline split at sense enable, one column with the replica timer, mismatch
* each read follows a write of the opposite data on another row at the cycle period

.lib cornerMOSlv.lib mos_tt_mismatch
.param speed=1
.param period={speed > 0.5 ? 6n : 12n}

.include spice/athrix_column.sp
.include spice/row_decoder.sp
.include spice/replica_column.sp

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* cycle flag as in the control: set by CLK, cleared by DONE or RST_N
vclk clk_in 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
xbuffer_clk clk clk_in vbench 0 sg13g2_buf_2
vrst rst_n_in 0 pwl(0 0 1n 0 1.1n {vdd})
xbuffer_rst rst_n rst_n_in vbench 0 sg13g2_buf_2
xclear act_reset_n done rst_n vdd 0 sg13g2_nor2b_1
xact act clk vdd act_reset_n vdd 0 sg13g2_dfrbpq_1
xwrite wr act we_q vdd 0 sg13g2_and2_1

* registered inputs: write row 2, read row 0 (holds 0), write row 2, read row 1 (holds 1)
vwe we_in 0 pwl(0 {vdd} {1.9n+period} {vdd} {2n+period} 0 {1.9n+2*period} 0 {2n+2*period} {vdd} {1.9n+3*period} {vdd} {2n+3*period} 0)
xbuffer_we we_q we_in vbench 0 sg13g2_buf_2
va0 a0_in 0 pwl(0 0 {1.9n+3*period} 0 {2n+3*period} {vdd})
xbuffer_a0 a0 a0_in vbench 0 sg13g2_buf_2
va1 a1_in 0 pwl(0 {vdd} {1.9n+period} {vdd} {2n+period} 0 {1.9n+2*period} 0 {2n+2*period} {vdd} {1.9n+3*period} {vdd} {2n+3*period} 0)
xbuffer_a1 a1 a1_in vbench 0 sg13g2_buf_2
vdin din_in 0 pwl(0 {vdd} {1.9n+2*period} {vdd} {2n+2*period} 0)
xbuffer_din din din_in vbench 0 sg13g2_buf_2
vspeed speed_in 0 {vdd*speed}
xbuffer_speed speed_q speed_in vbench 0 sg13g2_buf_2

* timing and rows
xtimer act we_q wr speed_q rbl tap pre_n wlen stop sae done vdd 0 replica_timer
xreplica rbl wlen tap vdd 0 replica_column
xdecoder a0 a1 0 0 wlen we_q stop wls0 wls1 wls2 wls3 wls4 wls5 wls6 wls7 wls8 wls9 wls10 wls11 wls12 wls13 wls14 wls15
+ wlq0 wlq1 wlq2 wlq3 wlq4 wlq5 wlq6 wlq7 wlq8 wlq9 wlq10 wlq11 wlq12 wlq13 wlq14 wlq15 vdd 0 row_decoder

* the column under test
xcolumn bl bln wls0 wls1 wls2 wls3 wls4 wls5 wls6 wls7 wls8 wls9 wls10 wls11 wls12 wls13 wls14 wls15
+ wlq0 wlq1 wlq2 wlq3 wlq4 wlq5 wlq6 wlq7 wlq8 wlq9 wlq10 wlq11 wlq12 wlq13 wlq14 wlq15 vdd 0 athrix_column
xprecharge bl bln pre_n vdd 0 precharge
xwriter bl bln din wr vdd 0 write_driver
xsense bl bln sae rst_n dout vdd 0 sense_amp
xload load dout vbench 0 sg13g2_buf_1
xcdout dout 0 cparasitic c=10f

* the other fifteen columns on the shared lines, wire included
xcwls0 wls0 0 cparasitic c=115f
xcwls1 wls1 0 cparasitic c=115f
xcwls2 wls2 0 cparasitic c=115f
xcwlq2 wlq2 0 cparasitic c=105f
xcpre pre_n 0 cparasitic c=70f
xcsae sae 0 cparasitic c=105f
xcstop stop 0 cparasitic c=15f

.ic v(xcolumn.xcell0_q)=0 v(xcolumn.xcell0_qb)={vdd} v(xcolumn.xcell0_s0)={vdd} v(xcolumn.xcell0_s1)=0
.ic v(xcolumn.xcell1_q)={vdd} v(xcolumn.xcell1_qb)=0 v(xcolumn.xcell1_s0)=0 v(xcolumn.xcell1_s1)={vdd}
.ic v(xcolumn.xcell2_q)=0 v(xcolumn.xcell2_qb)={vdd} v(xcolumn.xcell2_s0)={vdd} v(xcolumn.xcell2_s1)=0

* the other rows hold alternating words, because with mismatch at -40 C a cell left free can keep the
* operating point from converging
.ic v(xcolumn.xcell3_q)={vdd} v(xcolumn.xcell3_qb)=0 v(xcolumn.xcell3_s0)=0 v(xcolumn.xcell3_s1)={vdd}
.ic v(xcolumn.xcell4_q)=0 v(xcolumn.xcell4_qb)={vdd} v(xcolumn.xcell4_s0)={vdd} v(xcolumn.xcell4_s1)=0
.ic v(xcolumn.xcell5_q)={vdd} v(xcolumn.xcell5_qb)=0 v(xcolumn.xcell5_s0)=0 v(xcolumn.xcell5_s1)={vdd}
.ic v(xcolumn.xcell6_q)=0 v(xcolumn.xcell6_qb)={vdd} v(xcolumn.xcell6_s0)={vdd} v(xcolumn.xcell6_s1)=0
.ic v(xcolumn.xcell7_q)={vdd} v(xcolumn.xcell7_qb)=0 v(xcolumn.xcell7_s0)=0 v(xcolumn.xcell7_s1)={vdd}
.ic v(xcolumn.xcell8_q)=0 v(xcolumn.xcell8_qb)={vdd} v(xcolumn.xcell8_s0)={vdd} v(xcolumn.xcell8_s1)=0
.ic v(xcolumn.xcell9_q)={vdd} v(xcolumn.xcell9_qb)=0 v(xcolumn.xcell9_s0)=0 v(xcolumn.xcell9_s1)={vdd}
.ic v(xcolumn.xcell10_q)=0 v(xcolumn.xcell10_qb)={vdd} v(xcolumn.xcell10_s0)={vdd} v(xcolumn.xcell10_s1)=0
.ic v(xcolumn.xcell11_q)={vdd} v(xcolumn.xcell11_qb)=0 v(xcolumn.xcell11_s0)=0 v(xcolumn.xcell11_s1)={vdd}
.ic v(xcolumn.xcell12_q)=0 v(xcolumn.xcell12_qb)={vdd} v(xcolumn.xcell12_s0)={vdd} v(xcolumn.xcell12_s1)=0
.ic v(xcolumn.xcell13_q)={vdd} v(xcolumn.xcell13_qb)=0 v(xcolumn.xcell13_s0)=0 v(xcolumn.xcell13_s1)={vdd}
.ic v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vdd} v(xcolumn.xcell14_s0)={vdd} v(xcolumn.xcell14_s1)=0
.ic v(xcolumn.xcell15_q)={vdd} v(xcolumn.xcell15_qb)=0 v(xcolumn.xcell15_s0)=0 v(xcolumn.xcell15_s1)={vdd}

.meas tran wls_rise when v(wls0)={vdd/2} rise=1
.meas tran rwl_rise when v(xreplica.rwl)={vdd/2} rise=2
.meas tran wl_skew_ps param='(wls_rise-rwl_rise)*1e12'

* 100 ps in place of 50 ps moved the split by under 1 % at tt in both modes and saved 17 % in the slow mode
.tran 10p {2n+4*period} 0 100p

* quit ends the control section, since batch mode would run the .tran line again
.control
save v(clk) v(bl) v(bln) v(sae) v(dout) v(done) v(rbl) v(wls0) v(wls1) v(wls2) v(xreplica.rwl) v(act) v(wlen) v(pre_n) v(xtimer.det)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata split.txt v(clk) v(bl) v(bln) v(sae) v(dout) v(done) v(rbl) v(wls0) v(wls1) v(wls2) v(xreplica.rwl) v(act) v(wlen) v(pre_n) v(xtimer.det)
quit
.endc
.end
