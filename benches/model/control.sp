athrix model block: control, replica timer and decoder with the loads of the macro, a read and optionally a write

.include header.spice
.include cells.spice
.include kit.spice
.include wires.spice
.include build/ctrl/athrix_ctrl.spice
.include spice/row_decoder.sp

.param period=6n pull=2n write=0

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* inputs through kit buffers: a read of row 0 at the first edge after reset, a write of ones into it at the second
vclk clk_in 0 pulse(0 {vdd} 2.5n 100p 100p {period/2-100p} {period})
xbuffer_clk clk clk_in vbench 0 sg13g2_buf_2
vrst rst_n_in 0 pwl(0 0 1n 0 1.1n {vdd})
xbuffer_rst rst_n rst_n_in vbench 0 sg13g2_buf_2
vce ce_in 0 pwl(0 0 2n 0 2.1n {vdd})
xbuffer_ce ce ce_in vbench 0 sg13g2_buf_2
vwe we_in 0 pwl(0 0 {2n+period} 0 {2n+period+100p} {vdd})
xbuffer_we we we_in vbench 0 sg13g2_buf_2
vspeed speed_in 0 {vdd}
xbuffer_speed speed speed_in vbench 0 sg13g2_buf_2
vdin din_in 0 pwl(0 0 2n 0 2.1n {vdd})
xbuffer_din din din_in vbench 0 sg13g2_buf_2

* the read's detector is fired by a bench pull-down on RBL, since the replica cells are another block
vpull pull_in 0 pwl(0 0 {2.5n+pull} 0 {2.5n+pull+100p} {vdd} {2.5n+pull+600p} {vdd} {2.5n+pull+700p} 0)
xbuffer_pull pull pull_in vbench 0 sg13g2_buf_2
xmpull rbl pull 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

* control and timer as in the top level
xctrl clk ce we speed rst_n done 0 0 0 0 din din din din din din din din din din din din din din din din
+ act wr rd we_q speed_q addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd 0 athrix_ctrl
xtimer act we_q wr speed_q rbl tap pre_n wlen stop sae done vdd 0 replica_timer

* RBL loaded by the sixteen replica cells, their wordline held low
xreplica0 rbl 0 0 vdd 0 replica_cell
xreplica1 rbl 0 0 vdd 0 replica_cell
xreplica2 rbl 0 0 vdd 0 replica_cell
xreplica3 rbl 0 0 vdd 0 replica_cell
xreplica4 rbl 0 0 vdd 0 replica_cell
xreplica5 rbl 0 0 vdd 0 replica_cell
xreplica6 rbl 0 0 vdd 0 replica_cell
xreplica7 rbl 0 0 vdd 0 replica_cell
xreplica8 rbl 0 tap vdd 0 replica_cell
xreplica9 rbl 0 tap vdd 0 replica_cell
xreplica10 rbl 0 tap vdd 0 replica_cell
xreplica11 rbl 0 tap vdd 0 replica_cell
xreplica12 rbl 0 tap vdd 0 replica_cell
xreplica13 rbl 0 tap vdd 0 replica_cell
xreplica14 rbl 0 tap vdd 0 replica_cell
xreplica15 rbl 0 tap vdd 0 replica_cell
xcrbl rbl 0 cparasitic c={cbl_wire}

* decoder, with the enable load of the replica's own predecoder
xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wlen we_q stop wls0 wls1 wls2 wls3 wls4 wls5 wls6 wls7 wls8 wls9 wls10
+ wls11 wls12 wls13 wls14 wls15 wlq0 wlq1 wlq2 wlq3 wlq4 wlq5 wlq6 wlq7 wlq8 wlq9 wlq10 wlq11 wlq12 wlq13 wlq14 wlq15
+ vdd 0 row_decoder
xpredecoder_replica 0 0 wlen rp0 rp1 rp2 rp3 vdd 0 predecoder

* one column without its array and its sense amplifier, whose delay is the sense block's; column 0 keeps its
* sense amplifier, whose input pair loads the bitline that is timed
.subckt periphery bl bln pre_n wr din vdd vss
xprecharge bl bln pre_n vdd vss precharge
xwrite bl bln din wr vdd vss write_driver
.ends

