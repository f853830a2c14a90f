athrix one-cell hold level, write, strikes at the low Q, the high QB and at S0 and S1 together

.param tstrike=2u window=20n qs=20f ta=200p tb=50p

* the struck cells hold leakage levels of a few fA at -40 C, far below the default abstol
.option abstol=1e-15

vdd vdd 0 {vdd}
vhold hold 0 {vdd}
vbench vbench 0 {vdd}

* write 0 into a cell that holds 1
vwl wl_in 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
vbl bl_in 0 pwl(0 {vdd} 0.9n {vdd} 1n 0 2.2n 0 2.3n {vdd})
xbwl wls wl_in vbench 0 sg13g2_buf_2
xbwq wlq wl_in vbench 0 sg13g2_buf_2
xbbl bl bl_in vbench 0 sg13g2_buf_2
xbbn bln vbench vbench 0 sg13g2_buf_2
xbidle idle 0 vbench 0 sg13g2_buf_2

xwrite bl bln wls wlq vdd 0 hrlp16t
.ic v(xwrite.q)={vdd} v(xwrite.s1)={vdd} v(xwrite.s0)=0
.nodeset v(xwrite.qb)=0

* held cells on their own supply
xlow bl bln idle idle hold 0 hrlp16t
xhigh bl bln idle idle hold 0 hrlp16t
xdouble bl bln idle idle hold 0 hrlp16t

* the low Q is left free, so the operating point puts it at its settled hold level
.ic v(xlow.qb)={vdd} v(xlow.s0)={vdd} v(xlow.s1)=0
.ic v(xhigh.qb)={vdd} v(xhigh.s0)={vdd} v(xhigh.s1)=0
.ic v(xdouble.qb)={vdd} v(xdouble.s0)={vdd} v(xdouble.s1)=0
.nodeset v(xlow.q)=0 v(xhigh.q)=0 v(xdouble.q)=0
.nodeset v(wls)=0 v(wlq)=0 v(idle)=0 v(bl)={vdd} v(bln)={vdd}

* strikes toward the opposite rail
istrike_low 0 low_in exp(0 {qs/(ta-tb)} {tstrike} {tb} {tstrike} {ta})
vam_low low_in xlow.q 0
istrike_high high_out 0 exp(0 {qs/(ta-tb)} {tstrike} {tb} {tstrike} {ta})
vam_high xhigh.qb high_out 0
istrike_s0 s0_out 0 exp(0 {qs/(ta-tb)} {tstrike} {tb} {tstrike} {ta})
vam_s0 xdouble.s0 s0_out 0
istrike_s1 0 s1_in exp(0 {qs/(ta-tb)} {tstrike} {tb} {tstrike} {ta})
vam_s1 s1_in xdouble.s1 0

* breakpoints every 125 ps through the window, so that the recovery times are resolved
vmark mark 0 pulse(0 1 {tstrike} 10p 10p 115p 250p)

.tran 10p {tstrike+window} 0 2n
.control
run
meas tran supply find v(vdd) at=1n
let low_band = 0.1*supply
let high_band = 0.9*supply
let tstrike = 2u
let window = 20n

* write and hold
meas tran q_write find v(xwrite.q) at=10n
meas tran qb_write find v(xwrite.qb) at=10n
meas tran q_start find v(xdouble.q) at=1n
meas tran q_settled find v(xdouble.q) at=1.999u
meas tran q_written find v(xwrite.q) at=1.999u
meas tran ihold avg i(vhold) from=1.5u to=1.99u
let hold_na = -ihold/3*1e9
print hold_na

* low Q struck
meas tran q_peak max v(xlow.q) from=2u to=2.02u
meas tran q_end find v(xlow.q) at=2.02u
meas tran charge_low integ i(vam_low) from=2u to=2.02u

* high QB struck
meas tran qb_dip min v(xhigh.qb) from=2u to=2.02u
meas tran q_lift max v(xhigh.q) from=2u to=2.02u
let qb_back = tstrike
meas tran qb_back when v(xhigh.qb)=$&high_band rise=last from=2u
meas tran qb_end find v(xhigh.qb) at=2.02u
let qb_return_ns = (qb_back-tstrike)*1e9
if qb_end < high_band
  let qb_return_ns = window*1e9
end
print qb_return_ns
meas tran charge_high integ i(vam_high) from=2u to=2.02u

* S0 and S1 struck together
meas tran s0_dip min v(xdouble.s0) from=2u to=2.02u
meas tran s1_peak max v(xdouble.s1) from=2u to=2.02u
meas tran dq_peak max v(xdouble.q) from=2u to=2.02u
meas tran dqb_dip min v(xdouble.qb) from=2u to=2.02u
let last_q = tstrike
let last_qb = tstrike
let last_s0 = tstrike
let last_s1 = tstrike
meas tran last_q when v(xdouble.q)=$&low_band cross=last from=2u
meas tran last_qb when v(xdouble.qb)=$&high_band cross=last from=2u
meas tran last_s0 when v(xdouble.s0)=$&high_band cross=last from=2u
meas tran last_s1 when v(xdouble.s1)=$&low_band cross=last from=2u
meas tran dq_end find v(xdouble.q) at=2.02u
meas tran dqb_end find v(xdouble.qb) at=2.02u
meas tran ds0_end find v(xdouble.s0) at=2.02u
meas tran ds1_end find v(xdouble.s1) at=2.02u
let last = last_q
if last_qb > last
  let last = last_qb
end
if last_s0 > last
  let last = last_s0
end
if last_s1 > last
  let last = last_s1
end
let dnu_ns = (last-tstrike)*1e9
if dq_end > low_band | ds1_end > low_band | dqb_end < high_band | ds0_end < high_band
  let dnu_ns = window*1e9
end
print dnu_ns
meas tran charge_s0 integ i(vam_s0) from=2u to=2.02u
meas tran charge_s1 integ i(vam_s1) from=2u to=2.02u

set wr_singlescale
set wr_vecnames
wrdata cell_double.txt v(xdouble.q) v(xdouble.qb) v(xdouble.s0) v(xdouble.s1)
wrdata cell_high.txt v(xhigh.q) v(xhigh.qb) v(xhigh.s0) v(xhigh.s1)
quit
.endc
.end
