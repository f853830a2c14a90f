athrix sense amplifier offset from a clocked input ramp, mismatch

.lib cornerMOSlv.lib mos_tt_mismatch
.param steps=80 tclk=3n span=160m
.param common={vdd-0.1}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* bitlines through kit resistors onto a bitline load, BL ramps through BLN
vbl bl_drive 0 pwl(0 {common-span/2} {2n} {common-span/2} {2n+steps*tclk} {common+span/2})
vbln bln_drive 0 {common}
xrbl bl_drive bl 0 rppd w=0.5u l=2u
xrbln bln_drive bln 0 rppd w=0.5u l=2u
xcbl bl 0 cparasitic c=40f
xcbln bln 0 cparasitic c=40f

* sense clock and reset through kit buffers
vsae sae_in 0 pulse(0 {vdd} {2n+tclk/2} 100p 100p {tclk/2-100p} {tclk})
xbuffer_sae sae sae_in vbench 0 sg13g2_buf_2
vrst rst_n_in 0 pwl(0 0 1n 0 1.1n {vdd})
xbuffer_rst rst_n rst_n_in vbench 0 sg13g2_buf_2

xsense bl bln sae rst_n dout vdd 0 sense_amp
xload load dout vbench 0 sg13g2_buf_1
xcdout dout 0 cparasitic c=10f

.tran 10p {2n+steps*tclk} 0 50p

* quit ends the control section, since batch mode would run the .tran line again
.control
save v(bl) v(bln) v(sae) v(dout)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata sa_offset.txt v(bl) v(bln) v(sae) v(dout)
quit
.endc
.end
