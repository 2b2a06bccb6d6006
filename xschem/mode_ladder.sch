v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=g_rep}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=iladder}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=therm0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=therm1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=therm2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=therm3}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=therm4}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=therm5}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=therm6}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=pd}
C {opin.sym} -400 -180 0 0 {name=p12 lab=vb}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RSEG1 w=0.5u l=6.2u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=g_rep}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=tap1}
T {18.3 k: 22 mV step at 1.2 uA, low enough for a fast tap} 35 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RSEG2 w=0.5u l=6.2u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=tap1}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=tap2}
T {18.3 k: 22 mV step at 1.2 uA, low enough for a fast tap} 235 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RSEG3 w=0.5u l=6.2u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=tap2}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=tap3}
T {18.3 k: 22 mV step at 1.2 uA, low enough for a fast tap} 435 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RSEG4 w=0.5u l=6.2u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=tap3}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=tap4}
T {18.3 k: 22 mV step at 1.2 uA, low enough for a fast tap} 635 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RSEG5 w=0.5u l=6.2u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=tap4}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=tap5}
T {18.3 k: 22 mV step at 1.2 uA, low enough for a fast tap} 835 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RSEG6 w=0.5u l=6.2u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1000 -30 0 1 {name=l11 lab=tap5}
C {lab_pin.sym} 1000 30 0 1 {name=l12 lab=tap6}
T {18.3 k: 22 mV step at 1.2 uA, low enough for a fast tap} 1035 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RSEG7 w=0.5u l=6.2u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=tap6}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=iladder}
T {18.3 k: 22 mV step at 1.2 uA, low enough for a fast tap} 1235 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNI0 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l15 lab=therm_b0}
C {lab_pin.sym} 1380 0 0 0 {name=l16 lab=therm0}
C {lab_pin.sym} 1420 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l18 lab=vss}
T {l = 0.2 um for leakage in pd} 1435 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPI0 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=therm0}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=therm_b0}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNI1 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l23 lab=therm_b1}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=therm1}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l26 lab=vss}
T {l = 0.2 um for leakage in pd} 235 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPI1 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=therm1}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=therm_b1}
C {lab_pin.sym} 420 200 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNI2 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l31 lab=therm_b2}
C {lab_pin.sym} 580 200 0 0 {name=l32 lab=therm2}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l34 lab=vss}
T {l = 0.2 um for leakage in pd} 635 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPI2 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l36 lab=therm2}
C {lab_pin.sym} 820 230 0 1 {name=l37 lab=therm_b2}
C {lab_pin.sym} 820 200 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNI3 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l39 lab=therm_b3}
C {lab_pin.sym} 980 200 0 0 {name=l40 lab=therm3}
C {lab_pin.sym} 1020 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l42 lab=vss}
T {l = 0.2 um for leakage in pd} 1035 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPI3 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=therm3}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=therm_b3}
C {lab_pin.sym} 1220 200 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNI4 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l47 lab=therm_b4}
C {lab_pin.sym} 1380 200 0 0 {name=l48 lab=therm4}
C {lab_pin.sym} 1420 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l50 lab=vss}
T {l = 0.2 um for leakage in pd} 1435 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPI4 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=therm4}
C {lab_pin.sym} 20 430 0 1 {name=l53 lab=therm_b4}
C {lab_pin.sym} 20 400 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNI5 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l55 lab=therm_b5}
C {lab_pin.sym} 180 400 0 0 {name=l56 lab=therm5}
C {lab_pin.sym} 220 430 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l58 lab=vss}
T {l = 0.2 um for leakage in pd} 235 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPI5 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l60 lab=therm5}
C {lab_pin.sym} 420 430 0 1 {name=l61 lab=therm_b5}
C {lab_pin.sym} 420 400 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNI6 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l63 lab=therm_b6}
C {lab_pin.sym} 580 400 0 0 {name=l64 lab=therm6}
C {lab_pin.sym} 620 430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l66 lab=vss}
T {l = 0.2 um for leakage in pd} 635 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPI6 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l68 lab=therm6}
C {lab_pin.sym} 820 430 0 1 {name=l69 lab=therm_b6}
C {lab_pin.sym} 820 400 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNA1 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l71 lab=sel_b1}
C {lab_pin.sym} 980 400 0 0 {name=l72 lab=therm0}
C {lab_pin.sym} 1020 430 0 1 {name=l73 lab=nand1}
C {lab_pin.sym} 1020 400 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNB1 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l75 lab=nand1}
C {lab_pin.sym} 1180 400 0 0 {name=l76 lab=therm_b1}
C {lab_pin.sym} 1220 430 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPA1 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l80 lab=therm0}
C {lab_pin.sym} 1420 430 0 1 {name=l81 lab=sel_b1}
C {lab_pin.sym} 1420 400 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPB1 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l84 lab=therm_b1}
C {lab_pin.sym} 20 630 0 1 {name=l85 lab=sel_b1}
C {lab_pin.sym} 20 600 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNS1 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l87 lab=sel1}
C {lab_pin.sym} 180 600 0 0 {name=l88 lab=sel_b1}
C {lab_pin.sym} 220 630 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPS1 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l92 lab=sel_b1}
C {lab_pin.sym} 420 630 0 1 {name=l93 lab=sel1}
C {lab_pin.sym} 420 600 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNA2 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l95 lab=sel_b2}
C {lab_pin.sym} 580 600 0 0 {name=l96 lab=therm1}
C {lab_pin.sym} 620 630 0 1 {name=l97 lab=nand2}
C {lab_pin.sym} 620 600 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNB2 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l99 lab=nand2}
C {lab_pin.sym} 780 600 0 0 {name=l100 lab=therm_b2}
C {lab_pin.sym} 820 630 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPA2 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l104 lab=therm1}
C {lab_pin.sym} 1020 630 0 1 {name=l105 lab=sel_b2}
C {lab_pin.sym} 1020 600 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPB2 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l108 lab=therm_b2}
C {lab_pin.sym} 1220 630 0 1 {name=l109 lab=sel_b2}
C {lab_pin.sym} 1220 600 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNS2 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l111 lab=sel2}
C {lab_pin.sym} 1380 600 0 0 {name=l112 lab=sel_b2}
C {lab_pin.sym} 1420 630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPS2 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l116 lab=sel_b2}
C {lab_pin.sym} 20 830 0 1 {name=l117 lab=sel2}
C {lab_pin.sym} 20 800 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNA3 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l119 lab=sel_b3}
C {lab_pin.sym} 180 800 0 0 {name=l120 lab=therm2}
C {lab_pin.sym} 220 830 0 1 {name=l121 lab=nand3}
C {lab_pin.sym} 220 800 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNB3 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l123 lab=nand3}
C {lab_pin.sym} 380 800 0 0 {name=l124 lab=therm_b3}
C {lab_pin.sym} 420 830 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPA3 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l128 lab=therm2}
C {lab_pin.sym} 620 830 0 1 {name=l129 lab=sel_b3}
C {lab_pin.sym} 620 800 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPB3 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l132 lab=therm_b3}
C {lab_pin.sym} 820 830 0 1 {name=l133 lab=sel_b3}
C {lab_pin.sym} 820 800 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNS3 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l135 lab=sel3}
C {lab_pin.sym} 980 800 0 0 {name=l136 lab=sel_b3}
C {lab_pin.sym} 1020 830 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPS3 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l140 lab=sel_b3}
C {lab_pin.sym} 1220 830 0 1 {name=l141 lab=sel3}
C {lab_pin.sym} 1220 800 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNA4 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l143 lab=sel_b4}
C {lab_pin.sym} 1380 800 0 0 {name=l144 lab=therm3}
C {lab_pin.sym} 1420 830 0 1 {name=l145 lab=nand4}
C {lab_pin.sym} 1420 800 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNB4 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l147 lab=nand4}
C {lab_pin.sym} -20 1000 0 0 {name=l148 lab=therm_b4}
C {lab_pin.sym} 20 1030 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPA4 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l152 lab=therm3}
C {lab_pin.sym} 220 1030 0 1 {name=l153 lab=sel_b4}
C {lab_pin.sym} 220 1000 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPB4 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l156 lab=therm_b4}
C {lab_pin.sym} 420 1030 0 1 {name=l157 lab=sel_b4}
C {lab_pin.sym} 420 1000 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNS4 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l159 lab=sel4}
C {lab_pin.sym} 580 1000 0 0 {name=l160 lab=sel_b4}
C {lab_pin.sym} 620 1030 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPS4 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l164 lab=sel_b4}
C {lab_pin.sym} 820 1030 0 1 {name=l165 lab=sel4}
C {lab_pin.sym} 820 1000 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MNA5 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l167 lab=sel_b5}
C {lab_pin.sym} 980 1000 0 0 {name=l168 lab=therm4}
C {lab_pin.sym} 1020 1030 0 1 {name=l169 lab=nand5}
C {lab_pin.sym} 1020 1000 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNB5 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l171 lab=nand5}
C {lab_pin.sym} 1180 1000 0 0 {name=l172 lab=therm_b5}
C {lab_pin.sym} 1220 1030 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPA5 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l176 lab=therm4}
C {lab_pin.sym} 1420 1030 0 1 {name=l177 lab=sel_b5}
C {lab_pin.sym} 1420 1000 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPB5 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l180 lab=therm_b5}
C {lab_pin.sym} 20 1230 0 1 {name=l181 lab=sel_b5}
C {lab_pin.sym} 20 1200 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNS5 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l183 lab=sel5}
C {lab_pin.sym} 180 1200 0 0 {name=l184 lab=sel_b5}
C {lab_pin.sym} 220 1230 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPS5 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l188 lab=sel_b5}
C {lab_pin.sym} 420 1230 0 1 {name=l189 lab=sel5}
C {lab_pin.sym} 420 1200 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNA6 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l191 lab=sel_b6}
C {lab_pin.sym} 580 1200 0 0 {name=l192 lab=therm5}
C {lab_pin.sym} 620 1230 0 1 {name=l193 lab=nand6}
C {lab_pin.sym} 620 1200 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNB6 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l195 lab=nand6}
C {lab_pin.sym} 780 1200 0 0 {name=l196 lab=therm_b6}
C {lab_pin.sym} 820 1230 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPA6 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l200 lab=therm5}
C {lab_pin.sym} 1020 1230 0 1 {name=l201 lab=sel_b6}
C {lab_pin.sym} 1020 1200 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPB6 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l204 lab=therm_b6}
C {lab_pin.sym} 1220 1230 0 1 {name=l205 lab=sel_b6}
C {lab_pin.sym} 1220 1200 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNS6 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l207 lab=sel6}
C {lab_pin.sym} 1380 1200 0 0 {name=l208 lab=sel_b6}
C {lab_pin.sym} 1420 1230 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPS6 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l212 lab=sel_b6}
C {lab_pin.sym} 20 1430 0 1 {name=l213 lab=sel6}
C {lab_pin.sym} 20 1400 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MTN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l215 lab=g_rep}
C {lab_pin.sym} 180 1400 0 0 {name=l216 lab=therm_b0}
C {lab_pin.sym} 220 1430 0 1 {name=l217 lab=vb}
C {lab_pin.sym} 220 1400 0 1 {name=l218 lab=vss}
T {tap switch, no DC current} 235 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MTP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l219 lab=g_rep}
C {lab_pin.sym} 380 1400 0 0 {name=l220 lab=therm0}
C {lab_pin.sym} 420 1430 0 1 {name=l221 lab=vb}
C {lab_pin.sym} 420 1400 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MTN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l223 lab=tap1}
C {lab_pin.sym} 580 1400 0 0 {name=l224 lab=sel1}
C {lab_pin.sym} 620 1430 0 1 {name=l225 lab=vb}
C {lab_pin.sym} 620 1400 0 1 {name=l226 lab=vss}
T {tap switch, no DC current} 635 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MTP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l227 lab=tap1}
C {lab_pin.sym} 780 1400 0 0 {name=l228 lab=sel_b1}
C {lab_pin.sym} 820 1430 0 1 {name=l229 lab=vb}
C {lab_pin.sym} 820 1400 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MTN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l231 lab=tap2}
C {lab_pin.sym} 980 1400 0 0 {name=l232 lab=sel2}
C {lab_pin.sym} 1020 1430 0 1 {name=l233 lab=vb}
C {lab_pin.sym} 1020 1400 0 1 {name=l234 lab=vss}
T {tap switch, no DC current} 1035 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MTP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l235 lab=tap2}
C {lab_pin.sym} 1180 1400 0 0 {name=l236 lab=sel_b2}
C {lab_pin.sym} 1220 1430 0 1 {name=l237 lab=vb}
C {lab_pin.sym} 1220 1400 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MTN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l239 lab=tap3}
C {lab_pin.sym} 1380 1400 0 0 {name=l240 lab=sel3}
C {lab_pin.sym} 1420 1430 0 1 {name=l241 lab=vb}
C {lab_pin.sym} 1420 1400 0 1 {name=l242 lab=vss}
T {tap switch, no DC current} 1435 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MTP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l243 lab=tap3}
C {lab_pin.sym} -20 1600 0 0 {name=l244 lab=sel_b3}
C {lab_pin.sym} 20 1630 0 1 {name=l245 lab=vb}
C {lab_pin.sym} 20 1600 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MTN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l247 lab=tap4}
C {lab_pin.sym} 180 1600 0 0 {name=l248 lab=sel4}
C {lab_pin.sym} 220 1630 0 1 {name=l249 lab=vb}
C {lab_pin.sym} 220 1600 0 1 {name=l250 lab=vss}
T {tap switch, no DC current} 235 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MTP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l251 lab=tap4}
C {lab_pin.sym} 380 1600 0 0 {name=l252 lab=sel_b4}
C {lab_pin.sym} 420 1630 0 1 {name=l253 lab=vb}
C {lab_pin.sym} 420 1600 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MTN5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l255 lab=tap5}
C {lab_pin.sym} 580 1600 0 0 {name=l256 lab=sel5}
C {lab_pin.sym} 620 1630 0 1 {name=l257 lab=vb}
C {lab_pin.sym} 620 1600 0 1 {name=l258 lab=vss}
T {tap switch, no DC current} 635 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MTP5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l259 lab=tap5}
C {lab_pin.sym} 780 1600 0 0 {name=l260 lab=sel_b5}
C {lab_pin.sym} 820 1630 0 1 {name=l261 lab=vb}
C {lab_pin.sym} 820 1600 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MTN6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l263 lab=tap6}
C {lab_pin.sym} 980 1600 0 0 {name=l264 lab=sel6}
C {lab_pin.sym} 1020 1630 0 1 {name=l265 lab=vb}
C {lab_pin.sym} 1020 1600 0 1 {name=l266 lab=vss}
T {tap switch, no DC current} 1035 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MTP6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l267 lab=tap6}
C {lab_pin.sym} 1180 1600 0 0 {name=l268 lab=sel_b6}
C {lab_pin.sym} 1220 1630 0 1 {name=l269 lab=vb}
C {lab_pin.sym} 1220 1600 0 1 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MTN7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l271 lab=iladder}
C {lab_pin.sym} 1380 1600 0 0 {name=l272 lab=therm6}
C {lab_pin.sym} 1420 1630 0 1 {name=l273 lab=vb}
C {lab_pin.sym} 1420 1600 0 1 {name=l274 lab=vss}
T {tap switch, no DC current} 1435 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MTP7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l275 lab=iladder}
C {lab_pin.sym} -20 1800 0 0 {name=l276 lab=therm_b6}
C {lab_pin.sym} 20 1830 0 1 {name=l277 lab=vb}
C {lab_pin.sym} 20 1800 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MCLV w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l279 lab=vb}
C {lab_pin.sym} 180 1800 0 0 {name=l280 lab=pd}
C {lab_pin.sym} 220 1830 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 220 1800 0 1 {name=l282 lab=vss}
T {pd clamp of vb} 235 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=CWV C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l283 lab=vb}
C {lab_pin.sym} 400 1830 0 1 {name=l284 lab=vss}
T {wire to the detector gate resistor} 435 1840 0 0 0.15 0.15 {}
T {Tap m is selected when therm[m-1] is high and therm[m] is low.} -400 -520 0 0 0.3 0.3 {}