* column 0 with the drawn column, whose row 0 is read; in the others one cell and the bitline wire
xcolumn0 bl0 bln0 wls0 wls1 wls2 wls3 wls4 wls5 wls6 wls7 wls8 wls9 wls10 wls11 wls12 wls13 wls14 wls15
+ wlq0 wlq1 wlq2 wlq3 wlq4 wlq5 wlq6 wlq7 wlq8 wlq9 wlq10 wlq11 wlq12 wlq13 wlq14 wlq15 vdd 0 athrix_column
xperiphery0 bl0 bln0 pre_n wr din_q0 vdd 0 periphery
xsense0 bl0 bln0 sae rst_n dout0 vdd 0 sense_amp
xperiphery1 bl1 bln1 pre_n wr din_q1 vdd 0 periphery
xcell1 bl1 bln1 wls0 wlq0 vdd 0 hrlp16t
xcbl1 bl1 0 cparasitic c={cbl_wire}
xcbln1 bln1 0 cparasitic c={cbln_wire}
xperiphery2 bl2 bln2 pre_n wr din_q2 vdd 0 periphery
xcell2 bl2 bln2 wls0 wlq0 vdd 0 hrlp16t
xcbl2 bl2 0 cparasitic c={cbl_wire}
xcbln2 bln2 0 cparasitic c={cbln_wire}
xperiphery3 bl3 bln3 pre_n wr din_q3 vdd 0 periphery
xcell3 bl3 bln3 wls0 wlq0 vdd 0 hrlp16t
xcbl3 bl3 0 cparasitic c={cbl_wire}
xcbln3 bln3 0 cparasitic c={cbln_wire}
xperiphery4 bl4 bln4 pre_n wr din_q4 vdd 0 periphery
xcell4 bl4 bln4 wls0 wlq0 vdd 0 hrlp16t
xcbl4 bl4 0 cparasitic c={cbl_wire}
xcbln4 bln4 0 cparasitic c={cbln_wire}
xperiphery5 bl5 bln5 pre_n wr din_q5 vdd 0 periphery
xcell5 bl5 bln5 wls0 wlq0 vdd 0 hrlp16t
xcbl5 bl5 0 cparasitic c={cbl_wire}
xcbln5 bln5 0 cparasitic c={cbln_wire}
xperiphery6 bl6 bln6 pre_n wr din_q6 vdd 0 periphery
xcell6 bl6 bln6 wls0 wlq0 vdd 0 hrlp16t
xcbl6 bl6 0 cparasitic c={cbl_wire}
xcbln6 bln6 0 cparasitic c={cbln_wire}
xperiphery7 bl7 bln7 pre_n wr din_q7 vdd 0 periphery
xcell7 bl7 bln7 wls0 wlq0 vdd 0 hrlp16t
xcbl7 bl7 0 cparasitic c={cbl_wire}
xcbln7 bln7 0 cparasitic c={cbln_wire}
xperiphery8 bl8 bln8 pre_n wr din_q8 vdd 0 periphery
xcell8 bl8 bln8 wls0 wlq0 vdd 0 hrlp16t
xcbl8 bl8 0 cparasitic c={cbl_wire}
xcbln8 bln8 0 cparasitic c={cbln_wire}
xperiphery9 bl9 bln9 pre_n wr din_q9 vdd 0 periphery
xcell9 bl9 bln9 wls0 wlq0 vdd 0 hrlp16t
xcbl9 bl9 0 cparasitic c={cbl_wire}
xcbln9 bln9 0 cparasitic c={cbln_wire}
xperiphery10 bl10 bln10 pre_n wr din_q10 vdd 0 periphery
xcell10 bl10 bln10 wls0 wlq0 vdd 0 hrlp16t
xcbl10 bl10 0 cparasitic c={cbl_wire}
xcbln10 bln10 0 cparasitic c={cbln_wire}
xperiphery11 bl11 bln11 pre_n wr din_q11 vdd 0 periphery
xcell11 bl11 bln11 wls0 wlq0 vdd 0 hrlp16t
xcbl11 bl11 0 cparasitic c={cbl_wire}
xcbln11 bln11 0 cparasitic c={cbln_wire}
xperiphery12 bl12 bln12 pre_n wr din_q12 vdd 0 periphery
xcell12 bl12 bln12 wls0 wlq0 vdd 0 hrlp16t
xcbl12 bl12 0 cparasitic c={cbl_wire}
xcbln12 bln12 0 cparasitic c={cbln_wire}
xperiphery13 bl13 bln13 pre_n wr din_q13 vdd 0 periphery
xcell13 bl13 bln13 wls0 wlq0 vdd 0 hrlp16t
xcbl13 bl13 0 cparasitic c={cbl_wire}
xcbln13 bln13 0 cparasitic c={cbln_wire}
xperiphery14 bl14 bln14 pre_n wr din_q14 vdd 0 periphery
xcell14 bl14 bln14 wls0 wlq0 vdd 0 hrlp16t
xcbl14 bl14 0 cparasitic c={cbl_wire}
xcbln14 bln14 0 cparasitic c={cbln_wire}
xperiphery15 bl15 bln15 pre_n wr din_q15 vdd 0 periphery
xcell15 bl15 bln15 wls0 wlq0 vdd 0 hrlp16t
xcbl15 bl15 0 cparasitic c={cbl_wire}
xcbln15 bln15 0 cparasitic c={cbln_wire}

