athrix model block: read currents of the cell and the replica cell, and the detector threshold

.include header.spice
.include cells.spice
.include kit.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* wordlines raised through a kit buffer at 0.2 ns
vword word_in 0 pwl(0 0 0.2n 0 0.3n {vdd})
xbuffer_word word word_in vbench 0 sg13g2_buf_2

* a cell holding 0 read onto its bitlines, both held at VDD
vbl bl 0 {vdd}
vbln bln 0 {vdd}
xcell bl bln word 0 vdd 0 hrlp16t
.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(xcell.s0)={vdd} v(xcell.s1)=0 v(xcell.q_foot)=0 v(xcell.qb_foot)={vdd}

* a replica cell on RBL held at VDD
vrbl rbl 0 {vdd}
xreplica rbl word 0 vdd 0 replica_cell

* the timer's detector against a swept RBL, in a read with the precharge off
vdetect detect 0 {vdd}
xtimer vdd 0 0 vdd detect tap pre_n wlen stop sae done vdd 0 replica_timer

.control
tran 5p 1n
meas tran i_bl avg i(vbl) from=0.7n to=0.9n
meas tran i_bln avg i(vbln) from=0.7n to=0.9n
meas tran i_replica avg i(vrbl) from=0.7n to=0.9n
let top = v(vdd)[0]
let half = top / 2
set top = "$&top"
set half = "$&half"
dc vdetect 0 $top 2m
meas dc v_det when v(xtimer.det)=$half fall=1
rusage all
quit
.endc
.end
