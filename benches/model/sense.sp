athrix model block: sense amplifier and output stage against the bitline split

.include header.spice
.include cells.spice
.include kit.spice
.include bitlines.spice

* bitline splits under test, each on its own column, read as 1 (DOUT rising from reset) and as 0 (falling from 1)
.param split0=0.64 split1=0.32 split2=0.16 split3=0.08

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* sense enable through the timer's own gates, 0.5 ns into the run
vdet det_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbuffer_det det det_in vbench 0 sg13g2_buf_2
xsae_n sae_n det vdd vdd 0 sg13g2_nand2_2
xsae sae sae_n vdd 0 sg13g2_inv_8
xcsae sae 0 cparasitic c=30f

* a column read: its bitlines with the capacitance fitted on the drawn column, which holds that of this periphery
* too, precharge and write driver off, and the DOUT load
.subckt column bl bln sae dout vdd vss
xprecharge bl bln vdd vdd vss precharge
xwrite bl bln vss vss vdd vss write_driver
xsense bl bln sae vdd dout vdd vss sense_amp
xload load dout vdd vss sg13g2_buf_1
xcdout dout vss cparasitic c=10f
xcbl bl vss cparasitic c={cbl}
xcbln bln vss cparasitic c={cbln}
.ends

xone0 bl_one0 bln_one0 sae dout_one0 vdd 0 column
xzero0 bl_zero0 bln_zero0 sae dout_zero0 vdd 0 column
xone1 bl_one1 bln_one1 sae dout_one1 vdd 0 column
xzero1 bl_zero1 bln_zero1 sae dout_zero1 vdd 0 column
xone2 bl_one2 bln_one2 sae dout_one2 vdd 0 column
xzero2 bl_zero2 bln_zero2 sae dout_zero2 vdd 0 column
xone3 bl_one3 bln_one3 sae dout_one3 vdd 0 column
xzero3 bl_zero3 bln_zero3 sae dout_zero3 vdd 0 column

* the splits on floating bitlines, each latch holding the opposite of what it reads
.ic v(bl_one0)={vdd} v(bln_one0)={vdd-split0} v(xone0.xsense.hold_n)={vdd} v(xone0.xsense.hold)=0 v(dout_one0)=0
.ic v(bl_zero0)={vdd-split0} v(bln_zero0)={vdd} v(xzero0.xsense.hold_n)=0 v(xzero0.xsense.hold)={vdd} v(dout_zero0)={vdd}
.ic v(bl_one1)={vdd} v(bln_one1)={vdd-split1} v(xone1.xsense.hold_n)={vdd} v(xone1.xsense.hold)=0 v(dout_one1)=0
.ic v(bl_zero1)={vdd-split1} v(bln_zero1)={vdd} v(xzero1.xsense.hold_n)=0 v(xzero1.xsense.hold)={vdd} v(dout_zero1)={vdd}
.ic v(bl_one2)={vdd} v(bln_one2)={vdd-split2} v(xone2.xsense.hold_n)={vdd} v(xone2.xsense.hold)=0 v(dout_one2)=0
.ic v(bl_zero2)={vdd-split2} v(bln_zero2)={vdd} v(xzero2.xsense.hold_n)=0 v(xzero2.xsense.hold)={vdd} v(dout_zero2)={vdd}
.ic v(bl_one3)={vdd} v(bln_one3)={vdd-split3} v(xone3.xsense.hold_n)={vdd} v(xone3.xsense.hold)=0 v(dout_one3)=0
.ic v(bl_zero3)={vdd-split3} v(bln_zero3)={vdd} v(xzero3.xsense.hold_n)=0 v(xzero3.xsense.hold)={vdd} v(dout_zero3)={vdd}

* the other sense amplifiers on SAE
xsense8 vdd vdd sae vdd dout8 vdd 0 sense_amp
xsense9 vdd vdd sae vdd dout9 vdd 0 sense_amp
xsense10 vdd vdd sae vdd dout10 vdd 0 sense_amp
xsense11 vdd vdd sae vdd dout11 vdd 0 sense_amp
xsense12 vdd vdd sae vdd dout12 vdd 0 sense_amp
xsense13 vdd vdd sae vdd dout13 vdd 0 sense_amp
xsense14 vdd vdd sae vdd dout14 vdd 0 sense_amp
xsense15 vdd vdd sae vdd dout15 vdd 0 sense_amp

.tran 10p 2n 0 20p
.meas tran det_rise when v(det)={vdd/2} rise=1
.meas tran sae_rise when v(sae)={vdd/2} rise=1
.meas tran t_det_sae param='sae_rise-det_rise'
.meas tran decided_one0 when v(xone0.xsense.out_bl)={vdd/2} fall=1
.meas tran dout_one0 when v(dout_one0)={vdd/2} rise=1
.meas tran decided_zero0 when v(xzero0.xsense.out_bln)={vdd/2} fall=1
.meas tran dout_zero0 when v(dout_zero0)={vdd/2} fall=1
.meas tran decided_one1 when v(xone1.xsense.out_bl)={vdd/2} fall=1
.meas tran dout_one1 when v(dout_one1)={vdd/2} rise=1
.meas tran decided_zero1 when v(xzero1.xsense.out_bln)={vdd/2} fall=1
.meas tran dout_zero1 when v(dout_zero1)={vdd/2} fall=1
.meas tran decided_one2 when v(xone2.xsense.out_bl)={vdd/2} fall=1
.meas tran dout_one2 when v(dout_one2)={vdd/2} rise=1
.meas tran decided_zero2 when v(xzero2.xsense.out_bln)={vdd/2} fall=1
.meas tran dout_zero2 when v(dout_zero2)={vdd/2} fall=1
.meas tran decided_one3 when v(xone3.xsense.out_bl)={vdd/2} fall=1
.meas tran dout_one3 when v(dout_one3)={vdd/2} rise=1
.meas tran decided_zero3 when v(xzero3.xsense.out_bln)={vdd/2} fall=1
.meas tran dout_zero3 when v(dout_zero3)={vdd/2} fall=1

.control
run
rusage all
quit
.endc
.end
