v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=P0}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=P1}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=P2}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=P3}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=VSS}
T {address complements} 260 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNA0 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l1 lab=A0_N}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} 320 30 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l4 lab=VSS}
T {drives two nand3 inputs} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPA0 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} 320 230 2 0 {name=l7 lab=A0_N}
C {devices/lab_pin.sym} 320 200 2 0 {name=l8 lab=VDD}
T {twice n, equal edges} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNA1 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 2 0 {name=l9 lab=A1_N}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 320 430 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l12 lab=VSS}
T {drives two nand3 inputs} 260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPA1 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 320 630 2 0 {name=l15 lab=A1_N}
C {devices/lab_pin.sym} 320 600 2 0 {name=l16 lab=VDD}
T {twice n, equal edges} 260 660 0 0 0.2 0.2 {}
T {nand3 per output} 740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN0A model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l17 lab=SEL0_N}
C {devices/lab_pin.sym} 760 0 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 800 30 2 0 {name=l19 lab=SEL0_UPPER}
C {devices/lab_pin.sym} 800 0 2 0 {name=l20 lab=VSS}
T {three in series} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MN0B model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 2 0 {name=l21 lab=SEL0_UPPER}
C {devices/lab_pin.sym} 760 200 0 0 {name=l22 lab=A1_N}
C {devices/lab_pin.sym} 800 230 2 0 {name=l23 lab=SEL0_LOWER}
C {devices/lab_pin.sym} 800 200 2 0 {name=l24 lab=VSS}
T {three in series} 740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MN0C model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 2 0 {name=l25 lab=SEL0_LOWER}
C {devices/lab_pin.sym} 760 400 0 0 {name=l26 lab=A0_N}
C {devices/lab_pin.sym} 800 430 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 800 400 2 0 {name=l28 lab=VSS}
T {three in series} 740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MP0A model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 2 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 760 600 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 800 630 2 0 {name=l31 lab=SEL0_N}
C {devices/lab_pin.sym} 800 600 2 0 {name=l32 lab=VDD}
T {single pull-up} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MP0B model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 760 800 0 0 {name=l34 lab=A1_N}
C {devices/lab_pin.sym} 800 830 2 0 {name=l35 lab=SEL0_N}
C {devices/lab_pin.sym} 800 800 2 0 {name=l36 lab=VDD}
T {single pull-up} 740 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MP0C model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 2 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l38 lab=A0_N}
C {devices/lab_pin.sym} 800 1030 2 0 {name=l39 lab=SEL0_N}
C {devices/lab_pin.sym} 800 1000 2 0 {name=l40 lab=VDD}
T {single pull-up} 740 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=MN1A model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 2 0 {name=l41 lab=SEL1_N}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 1160 30 2 0 {name=l43 lab=SEL1_UPPER}
C {devices/lab_pin.sym} 1160 0 2 0 {name=l44 lab=VSS}
T {three in series} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 200 0 0 {name=MN1B model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 2 0 {name=l45 lab=SEL1_UPPER}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l46 lab=A1_N}
C {devices/lab_pin.sym} 1160 230 2 0 {name=l47 lab=SEL1_LOWER}
C {devices/lab_pin.sym} 1160 200 2 0 {name=l48 lab=VSS}
T {three in series} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 400 0 0 {name=MN1C model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 2 0 {name=l49 lab=SEL1_LOWER}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l50 lab=A0}
C {devices/lab_pin.sym} 1160 430 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1160 400 2 0 {name=l52 lab=VSS}
T {three in series} 1100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 600 0 0 {name=MP1A model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 570 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l54 lab=EN}
C {devices/lab_pin.sym} 1160 630 2 0 {name=l55 lab=SEL1_N}
C {devices/lab_pin.sym} 1160 600 2 0 {name=l56 lab=VDD}
T {single pull-up} 1100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 800 0 0 {name=MP1B model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 770 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l58 lab=A1_N}
C {devices/lab_pin.sym} 1160 830 2 0 {name=l59 lab=SEL1_N}
C {devices/lab_pin.sym} 1160 800 2 0 {name=l60 lab=VDD}
T {single pull-up} 1100 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1000 0 0 {name=MP1C model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 970 2 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l62 lab=A0}
C {devices/lab_pin.sym} 1160 1030 2 0 {name=l63 lab=SEL1_N}
C {devices/lab_pin.sym} 1160 1000 2 0 {name=l64 lab=VDD}
T {single pull-up} 1100 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN2A model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l65 lab=SEL2_N}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l66 lab=EN}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l67 lab=SEL2_UPPER}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l68 lab=VSS}
T {three in series} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN2B model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 2 0 {name=l69 lab=SEL2_UPPER}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l70 lab=A1}
C {devices/lab_pin.sym} 1520 230 2 0 {name=l71 lab=SEL2_LOWER}
C {devices/lab_pin.sym} 1520 200 2 0 {name=l72 lab=VSS}
T {three in series} 1460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MN2C model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 2 0 {name=l73 lab=SEL2_LOWER}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l74 lab=A0_N}
C {devices/lab_pin.sym} 1520 430 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1520 400 2 0 {name=l76 lab=VSS}
T {three in series} 1460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP2A model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 2 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l78 lab=EN}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l79 lab=SEL2_N}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l80 lab=VDD}
T {single pull-up} 1460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MP2B model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 2 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l82 lab=A1}
C {devices/lab_pin.sym} 1520 830 2 0 {name=l83 lab=SEL2_N}
C {devices/lab_pin.sym} 1520 800 2 0 {name=l84 lab=VDD}
T {single pull-up} 1460 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MP2C model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 2 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l86 lab=A0_N}
C {devices/lab_pin.sym} 1520 1030 2 0 {name=l87 lab=SEL2_N}
C {devices/lab_pin.sym} 1520 1000 2 0 {name=l88 lab=VDD}
T {single pull-up} 1460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=MN3A model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 2 0 {name=l89 lab=SEL3_N}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l90 lab=EN}
C {devices/lab_pin.sym} 1880 30 2 0 {name=l91 lab=SEL3_UPPER}
C {devices/lab_pin.sym} 1880 0 2 0 {name=l92 lab=VSS}
T {three in series} 1820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 200 0 0 {name=MN3B model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 170 2 0 {name=l93 lab=SEL3_UPPER}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l94 lab=A1}
C {devices/lab_pin.sym} 1880 230 2 0 {name=l95 lab=SEL3_LOWER}
C {devices/lab_pin.sym} 1880 200 2 0 {name=l96 lab=VSS}
T {three in series} 1820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 400 0 0 {name=MN3C model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 370 2 0 {name=l97 lab=SEL3_LOWER}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l98 lab=A0}
C {devices/lab_pin.sym} 1880 430 2 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1880 400 2 0 {name=l100 lab=VSS}
T {three in series} 1820 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 600 0 0 {name=MP3A model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 570 2 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l102 lab=EN}
C {devices/lab_pin.sym} 1880 630 2 0 {name=l103 lab=SEL3_N}
C {devices/lab_pin.sym} 1880 600 2 0 {name=l104 lab=VDD}
T {single pull-up} 1820 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 800 0 0 {name=MP3B model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 770 2 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l106 lab=A1}
C {devices/lab_pin.sym} 1880 830 2 0 {name=l107 lab=SEL3_N}
C {devices/lab_pin.sym} 1880 800 2 0 {name=l108 lab=VDD}
T {single pull-up} 1820 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1000 0 0 {name=MP3C model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 970 2 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l110 lab=A0}
C {devices/lab_pin.sym} 1880 1030 2 0 {name=l111 lab=SEL3_N}
C {devices/lab_pin.sym} 1880 1000 2 0 {name=l112 lab=VDD}
T {single pull-up} 1820 1060 0 0 0.2 0.2 {}
T {output inverters} 2300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=MNP0 model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 2 0 {name=l113 lab=P0}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l114 lab=SEL0_N}
C {devices/lab_pin.sym} 2360 30 2 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2360 0 2 0 {name=l116 lab=VSS}
T {four nand2 gates and wire} 2300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 200 0 0 {name=MPP0 model=sg13_lv_pmos w=2.6u l=0.15u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 170 2 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l118 lab=SEL0_N}
C {devices/lab_pin.sym} 2360 230 2 0 {name=l119 lab=P0}
C {devices/lab_pin.sym} 2360 200 2 0 {name=l120 lab=VDD}
T {rise matches fall, long against leakage} 2300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 400 0 0 {name=MNP1 model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 370 2 0 {name=l121 lab=P1}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l122 lab=SEL1_N}
C {devices/lab_pin.sym} 2360 430 2 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2360 400 2 0 {name=l124 lab=VSS}
T {four nand2 gates and wire} 2300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 600 0 0 {name=MPP1 model=sg13_lv_pmos w=2.6u l=0.15u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 2 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l126 lab=SEL1_N}
C {devices/lab_pin.sym} 2360 630 2 0 {name=l127 lab=P1}
C {devices/lab_pin.sym} 2360 600 2 0 {name=l128 lab=VDD}
T {rise matches fall, long against leakage} 2300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 800 0 0 {name=MNP2 model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 770 2 0 {name=l129 lab=P2}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l130 lab=SEL2_N}
C {devices/lab_pin.sym} 2360 830 2 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2360 800 2 0 {name=l132 lab=VSS}
T {four nand2 gates and wire} 2300 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1000 0 0 {name=MPP2 model=sg13_lv_pmos w=2.6u l=0.15u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 970 2 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l134 lab=SEL2_N}
C {devices/lab_pin.sym} 2360 1030 2 0 {name=l135 lab=P2}
C {devices/lab_pin.sym} 2360 1000 2 0 {name=l136 lab=VDD}
T {rise matches fall, long against leakage} 2300 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MNP3 model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 2 0 {name=l137 lab=P3}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l138 lab=SEL3_N}
C {devices/lab_pin.sym} 2720 30 2 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2720 0 2 0 {name=l140 lab=VSS}
T {four nand2 gates and wire} 2660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MPP3 model=sg13_lv_pmos w=2.6u l=0.15u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 2 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l142 lab=SEL3_N}
C {devices/lab_pin.sym} 2720 230 2 0 {name=l143 lab=P3}
C {devices/lab_pin.sym} 2720 200 2 0 {name=l144 lab=VDD}
T {rise matches fall, long against leakage} 2660 260 0 0 0.2 0.2 {}
