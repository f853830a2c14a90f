athrix one-cell hold level and strikes at the low Q and the high QB

.param tstrike=2u qs=20f ta=200p tb=50p

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* write 0 into both cells, then hold
vwl wl_in 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
vbl bl_in 0 pwl(0 {vdd} 0.9n {vdd} 1n 0 2.2n 0 2.3n {vdd})
xbwl wls wl_in vbench 0 sg13g2_buf_2
xbwq wlq wl_in vbench 0 sg13g2_buf_2
xbbl bl bl_in vbench 0 sg13g2_buf_2
xbbn bln vbench vbench 0 sg13g2_buf_2

xlow bl bln wls wlq vdd 0 hrlp16t
xhigh bl bln wls wlq vdd 0 hrlp16t

* strikes toward the opposite rail
istrike_low 0 low_in exp(0 {qs/(ta-tb)} {tstrike} {tb} {tstrike} {ta})
vam_low low_in xlow.q 0
istrike_high high_out 0 exp(0 {qs/(ta-tb)} {tstrike} {tb} {tstrike} {ta})
vam_high xhigh.qb high_out 0

* breakpoints, so the first step does not jump over the strike
vmark mark 0 pwl(0 0 {tstrike} 0 {tstrike+1p} 1 {tstrike+100p} 0 {tstrike+300p} 1 {tstrike+700p} 0 {tstrike+1.5n} 1)

.nodeset v(xlow.q)=0 v(xlow.qb)={vdd} v(xlow.s0)={vdd} v(xlow.s1)=0
.nodeset v(xhigh.q)=0 v(xhigh.qb)={vdd} v(xhigh.s0)={vdd} v(xhigh.s1)=0
.tran 10p 2.02u 0 2n
.control
op
let q_dc = v(xlow.q)
let qb_dc = v(xlow.qb)
print q_dc qb_dc
run
meas tran q_write find v(xlow.q) at=10n
meas tran q_hold find v(xlow.q) at=1.999u
meas tran q_peak max v(xlow.q) from=2u to=2.02u
meas tran qb_dip min v(xhigh.qb) from=2u to=2.02u
meas tran q_lift max v(xhigh.q) from=2u to=2.02u
meas tran idd_hold avg i(vdd) from=1.5u to=1.99u
let cell_leak_na = -idd_hold/2*1e9
print cell_leak_na
meas tran charge_low integ i(vam_low) from=2u to=2.02u
meas tran charge_high integ i(vam_high) from=2u to=2.02u
set wr_singlescale
set wr_vecnames
wrdata cell_low.txt v(xlow.q) v(xlow.qb) v(xlow.s0) v(xlow.s1)
wrdata cell_high.txt v(xhigh.q) v(xhigh.qb) v(xhigh.s0) v(xhigh.s1)
.endc
.end
