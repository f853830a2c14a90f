v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=BLN}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=WLS}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=WLQ}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 model=sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 spiceprefix=X}
T {restores S0 after a double strike against the gate of P6 at 0.90 V, -40 C, no wider since its gate leakage into Q lifts the cold hold level} 60 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=Q}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=S0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP4 model=sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 spiceprefix=X}
T {as P1, for S1} 260 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=S1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {holds Q against 20 fC at 0.90 V, -40 C} 460 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {as P2, small gate area, since its gate leakage sets the hold level of a low Q at -40 C} 660 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=QB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
T {read stack, holds S0 low against N10} 60 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l17 lab=S0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 20 180 0 0 {name=l19 lab=s0_foot}
C {devices/lab_pin.sym} 20 150 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN4 model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
T {read stack, holds S1 low against N8} 260 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 120 0 0 {name=l21 lab=S1}
C {devices/lab_pin.sym} 180 150 0 0 {name=l22 lab=QB}
C {devices/lab_pin.sym} 220 180 0 0 {name=l23 lab=s1_foot}
C {devices/lab_pin.sym} 220 150 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MP5 model=sg13_lv_pmos w=4u l=0.18u ng=1 m=1 spiceprefix=X}
T {own n-well on q_foot for forward body bias, wide against the gate leakage of P3} 460 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 120 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 380 150 0 0 {name=l26 lab=S1}
C {devices/lab_pin.sym} 420 180 0 0 {name=l27 lab=q_foot}
C {devices/lab_pin.sym} 420 150 0 0 {name=l28 lab=q_foot}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MP6 model=sg13_lv_pmos w=4u l=0.18u ng=1 m=1 spiceprefix=X}
T {as P5, n-well on qb_foot} 660 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 120 0 0 {name=l29 lab=QB}
C {devices/lab_pin.sym} 580 150 0 0 {name=l30 lab=S0}
C {devices/lab_pin.sym} 620 180 0 0 {name=l31 lab=qb_foot}
C {devices/lab_pin.sym} 620 150 0 0 {name=l32 lab=qb_foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
T {as N1} 60 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=s0_foot}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=S1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN5 model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
T {as N4} 260 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l37 lab=s1_foot}
C {devices/lab_pin.sym} 180 300 0 0 {name=l38 lab=S0}
C {devices/lab_pin.sym} 220 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN3 model=sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 spiceprefix=X}
T {pulls a struck low Q back before QB drains into the qb_foot well at 125 C, no wider since its off current draws the P5 well diode when Q is high} 460 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l41 lab=q_foot}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=QB}
C {devices/lab_pin.sym} 420 330 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN6 model=sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 spiceprefix=X}
T {as N3} 660 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 lab=qb_foot}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=Q}
C {devices/lab_pin.sym} 620 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MN10 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {read access, weaker than the N1 N2 stack} 60 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 420 0 0 {name=l49 lab=BLN}
C {devices/lab_pin.sym} -20 450 0 0 {name=l50 lab=WLS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l51 lab=S0}
C {devices/lab_pin.sym} 20 450 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MN8 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as N10} 260 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 420 0 0 {name=l53 lab=BL}
C {devices/lab_pin.sym} 180 450 0 0 {name=l54 lab=WLS}
C {devices/lab_pin.sym} 220 480 0 0 {name=l55 lab=S1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MN7 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {write access, overpowers P2} 460 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 420 0 0 {name=l57 lab=BL}
C {devices/lab_pin.sym} 380 450 0 0 {name=l58 lab=WLQ}
C {devices/lab_pin.sym} 420 480 0 0 {name=l59 lab=Q}
C {devices/lab_pin.sym} 420 450 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MN9 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {write access, overpowers P3} 660 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 420 0 0 {name=l61 lab=BLN}
C {devices/lab_pin.sym} 580 450 0 0 {name=l62 lab=WLQ}
C {devices/lab_pin.sym} 620 480 0 0 {name=l63 lab=QB}
C {devices/lab_pin.sym} 620 450 0 0 {name=l64 lab=VSS}