* row 0's wordline wire across the fifteen other drawn columns and from the decoder
xcwls0 wls0 0 cparasitic c={15*cwls_wire+2f}
xcwlq0 wlq0 0 cparasitic c={15*cwlq_wire+2f}

* wires of the top level
xcpre pre_n 0 cparasitic c=30f
xcsae sae 0 cparasitic c=30f
xcstop stop 0 cparasitic c=15f

* every cell latched: row 0 holds 0, the rest of the drawn column 1
.ic v(xcolumn0.xcell0_q)=0 v(xcolumn0.xcell0_qb)={vdd} v(xcolumn0.xcell0_s0)={vdd} v(xcolumn0.xcell0_s1)=0 v(xcolumn0.xcell0_q_foot)=0 v(xcolumn0.xcell0_qb_foot)={vdd}
.ic v(xcolumn0.xcell1_q)={vdd} v(xcolumn0.xcell1_qb)=0 v(xcolumn0.xcell1_s0)=0 v(xcolumn0.xcell1_s1)={vdd} v(xcolumn0.xcell1_q_foot)={vdd} v(xcolumn0.xcell1_qb_foot)=0
.ic v(xcolumn0.xcell2_q)={vdd} v(xcolumn0.xcell2_qb)=0 v(xcolumn0.xcell2_s0)=0 v(xcolumn0.xcell2_s1)={vdd} v(xcolumn0.xcell2_q_foot)={vdd} v(xcolumn0.xcell2_qb_foot)=0
.ic v(xcolumn0.xcell3_q)={vdd} v(xcolumn0.xcell3_qb)=0 v(xcolumn0.xcell3_s0)=0 v(xcolumn0.xcell3_s1)={vdd} v(xcolumn0.xcell3_q_foot)={vdd} v(xcolumn0.xcell3_qb_foot)=0
.ic v(xcolumn0.xcell4_q)={vdd} v(xcolumn0.xcell4_qb)=0 v(xcolumn0.xcell4_s0)=0 v(xcolumn0.xcell4_s1)={vdd} v(xcolumn0.xcell4_q_foot)={vdd} v(xcolumn0.xcell4_qb_foot)=0
.ic v(xcolumn0.xcell5_q)={vdd} v(xcolumn0.xcell5_qb)=0 v(xcolumn0.xcell5_s0)=0 v(xcolumn0.xcell5_s1)={vdd} v(xcolumn0.xcell5_q_foot)={vdd} v(xcolumn0.xcell5_qb_foot)=0
.ic v(xcolumn0.xcell6_q)={vdd} v(xcolumn0.xcell6_qb)=0 v(xcolumn0.xcell6_s0)=0 v(xcolumn0.xcell6_s1)={vdd} v(xcolumn0.xcell6_q_foot)={vdd} v(xcolumn0.xcell6_qb_foot)=0
.ic v(xcolumn0.xcell7_q)={vdd} v(xcolumn0.xcell7_qb)=0 v(xcolumn0.xcell7_s0)=0 v(xcolumn0.xcell7_s1)={vdd} v(xcolumn0.xcell7_q_foot)={vdd} v(xcolumn0.xcell7_qb_foot)=0
.ic v(xcolumn0.xcell8_q)={vdd} v(xcolumn0.xcell8_qb)=0 v(xcolumn0.xcell8_s0)=0 v(xcolumn0.xcell8_s1)={vdd} v(xcolumn0.xcell8_q_foot)={vdd} v(xcolumn0.xcell8_qb_foot)=0
.ic v(xcolumn0.xcell9_q)={vdd} v(xcolumn0.xcell9_qb)=0 v(xcolumn0.xcell9_s0)=0 v(xcolumn0.xcell9_s1)={vdd} v(xcolumn0.xcell9_q_foot)={vdd} v(xcolumn0.xcell9_qb_foot)=0
.ic v(xcolumn0.xcell10_q)={vdd} v(xcolumn0.xcell10_qb)=0 v(xcolumn0.xcell10_s0)=0 v(xcolumn0.xcell10_s1)={vdd} v(xcolumn0.xcell10_q_foot)={vdd} v(xcolumn0.xcell10_qb_foot)=0
.ic v(xcolumn0.xcell11_q)={vdd} v(xcolumn0.xcell11_qb)=0 v(xcolumn0.xcell11_s0)=0 v(xcolumn0.xcell11_s1)={vdd} v(xcolumn0.xcell11_q_foot)={vdd} v(xcolumn0.xcell11_qb_foot)=0
.ic v(xcolumn0.xcell12_q)={vdd} v(xcolumn0.xcell12_qb)=0 v(xcolumn0.xcell12_s0)=0 v(xcolumn0.xcell12_s1)={vdd} v(xcolumn0.xcell12_q_foot)={vdd} v(xcolumn0.xcell12_qb_foot)=0
.ic v(xcolumn0.xcell13_q)={vdd} v(xcolumn0.xcell13_qb)=0 v(xcolumn0.xcell13_s0)=0 v(xcolumn0.xcell13_s1)={vdd} v(xcolumn0.xcell13_q_foot)={vdd} v(xcolumn0.xcell13_qb_foot)=0
.ic v(xcolumn0.xcell14_q)={vdd} v(xcolumn0.xcell14_qb)=0 v(xcolumn0.xcell14_s0)=0 v(xcolumn0.xcell14_s1)={vdd} v(xcolumn0.xcell14_q_foot)={vdd} v(xcolumn0.xcell14_qb_foot)=0
.ic v(xcolumn0.xcell15_q)={vdd} v(xcolumn0.xcell15_qb)=0 v(xcolumn0.xcell15_s0)=0 v(xcolumn0.xcell15_s1)={vdd} v(xcolumn0.xcell15_q_foot)={vdd} v(xcolumn0.xcell15_qb_foot)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell1.s0)={vdd} v(xcell1.s1)=0 v(xcell1.q_foot)=0 v(xcell1.qb_foot)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell2.s0)={vdd} v(xcell2.s1)=0 v(xcell2.q_foot)=0 v(xcell2.qb_foot)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell3.s0)={vdd} v(xcell3.s1)=0 v(xcell3.q_foot)=0 v(xcell3.qb_foot)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell4.s0)={vdd} v(xcell4.s1)=0 v(xcell4.q_foot)=0 v(xcell4.qb_foot)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell5.s0)={vdd} v(xcell5.s1)=0 v(xcell5.q_foot)=0 v(xcell5.qb_foot)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell6.s0)={vdd} v(xcell6.s1)=0 v(xcell6.q_foot)=0 v(xcell6.qb_foot)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd} v(xcell7.s0)={vdd} v(xcell7.s1)=0 v(xcell7.q_foot)=0 v(xcell7.qb_foot)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell8.s0)={vdd} v(xcell8.s1)=0 v(xcell8.q_foot)=0 v(xcell8.qb_foot)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell9.s0)={vdd} v(xcell9.s1)=0 v(xcell9.q_foot)=0 v(xcell9.qb_foot)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell10.s0)={vdd} v(xcell10.s1)=0 v(xcell10.q_foot)=0 v(xcell10.qb_foot)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd} v(xcell11.s0)={vdd} v(xcell11.s1)=0 v(xcell11.q_foot)=0 v(xcell11.qb_foot)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell12.s0)={vdd} v(xcell12.s1)=0 v(xcell12.q_foot)=0 v(xcell12.qb_foot)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell13.s0)={vdd} v(xcell13.s1)=0 v(xcell13.q_foot)=0 v(xcell13.qb_foot)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell14.s0)={vdd} v(xcell14.s1)=0 v(xcell14.q_foot)=0 v(xcell14.qb_foot)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd} v(xcell15.s0)={vdd} v(xcell15.s1)=0 v(xcell15.q_foot)=0 v(xcell15.qb_foot)={vdd}

