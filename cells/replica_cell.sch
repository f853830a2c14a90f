v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -300 -80 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=FOOT}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN8 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as the cell's N8} 60 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=RBL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RWL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN4 model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
T {as N4, gate held at its stored 1} 60 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=s1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=s1_foot}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
T {as N5} 60 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=s1_foot}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=FOOT}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP4 model=sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 spiceprefix=X}
T {off, as P4, load on s1} 260 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN7 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {off, as N7, bitline junction load} 260 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 120 0 0 {name=l17 lab=RBL}
C {devices/lab_pin.sym} 180 150 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 220 180 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=VSS}
