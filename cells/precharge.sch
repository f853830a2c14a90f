v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLN}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=PRE_N}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
T {pull-ups and equaliser} 260 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPBL model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 320 30 2 0 {name=l3 lab=BL}
C {devices/lab_pin.sym} 320 0 2 0 {name=l4 lab=VDD}
T {40 fF within 10 mV in 0.66 ns} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPBLN model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 320 230 2 0 {name=l7 lab=BLN}
C {devices/lab_pin.sym} 320 200 2 0 {name=l8 lab=VDD}
T {40 fF within 10 mV in 0.66 ns} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPEQ model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 2 0 {name=l9 lab=BLN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} 320 430 2 0 {name=l11 lab=BL}
C {devices/lab_pin.sym} 320 400 2 0 {name=l12 lab=VDD}
T {pulls the bitlines together} 260 460 0 0 0.2 0.2 {}
