athrix drawn column: 0 and then 1 written into cells 0 and 15, each read back
* cycles: read 15, write 0 to 0, read 0, write 1 to 0, read 0, write 0 to 15, read 15, write 1 to 15, read 15
* every read returns the opposite of the one before, so DOUT must toggle each time

.param period=6n start=1n
.param wl_on=0.6n wl_off=2.6n

.include spice/athrix_column.sp
.include build/cells/precharge.spice
.include build/cells/write_driver.spice
.include build/cells/sense_amp.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset, precharge off from 0.3 to 4 ns of every cycle
vrst rst_n_in 0 pwl(0 0 0.8n 0 0.9n {vdd})
xbuffer_rst rst_n rst_n_in vbench 0 sg13g2_buf_2
vpre pre_n_in 0 pulse(0 {vdd} {start+0.3n} 100p 100p 3.6n {period})
xbuffer_pre pre_n pre_n_in vbench 0 sg13g2_buf_2

* writes in the odd cycles, data 0, 1, 0, 1
vwen wen_in 0 pulse(0 {vdd} {start+period+0.5n} 100p 100p 2.4n {2*period})
xbuffer_wen wen wen_in vbench 0 sg13g2_buf_2
vdin din_in 0 pulse(0 {vdd} {start+3*period} 100p 100p {2*period-100p} {4*period})
xbuffer_din din din_in vbench 0 sg13g2_buf_2

* reads in the even cycles, sampled by the strobe just before the next cycle
vsae sae_in 0 pulse(0 {vdd} {start+2.4n} 100p 100p 1.4n {2*period})
xbuffer_sae sae sae_in vbench 0 sg13g2_buf_2
vstrobe strobe 0 pulse(0 {vdd} {start+period-0.3n} 100p 100p 0.1n {2*period})

* row 0 in cycles 1 to 4, row 15 in cycles 0 and 5 to 8, WLQ on the writes only
vwls0 wls0_in 0 pwl(0 0
+ {start+period+wl_on} 0 {start+period+wl_on+100p} {vdd} {start+period+wl_off} {vdd} {start+period+wl_off+100p} 0
+ {start+2*period+wl_on} 0 {start+2*period+wl_on+100p} {vdd} {start+2*period+wl_off} {vdd} {start+2*period+wl_off+100p} 0
+ {start+3*period+wl_on} 0 {start+3*period+wl_on+100p} {vdd} {start+3*period+wl_off} {vdd} {start+3*period+wl_off+100p} 0
+ {start+4*period+wl_on} 0 {start+4*period+wl_on+100p} {vdd} {start+4*period+wl_off} {vdd} {start+4*period+wl_off+100p} 0)
vwls15 wls15_in 0 pwl(0 0
+ {start+wl_on} 0 {start+wl_on+100p} {vdd} {start+wl_off} {vdd} {start+wl_off+100p} 0
+ {start+5*period+wl_on} 0 {start+5*period+wl_on+100p} {vdd} {start+5*period+wl_off} {vdd} {start+5*period+wl_off+100p} 0
+ {start+6*period+wl_on} 0 {start+6*period+wl_on+100p} {vdd} {start+6*period+wl_off} {vdd} {start+6*period+wl_off+100p} 0
+ {start+7*period+wl_on} 0 {start+7*period+wl_on+100p} {vdd} {start+7*period+wl_off} {vdd} {start+7*period+wl_off+100p} 0
+ {start+8*period+wl_on} 0 {start+8*period+wl_on+100p} {vdd} {start+8*period+wl_off} {vdd} {start+8*period+wl_off+100p} 0)
vwlq0 wlq0_in 0 pwl(0 0
+ {start+period+wl_on} 0 {start+period+wl_on+100p} {vdd} {start+period+wl_off} {vdd} {start+period+wl_off+100p} 0
+ {start+3*period+wl_on} 0 {start+3*period+wl_on+100p} {vdd} {start+3*period+wl_off} {vdd} {start+3*period+wl_off+100p} 0)
vwlq15 wlq15_in 0 pwl(0 0
+ {start+5*period+wl_on} 0 {start+5*period+wl_on+100p} {vdd} {start+5*period+wl_off} {vdd} {start+5*period+wl_off+100p} 0
+ {start+7*period+wl_on} 0 {start+7*period+wl_on+100p} {vdd} {start+7*period+wl_off} {vdd} {start+7*period+wl_off+100p} 0)
xbuffer_wls0 wls0 wls0_in vbench 0 sg13g2_buf_2
xbuffer_wls15 wls15 wls15_in vbench 0 sg13g2_buf_2
xbuffer_wlq0 wlq0 wlq0_in vbench 0 sg13g2_buf_2
xbuffer_wlq15 wlq15 wlq15_in vbench 0 sg13g2_buf_2

