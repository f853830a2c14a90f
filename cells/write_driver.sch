v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLN}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=WEN}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
T {data complement} 260 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MND model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l1 lab=D_N}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 320 30 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l4 lab=VSS}
T {drives one stack gate} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPD model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 320 230 2 0 {name=l7 lab=D_N}
C {devices/lab_pin.sym} 320 200 2 0 {name=l8 lab=VDD}
T {drives one stack gate} 260 260 0 0 0.2 0.2 {}
T {bl stack} 740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNBLE model=sg13_lv_nmos w=3u l=0.13u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 lab=WEN}
C {devices/lab_pin.sym} 800 30 2 0 {name=l11 lab=BL_STACK}
C {devices/lab_pin.sym} 800 0 2 0 {name=l12 lab=VSS}
T {40 fF under 0.1 vdd in 171 ps} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNBLD model=sg13_lv_nmos w=3u l=0.13u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 2 0 {name=l13 lab=BL_STACK}
C {devices/lab_pin.sym} 760 200 0 0 {name=l14 lab=D_N}
C {devices/lab_pin.sym} 800 230 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 200 2 0 {name=l16 lab=VSS}
T {as the enable device} 740 260 0 0 0.2 0.2 {}
T {bln stack} 1220 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNBLNE model=sg13_lv_nmos w=3u l=0.13u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 2 0 {name=l17 lab=BLN}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l18 lab=WEN}
C {devices/lab_pin.sym} 1280 30 2 0 {name=l19 lab=BLN_STACK}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l20 lab=VSS}
T {40 fF under 0.1 vdd in 171 ps} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNBLND model=sg13_lv_nmos w=3u l=0.13u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 2 0 {name=l21 lab=BLN_STACK}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 1280 230 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1280 200 2 0 {name=l24 lab=VSS}
T {as the enable device} 1220 260 0 0 0.2 0.2 {}