.tran 10p {2.5n+(write+1)*period} 0 50p

* read at the first edge
.meas tran clk1 when v(clk)={vdd/2} rise=1
.meas tran act1 when v(act)={vdd/2} rise=1
.meas tran pre1 when v(pre_n)={vdd/2} rise=1
.meas tran wlen1 when v(wlen)={vdd/2} rise=1
.meas tran wls1 when v(wls0)={vdd/2} rise=1
.meas tran bl_first when v(bl0)={vdd-0.05} fall=1
.meas tran bl_second when v(bl0)={vdd-0.2} fall=1
.meas tran det1 when v(xtimer.det)={vdd/2} rise=1
.meas tran stop1 when v(stop)={vdd/2} rise=1
.meas tran wls1_fall when v(wls0)={vdd/2} fall=1
.meas tran wlen1_fall when v(wlen)={vdd/2} fall=1
.meas tran done1 when v(done)={vdd/2} rise=1
.meas tran act1_fall when v(act)={vdd/2} fall=1
.meas tran pre1_fall when v(pre_n)={vdd/2} fall=1
.meas tran det1_fall when v(xtimer.det)={vdd/2} fall=1
.meas tran done1_fall when v(done)={vdd/2} fall=1

* delays between the edges
.meas tran t_clk_act param='act1-clk1'
.meas tran t_act_pre param='pre1-act1'
.meas tran t_act_wlen param='wlen1-act1'
.meas tran t_wlen_wl param='wls1-wlen1'
.meas tran bl_slope param='0.15/(bl_second-bl_first)'
.meas tran t_wl_bl param='bl_first-wls1-0.05/bl_slope'
.meas tran t_det_stop param='stop1-det1'
.meas tran t_det_wloff param='wls1_fall-det1'
.meas tran t_det_wlen param='wlen1_fall-det1'
.meas tran t_det_done param='done1-det1'
.meas tran t_done_act param='act1_fall-done1'
.meas tran t_act_pre_fall param='pre1_fall-act1_fall'
.meas tran t_pre_det param='det1_fall-pre1_fall'
.meas tran t_det_done_fall param='done1_fall-det1_fall'

.if (write > 0.5)
* write at the second edge: the write pull-down empties RBL
.meas tran act2 when v(act)={vdd/2} rise=2
.meas tran wlen2 when v(wlen)={vdd/2} rise=2
.meas tran wlq2 when v(wlq0)={vdd/2} rise=1
.meas tran flip2 when v(xcolumn0.xcell0_q)={vdd/2} rise=1
.meas tran det2 when v(xtimer.det)={vdd/2} rise=2
.meas tran done2 when v(done)={vdd/2} rise=2
.meas tran wlen2_fall when v(wlen)={vdd/2} fall=2
.meas tran wlq2_fall when v(wlq0)={vdd/2} fall=1
.meas tran t_act_det_write param='det2-act2'
.meas tran t_done_wlen_write param='wlen2_fall-done2'
.meas tran t_wlen_wlq param='wlq2-wlen2'
.meas tran t_wlen_wlq_fall param='wlq2_fall-wlen2_fall'
.meas tran t_wlq_flip param='flip2-wlq2'
.endif

.control
run
rusage all
quit
.endc
.end
