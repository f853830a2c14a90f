v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ACT}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=WE_Q}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=WR}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=SPEED_Q}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=TAP}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=PRE_N}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=WLEN}
C {devices/opin.sym} -400 -50 0 0 {name=p13 lab=STOP}
C {devices/opin.sym} -400 -40 0 0 {name=p9 lab=SAE}
C {devices/opin.sym} -400 -20 0 0 {name=p10 lab=DONE}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {as one side of the bitline precharge} 60 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=RBL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNW1 model=sg13_lv_nmos w=3u l=0.13u ng=2 m=1 spiceprefix=X}
T {as the write driver, so a write empties RBL as it does BL} 60 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=RBL}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=WR}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=write_foot}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNW2 model=sg13_lv_nmos w=3u l=0.13u ng=2 m=1 spiceprefix=X}
T {as the write driver's data device} 60 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=write_foot}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MNTAP model=sg13_lv_nmos w=8u l=0.13u ng=2 m=1 spiceprefix=X}
T {fast-mode tap, wide so the eight cells see VSS} 260 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 120 0 0 {name=l13 lab=TAP}
C {devices/lab_pin.sym} 180 150 0 0 {name=l14 lab=SPEED_Q}
C {devices/lab_pin.sym} 220 180 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPDET model=sg13_lv_pmos w=3u l=0.13u ng=2 m=1 spiceprefix=X}
T {detector, wide to trip as high as VDD less one PMOS threshold allows} 460 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=RBL}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=det}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MNDET model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {weak, sets the high trip point} 460 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 120 0 0 {name=l21 lab=det}
C {devices/lab_pin.sym} 380 150 0 0 {name=l22 lab=RBL}
C {devices/lab_pin.sym} 420 180 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 lab=VSS}
T {done delay, six stages} 600 -100 0 0 0.2 0.2 {}
T {covers SAE to the latched DOUT} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD1 model=sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=det}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 lab=delay1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MND1 model=sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l29 lab=delay1}
C {devices/lab_pin.sym} 580 150 0 0 {name=l30 lab=det}
C {devices/lab_pin.sym} 620 180 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 0 {name=l32 lab=VSS}
T {0.2 um, so DONE follows det by 0.46 ns at tt, 1.08 V} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPD2 model=sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=delay1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l35 lab=delay2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MND2 model=sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l37 lab=delay2}
C {devices/lab_pin.sym} 780 150 0 0 {name=l38 lab=delay1}
C {devices/lab_pin.sym} 820 180 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 0 {name=l40 lab=VSS}
T {as stage 2} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPD3 model=sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l42 lab=delay2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l43 lab=delay3}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MND3 model=sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l45 lab=delay3}
C {devices/lab_pin.sym} 980 150 0 0 {name=l46 lab=delay2}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l48 lab=VSS}
T {as stage 2} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD4 model=sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=delay3}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 lab=delay4}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MND4 model=sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l53 lab=delay4}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l54 lab=delay3}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l56 lab=VSS}
T {as stage 2} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPD5 model=sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 lab=delay4}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l59 lab=delay5}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MND5 model=sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l61 lab=delay5}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l62 lab=delay4}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l64 lab=VSS}
T {also times the recharge after det falls} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPD6 model=sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 lab=delay5}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l67 lab=delayed}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MND6 model=sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l69 lab=delayed}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l70 lab=delay5}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l72 lab=VSS}
T {controls} 0 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 500 0 0 {name=xweb VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 500 0 0 {name=l101 lab=WE_Q}
C {devices/lab_pin.sym} 40 500 0 0 {name=l102 lab=read}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 500 0 0 {name=xidle VDD=VDD VSS=VSS prefix=sg13g2_}
T {off the det path, smallest} 160 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 480 0 0 {name=l103 lab=ACT}
C {devices/lab_pin.sym} 140 520 0 0 {name=l104 lab=done_n}
C {devices/lab_pin.sym} 260 500 0 0 {name=l105 lab=idle}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 400 500 0 0 {name=xwlen VDD=VDD VSS=VSS prefix=sg13g2_}
T {det closes the wordlines through this one gate} 340 400 0 0 0.2 0.2 {}
T {x2 for eight predecoder gates and the replica path} 340 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 460 0 0 {name=l106 lab=det}
C {devices/lab_pin.sym} 320 500 0 0 {name=l107 lab=read}
C {devices/lab_pin.sym} 320 540 0 0 {name=l108 lab=idle}
C {devices/lab_pin.sym} 480 500 0 0 {name=l109 lab=WLEN}
T {read stop, nor of RBL and WE_Q} 0 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPSTOPW model=sg13_lv_pmos w=6u l=0.13u ng=2 m=1 spiceprefix=X}
T {off on writes} 60 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 670 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} -20 700 0 0 {name=l127 lab=WE_Q}
C {devices/lab_pin.sym} 20 730 0 0 {name=l128 lab=stop_upper}
C {devices/lab_pin.sym} 20 700 0 0 {name=l129 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=MPSTOPR model=sg13_lv_pmos w=6u l=0.13u ng=2 m=1 spiceprefix=X}
T {a second detector on RBL, wide for the sixteen row pull-downs} 60 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 820 0 0 {name=l130 lab=stop_upper}
C {devices/lab_pin.sym} -20 850 0 0 {name=l131 lab=RBL}
C {devices/lab_pin.sym} 20 880 0 0 {name=l132 lab=STOP}
C {devices/lab_pin.sym} 20 850 0 0 {name=l133 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNSTOPR model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {weak, as MNDET} 260 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 670 0 0 {name=l134 lab=STOP}
C {devices/lab_pin.sym} 180 700 0 0 {name=l135 lab=RBL}
C {devices/lab_pin.sym} 220 730 0 0 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 0 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=MNSTOPW model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {holds STOP low on writes} 260 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 820 0 0 {name=l138 lab=STOP}
C {devices/lab_pin.sym} 180 850 0 0 {name=l139 lab=WE_Q}
C {devices/lab_pin.sym} 220 880 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 220 850 0 0 {name=l141 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 400 0 0 {name=xactread VDD=VDD VSS=VSS prefix=sg13g2_}
T {ready before det, so det sees one gate} 740 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 380 0 0 {name=l112 lab=ACT}
C {devices/lab_pin.sym} 740 420 0 0 {name=l114 lab=read}
C {devices/lab_pin.sym} 860 400 0 0 {name=l124 lab=active_read}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 800 500 0 0 {name=xsae VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 740 480 0 0 {name=l113 lab=det}
C {devices/lab_pin.sym} 740 520 0 0 {name=l125 lab=active_read}
C {devices/lab_pin.sym} 860 500 0 0 {name=l115 lab=sae_n}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1000 500 0 0 {name=xsaebuf VDD=VDD VSS=VSS prefix=sg13g2_}
T {sixteen sense amplifier clocks} 960 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 500 0 0 {name=l116 lab=sae_n}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l117 lab=SAE}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 1200 500 0 0 {name=xpre VDD=VDD VSS=VSS prefix=sg13g2_}
T {forty-nine precharge gates} 1160 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l118 lab=ACT}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l119 lab=PRE_N}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 500 0 0 {name=xdonen VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l120 lab=delayed}
C {devices/lab_pin.sym} 1440 500 0 0 {name=l121 lab=done_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1600 500 0 0 {name=xdone VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1560 500 0 0 {name=l122 lab=done_n}
C {devices/lab_pin.sym} 1640 500 0 0 {name=l123 lab=DONE}
