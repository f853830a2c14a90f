v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} 0 100 0 0 {name=p8 lab=STOP}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=WLS}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=WLQ}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
T {row select nand2} 260 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNA model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l1 lab=WLS_N}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=PA}
C {devices/lab_pin.sym} 320 30 2 0 {name=l3 lab=SELECT_STACK}
C {devices/lab_pin.sym} 320 0 2 0 {name=l4 lab=VSS}
T {two in series} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNB model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 2 0 {name=l5 lab=SELECT_STACK}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 320 230 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 200 2 0 {name=l8 lab=VSS}
T {two in series} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPA model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 lab=PA}
C {devices/lab_pin.sym} 320 430 2 0 {name=l11 lab=WLS_N}
C {devices/lab_pin.sym} 320 400 2 0 {name=l12 lab=VDD}
T {light predecoder load} 260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPB model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 320 630 2 0 {name=l15 lab=WLS_N}
C {devices/lab_pin.sym} 320 600 2 0 {name=l16 lab=VDD}
T {light predecoder load} 260 660 0 0 0.2 0.2 {}
T {wls driver} 740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNWLS model=sg13_lv_nmos w=2u l=0.13u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l17 lab=WLS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l18 lab=WLS_N}
C {devices/lab_pin.sym} 800 30 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 800 0 2 0 {name=l20 lab=VSS}
T {wordline off fast} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MPWLS model=sg13_lv_pmos w=4.5u l=0.15u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 2 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 760 200 0 0 {name=l22 lab=WLS_N}
C {devices/lab_pin.sym} 800 230 2 0 {name=l23 lab=WLS}
C {devices/lab_pin.sym} 800 200 2 0 {name=l24 lab=VDD}
T {wide, the drawn wordline carries 100 fF} 740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNSTOP model=sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 2 0 {name=l97 lab=WLS}
C {devices/lab_pin.sym} 760 400 0 0 {name=l98 lab=STOP}
C {devices/lab_pin.sym} 800 430 2 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 800 400 2 0 {name=l100 lab=VSS}
T {ends a read ahead of the decode path} 740 460 0 0 0.2 0.2 {}
T {fights the driver PMOS until WLS_N rises} 740 480 0 0 0.2 0.2 {}
T {write gate nand2} 1220 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNS model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 2 0 {name=l25 lab=WLQ_N}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l26 lab=WLS}
C {devices/lab_pin.sym} 1280 30 2 0 {name=l27 lab=WRITE_STACK}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l28 lab=VSS}
T {two in series} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNW model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 2 0 {name=l29 lab=WRITE_STACK}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l30 lab=WE}
C {devices/lab_pin.sym} 1280 230 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1280 200 2 0 {name=l32 lab=VSS}
T {two in series} 1220 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MPS model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l34 lab=WLS}
C {devices/lab_pin.sym} 1280 430 2 0 {name=l35 lab=WLQ_N}
C {devices/lab_pin.sym} 1280 400 2 0 {name=l36 lab=VDD}
T {light load on wls} 1220 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MPW model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 2 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l38 lab=WE}
C {devices/lab_pin.sym} 1280 630 2 0 {name=l39 lab=WLQ_N}
C {devices/lab_pin.sym} 1280 600 2 0 {name=l40 lab=VDD}
T {light load on we} 1220 660 0 0 0.2 0.2 {}
T {wlq driver} 1700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 0 0 0 {name=MNWLQ model=sg13_lv_nmos w=2u l=0.13u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -30 2 0 {name=l41 lab=WLQ}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l42 lab=WLQ_N}
C {devices/lab_pin.sym} 1760 30 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1760 0 2 0 {name=l44 lab=VSS}
T {wordline off fast} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 200 0 0 {name=MPWLQ model=sg13_lv_pmos w=5.5u l=0.15u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 170 2 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l46 lab=WLQ_N}
C {devices/lab_pin.sym} 1760 230 2 0 {name=l47 lab=WLQ}
C {devices/lab_pin.sym} 1760 200 2 0 {name=l48 lab=VDD}
T {heavier wlq gates, wide for the drawn wordline} 1700 260 0 0 0.2 0.2 {}
