athrix currents into a low Q held at 0.1 VDD, stored 0, for four sizings of the HRLP16T cell

* every device terminal on Q gets its own ammeter, and the other nodes sit at their stored rails
vdd vdd 0 {vdd}
vq q 0 {0.1*vdd}
vqb qb 0 {vdd}
vs0 s0 0 {vdd}
vs1 s1 0 0
vbl bl 0 {vdd}

* first-cut sizes, n-well of P5 on Q
xp1a s0 a_p1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
xp2a a_p2 qb vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 m=1
xp3a qb a_p3 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 m=1
xn1a s0 a_n1 a_s0_foot 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xn2a a_s0_foot s1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xp5a a_q_foot s1 a_p5 a_p5 sg13_lv_pmos w=1u l=0.2u ng=1 m=1
xn3a a_q_foot qb 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xn6a a_qb_foot a_n6 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xn7a bl 0 a_n7 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
va_p1 q a_p1 0
va_p2 q a_p2 0
va_p3 q a_p3 0
va_n1 q a_n1 0
va_p5 q a_p5 0
va_n6 q a_n6 0
va_n7 q a_n7 0

* sizes of the first drawn tile, n-well of P5 on q_foot
xp1b s0 b_p1 vdd vdd sg13_lv_pmos w=0.4u l=0.2u ng=1 m=1
xp2b b_p2 qb vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 m=1
xp3b qb b_p3 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 m=1
xn1b s0 b_n1 b_s0_foot 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xn2b b_s0_foot s1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xp5b b_q_foot s1 b_p5 b_q_foot sg13_lv_pmos w=4u l=0.2u ng=1 m=1
xn3b b_q_foot qb 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xn6b b_qb_foot b_n6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xn7b bl 0 b_n7 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
vb_p1 q b_p1 0
vb_p2 q b_p2 0
vb_p3 q b_p3 0
vb_n1 q b_n1 0
vb_p5 q b_p5 0
vb_n6 q b_n6 0
vb_n7 q b_n7 0

* the same with P5 at minimum length
xp1c s0 c_p1 vdd vdd sg13_lv_pmos w=0.4u l=0.2u ng=1 m=1
xp2c c_p2 qb vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 m=1
xp3c qb c_p3 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 m=1
xn1c s0 c_n1 c_s0_foot 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xn2c c_s0_foot s1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xp5c c_q_foot s1 c_p5 c_q_foot sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn3c c_q_foot qb 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xn6c c_qb_foot c_n6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xn7c bl 0 c_n7 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
vc_p1 q c_p1 0
vc_p2 q c_p2 0
vc_p3 q c_p3 0
vc_n1 q c_n1 0
vc_p5 q c_p5 0
vc_n6 q c_n6 0
vc_n7 q c_n7 0

* adopted sizes: P2 and P3 at 0.13 um, P5 at 0.18 um
xp1d s0 d_p1 vdd vdd sg13_lv_pmos w=0.4u l=0.2u ng=1 m=1
xp2d d_p2 qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xp3d qb d_p3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn1d s0 d_n1 d_s0_foot 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xn2d d_s0_foot s1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xp5d d_q_foot s1 d_p5 d_q_foot sg13_lv_pmos w=4u l=0.18u ng=1 m=1
xn3d d_q_foot qb 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xn6d d_qb_foot d_n6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xn7d bl 0 d_n7 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
vd_p1 q d_p1 0
vd_p2 q d_p2 0
vd_p3 q d_p3 0
vd_n1 q d_n1 0
vd_p5 q d_p5 0
vd_n6 q d_n6 0
vd_n7 q d_n7 0

.option abstol=1e-16
.control
op

* currents into Q in fA, a negative figure pulls Q down
let first_p1_fa = -i(va_p1)*1e15
let first_p2_fa = -i(va_p2)*1e15
let first_p3_fa = -i(va_p3)*1e15
let first_n1_fa = -i(va_n1)*1e15
let first_p5_fa = -i(va_p5)*1e15
let first_n6_fa = -i(va_n6)*1e15
let first_n7_fa = -i(va_n7)*1e15
let before_p1_fa = -i(vb_p1)*1e15
let before_p2_fa = -i(vb_p2)*1e15
let before_p3_fa = -i(vb_p3)*1e15
let before_n1_fa = -i(vb_n1)*1e15
let before_p5_fa = -i(vb_p5)*1e15
let before_n6_fa = -i(vb_n6)*1e15
let before_n7_fa = -i(vb_n7)*1e15
let short_p1_fa = -i(vc_p1)*1e15
let short_p2_fa = -i(vc_p2)*1e15
let short_p3_fa = -i(vc_p3)*1e15
let short_n1_fa = -i(vc_n1)*1e15
let short_p5_fa = -i(vc_p5)*1e15
let short_n6_fa = -i(vc_n6)*1e15
let short_n7_fa = -i(vc_n7)*1e15
let adopted_p1_fa = -i(vd_p1)*1e15
let adopted_p2_fa = -i(vd_p2)*1e15
let adopted_p3_fa = -i(vd_p3)*1e15
let adopted_n1_fa = -i(vd_n1)*1e15
let adopted_p5_fa = -i(vd_p5)*1e15
let adopted_n6_fa = -i(vd_n6)*1e15
let adopted_n7_fa = -i(vd_n7)*1e15
print first_p1_fa first_p2_fa first_p3_fa first_n1_fa first_p5_fa first_n6_fa first_n7_fa
print before_p1_fa before_p2_fa before_p3_fa before_n1_fa before_p5_fa before_n6_fa before_n7_fa
print short_p1_fa short_p2_fa short_p3_fa short_n1_fa short_p5_fa short_n6_fa short_n7_fa
print adopted_p1_fa adopted_p2_fa adopted_p3_fa adopted_n1_fa adopted_p5_fa adopted_n6_fa adopted_n7_fa

* drop across P5, q_foot rides on N3
let before_p5_drop_mv = (v(q)-v(b_q_foot))*1e3
let short_p5_drop_mv = (v(q)-v(c_q_foot))*1e3
let adopted_p5_drop_mv = (v(q)-v(d_q_foot))*1e3
print before_p5_drop_mv short_p5_drop_mv adopted_p5_drop_mv
quit
.endc
.end