* the column with its periphery
xcolumn bl bln wls0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wls15
+ wlq0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wlq15 vdd 0 athrix_column
xprecharge bl bln pre_n vdd 0 precharge
xwriter bl bln din wen vdd 0 write_driver
xsense bl bln sae rst_n dout vdd 0 sense_amp
xload load dout vbench 0 sg13g2_buf_1
xcdout dout 0 cparasitic c=10f

* every cell holds 1, the opposite of the first data written
.ic v(xcolumn.xcell0_q)={vdd} v(xcolumn.xcell0_qb)=0 v(xcolumn.xcell0_s0)=0 v(xcolumn.xcell0_s1)={vdd}
.ic v(xcolumn.xcell1_q)={vdd} v(xcolumn.xcell1_qb)=0 v(xcolumn.xcell1_s0)=0 v(xcolumn.xcell1_s1)={vdd}
.ic v(xcolumn.xcell2_q)={vdd} v(xcolumn.xcell2_qb)=0 v(xcolumn.xcell2_s0)=0 v(xcolumn.xcell2_s1)={vdd}
.ic v(xcolumn.xcell3_q)={vdd} v(xcolumn.xcell3_qb)=0 v(xcolumn.xcell3_s0)=0 v(xcolumn.xcell3_s1)={vdd}
.ic v(xcolumn.xcell4_q)={vdd} v(xcolumn.xcell4_qb)=0 v(xcolumn.xcell4_s0)=0 v(xcolumn.xcell4_s1)={vdd}
.ic v(xcolumn.xcell5_q)={vdd} v(xcolumn.xcell5_qb)=0 v(xcolumn.xcell5_s0)=0 v(xcolumn.xcell5_s1)={vdd}
.ic v(xcolumn.xcell6_q)={vdd} v(xcolumn.xcell6_qb)=0 v(xcolumn.xcell6_s0)=0 v(xcolumn.xcell6_s1)={vdd}
.ic v(xcolumn.xcell7_q)={vdd} v(xcolumn.xcell7_qb)=0 v(xcolumn.xcell7_s0)=0 v(xcolumn.xcell7_s1)={vdd}
.ic v(xcolumn.xcell8_q)={vdd} v(xcolumn.xcell8_qb)=0 v(xcolumn.xcell8_s0)=0 v(xcolumn.xcell8_s1)={vdd}
.ic v(xcolumn.xcell9_q)={vdd} v(xcolumn.xcell9_qb)=0 v(xcolumn.xcell9_s0)=0 v(xcolumn.xcell9_s1)={vdd}
.ic v(xcolumn.xcell10_q)={vdd} v(xcolumn.xcell10_qb)=0 v(xcolumn.xcell10_s0)=0 v(xcolumn.xcell10_s1)={vdd}
.ic v(xcolumn.xcell11_q)={vdd} v(xcolumn.xcell11_qb)=0 v(xcolumn.xcell11_s0)=0 v(xcolumn.xcell11_s1)={vdd}
.ic v(xcolumn.xcell12_q)={vdd} v(xcolumn.xcell12_qb)=0 v(xcolumn.xcell12_s0)=0 v(xcolumn.xcell12_s1)={vdd}
.ic v(xcolumn.xcell13_q)={vdd} v(xcolumn.xcell13_qb)=0 v(xcolumn.xcell13_s0)=0 v(xcolumn.xcell13_s1)={vdd}
.ic v(xcolumn.xcell14_q)={vdd} v(xcolumn.xcell14_qb)=0 v(xcolumn.xcell14_s0)=0 v(xcolumn.xcell14_s1)={vdd}
.ic v(xcolumn.xcell15_q)={vdd} v(xcolumn.xcell15_qb)=0 v(xcolumn.xcell15_s0)=0 v(xcolumn.xcell15_s1)={vdd}

.tran 10p {start+9*period} 0 50p

* quit ends the control section, since batch mode would run the .tran line again
.control
save v(dout) v(strobe) v(bl) v(bln)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata column.txt v(dout) v(strobe) v(bl) v(bln)
quit
.endc
.end
