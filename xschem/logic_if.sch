v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=pd_in}
C {opin.sym} -600 -740 0 0 {name=p4 lab=pd}
C {opin.sym} -600 -720 0 0 {name=p5 lab=pd_b}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=therm_in0}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=therm_in1}
C {ipin.sym} -600 -660 0 0 {name=p8 lab=therm_in2}
C {ipin.sym} -600 -640 0 0 {name=p9 lab=therm_in3}
C {ipin.sym} -600 -620 0 0 {name=p10 lab=therm_in4}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=therm_in5}
C {ipin.sym} -600 -580 0 0 {name=p12 lab=therm_in6}
C {opin.sym} -600 -560 0 0 {name=p13 lab=sel0}
C {opin.sym} -600 -540 0 0 {name=p14 lab=sel1}
C {opin.sym} -600 -520 0 0 {name=p15 lab=sel2}
C {opin.sym} -600 -500 0 0 {name=p16 lab=sel3}
C {opin.sym} -600 -480 0 0 {name=p17 lab=sel4}
C {opin.sym} -600 -460 0 0 {name=p18 lab=sel5}
C {opin.sym} -600 -440 0 0 {name=p19 lab=sel6}
C {opin.sym} -600 -420 0 0 {name=p20 lab=sel7}
C {opin.sym} -600 -400 0 0 {name=p21 lab=sel_b0}
C {opin.sym} -600 -380 0 0 {name=p22 lab=sel_b1}
C {opin.sym} -600 -360 0 0 {name=p23 lab=sel_b2}
C {opin.sym} -600 -340 0 0 {name=p24 lab=sel_b3}
C {opin.sym} -600 -320 0 0 {name=p25 lab=sel_b4}
C {opin.sym} -600 -300 0 0 {name=p26 lab=sel_b5}
C {opin.sym} -600 -280 0 0 {name=p27 lab=sel_b6}
C {opin.sym} -600 -260 0 0 {name=p28 lab=sel_b7}
C {ipin.sym} -600 -240 0 0 {name=p29 lab=lo_in}
C {ipin.sym} -600 -220 0 0 {name=p30 lab=hi_in}
C {opin.sym} -600 -200 0 0 {name=p31 lab=lo}
C {opin.sym} -600 -180 0 0 {name=p32 lab=hi}
T {Junction areas and perimeters are left at 0, the kit's models compute them from w and ng.} -600 -140 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd_in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pd_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=pd_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=pd_in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=pd_b_stack}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {minimum, longer nMOS here leak more} 40 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=pd_b_stack}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=pd_in}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {stacked, a third of the off current} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=pd}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=pd_b}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=pd_stack}
C {lab_pin.sym} 420 100 0 1 {name=l20 lab=vss}
T {minimum, longer nMOS here leak more} 440 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=pd_stack}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=pd_b}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vss}
T {stacked, a third of the off current} 440 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l25 lab=pd_b}
C {lab_pin.sym} 800 30 0 1 {name=l26 lab=vss}
T {about 200 um to every block} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l27 lab=pd}
C {lab_pin.sym} 1000 30 0 1 {name=l28 lab=vss}
T {about 200 um to every block} 1020 40 0 0 0.15 0.15 {}
T {THERMOMETER} 0 380 0 0 0.3 0.3 {}
T {therm comes from the controller's flops, which drive the decode directly; one inverter a bit gives therm_bar} 0 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=therm_in0}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=therm_bar0}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=therm_bar0}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=therm_in0}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=therm_bar0_stack}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {minimum, longer nMOS here leak more} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN3B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=therm_bar0_stack}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=therm_in0}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=vss}
T {stacked, a third of the off current} 40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l56 lab=therm_in1}
C {lab_pin.sym} 20 930 0 1 {name=l57 lab=therm_bar1}
C {lab_pin.sym} 20 900 0 1 {name=l58 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN5A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l59 lab=therm_bar1}
C {lab_pin.sym} -20 1000 0 0 {name=l60 lab=therm_in1}
C {lab_pin.sym} 20 1030 0 1 {name=l61 lab=therm_bar1_stack}
C {lab_pin.sym} 20 1000 0 1 {name=l62 lab=vss}
T {minimum, longer nMOS here leak more} 40 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN5B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l63 lab=therm_bar1_stack}
C {lab_pin.sym} -20 1100 0 0 {name=l64 lab=therm_in1}
C {lab_pin.sym} 20 1130 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l66 lab=vss}
T {stacked, a third of the off current} 40 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP7 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=therm_in2}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=therm_bar2}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN7A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l85 lab=therm_bar2}
C {lab_pin.sym} -20 1400 0 0 {name=l86 lab=therm_in2}
C {lab_pin.sym} 20 1430 0 1 {name=l87 lab=therm_bar2_stack}
C {lab_pin.sym} 20 1400 0 1 {name=l88 lab=vss}
T {minimum, longer nMOS here leak more} 40 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN7B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l89 lab=therm_bar2_stack}
C {lab_pin.sym} -20 1500 0 0 {name=l90 lab=therm_in2}
C {lab_pin.sym} 20 1530 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l92 lab=vss}
T {stacked, a third of the off current} 40 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MP9 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l108 lab=therm_in3}
C {lab_pin.sym} 20 1730 0 1 {name=l109 lab=therm_bar3}
C {lab_pin.sym} 20 1700 0 1 {name=l110 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN9A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l111 lab=therm_bar3}
C {lab_pin.sym} -20 1800 0 0 {name=l112 lab=therm_in3}
C {lab_pin.sym} 20 1830 0 1 {name=l113 lab=therm_bar3_stack}
C {lab_pin.sym} 20 1800 0 1 {name=l114 lab=vss}
T {minimum, longer nMOS here leak more} 40 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MN9B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l115 lab=therm_bar3_stack}
C {lab_pin.sym} -20 1900 0 0 {name=l116 lab=therm_in3}
C {lab_pin.sym} 20 1930 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 20 1900 0 1 {name=l118 lab=vss}
T {stacked, a third of the off current} 40 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MP11 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l134 lab=therm_in4}
C {lab_pin.sym} 20 2130 0 1 {name=l135 lab=therm_bar4}
C {lab_pin.sym} 20 2100 0 1 {name=l136 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN11A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l137 lab=therm_bar4}
C {lab_pin.sym} -20 2200 0 0 {name=l138 lab=therm_in4}
C {lab_pin.sym} 20 2230 0 1 {name=l139 lab=therm_bar4_stack}
C {lab_pin.sym} 20 2200 0 1 {name=l140 lab=vss}
T {minimum, longer nMOS here leak more} 40 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MN11B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l141 lab=therm_bar4_stack}
C {lab_pin.sym} -20 2300 0 0 {name=l142 lab=therm_in4}
C {lab_pin.sym} 20 2330 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 2300 0 1 {name=l144 lab=vss}
T {stacked, a third of the off current} 40 2280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MP13 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=l160 lab=therm_in5}
C {lab_pin.sym} 20 2530 0 1 {name=l161 lab=therm_bar5}
C {lab_pin.sym} 20 2500 0 1 {name=l162 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MN13A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l163 lab=therm_bar5}
C {lab_pin.sym} -20 2600 0 0 {name=l164 lab=therm_in5}
C {lab_pin.sym} 20 2630 0 1 {name=l165 lab=therm_bar5_stack}
C {lab_pin.sym} 20 2600 0 1 {name=l166 lab=vss}
T {minimum, longer nMOS here leak more} 40 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MN13B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l167 lab=therm_bar5_stack}
C {lab_pin.sym} -20 2700 0 0 {name=l168 lab=therm_in5}
C {lab_pin.sym} 20 2730 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l170 lab=vss}
T {stacked, a third of the off current} 40 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=MP15 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} -20 2900 0 0 {name=l186 lab=therm_in6}
C {lab_pin.sym} 20 2930 0 1 {name=l187 lab=therm_bar6}
C {lab_pin.sym} 20 2900 0 1 {name=l188 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN15A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l189 lab=therm_bar6}
C {lab_pin.sym} -20 3000 0 0 {name=l190 lab=therm_in6}
C {lab_pin.sym} 20 3030 0 1 {name=l191 lab=therm_bar6_stack}
C {lab_pin.sym} 20 3000 0 1 {name=l192 lab=vss}
T {minimum, longer nMOS here leak more} 40 2980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3100 0 0 {name=MN15B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l193 lab=therm_bar6_stack}
C {lab_pin.sym} -20 3100 0 0 {name=l194 lab=therm_in6}
C {lab_pin.sym} 20 3130 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 3100 0 1 {name=l196 lab=vss}
T {stacked, a third of the off current} 40 3080 0 0 0.15 0.15 {}
T {COMPARATORS} 0 3280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MP17 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} -20 3400 0 0 {name=l212 lab=lo_in}
C {lab_pin.sym} 20 3430 0 1 {name=l213 lab=lo_bar}
C {lab_pin.sym} 20 3400 0 1 {name=l214 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MN17A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 1 {name=l215 lab=lo_bar}
C {lab_pin.sym} -20 3500 0 0 {name=l216 lab=lo_in}
C {lab_pin.sym} 20 3530 0 1 {name=l217 lab=lo_bar_stack}
C {lab_pin.sym} 20 3500 0 1 {name=l218 lab=vss}
T {minimum, longer nMOS here leak more} 40 3480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MN17B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l219 lab=lo_bar_stack}
C {lab_pin.sym} -20 3600 0 0 {name=l220 lab=lo_in}
C {lab_pin.sym} 20 3630 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l222 lab=vss}
T {stacked, a third of the off current} 40 3580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3400 0 0 {name=MP18 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3370 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 380 3400 0 0 {name=l224 lab=lo_bar}
C {lab_pin.sym} 420 3430 0 1 {name=l225 lab=lo}
C {lab_pin.sym} 420 3400 0 1 {name=l226 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3500 0 0 {name=MN18A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3470 0 1 {name=l227 lab=lo}
C {lab_pin.sym} 380 3500 0 0 {name=l228 lab=lo_bar}
C {lab_pin.sym} 420 3530 0 1 {name=l229 lab=lo_stack}
C {lab_pin.sym} 420 3500 0 1 {name=l230 lab=vss}
T {minimum, longer nMOS here leak more} 440 3480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=MN18B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=l231 lab=lo_stack}
C {lab_pin.sym} 380 3600 0 0 {name=l232 lab=lo_bar}
C {lab_pin.sym} 420 3630 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 420 3600 0 1 {name=l234 lab=vss}
T {stacked, a third of the off current} 440 3580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 3400 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 3370 0 1 {name=l235 lab=lo}
C {lab_pin.sym} 800 3430 0 1 {name=l236 lab=vss}
T {about 100 um to the controller} 820 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MP19 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} -20 3800 0 0 {name=l238 lab=hi_in}
C {lab_pin.sym} 20 3830 0 1 {name=l239 lab=hi_bar}
C {lab_pin.sym} 20 3800 0 1 {name=l240 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 3780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MN19A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l241 lab=hi_bar}
C {lab_pin.sym} -20 3900 0 0 {name=l242 lab=hi_in}
C {lab_pin.sym} 20 3930 0 1 {name=l243 lab=hi_bar_stack}
C {lab_pin.sym} 20 3900 0 1 {name=l244 lab=vss}
T {minimum, longer nMOS here leak more} 40 3880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MN19B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l245 lab=hi_bar_stack}
C {lab_pin.sym} -20 4000 0 0 {name=l246 lab=hi_in}
C {lab_pin.sym} 20 4030 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 20 4000 0 1 {name=l248 lab=vss}
T {stacked, a third of the off current} 40 3980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3800 0 0 {name=MP20 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3770 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 380 3800 0 0 {name=l250 lab=hi_bar}
C {lab_pin.sym} 420 3830 0 1 {name=l251 lab=hi}
C {lab_pin.sym} 420 3800 0 1 {name=l252 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 3780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3900 0 0 {name=MN20A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l253 lab=hi}
C {lab_pin.sym} 380 3900 0 0 {name=l254 lab=hi_bar}
C {lab_pin.sym} 420 3930 0 1 {name=l255 lab=hi_stack}
C {lab_pin.sym} 420 3900 0 1 {name=l256 lab=vss}
T {minimum, longer nMOS here leak more} 440 3880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4000 0 0 {name=MN20B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l257 lab=hi_stack}
C {lab_pin.sym} 380 4000 0 0 {name=l258 lab=hi_bar}
C {lab_pin.sym} 420 4030 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 420 4000 0 1 {name=l260 lab=vss}
T {stacked, a third of the off current} 440 3980 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 3800 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 3770 0 1 {name=l261 lab=hi}
C {lab_pin.sym} 800 3830 0 1 {name=l262 lab=vss}
T {about 100 um to the controller} 820 3840 0 0 0.15 0.15 {}
T {TAP DECODE} 0 4280 0 0 0.3 0.3 {}
T {Taps 0 and 7 take an inverter in place of the NAND, so every select is two gates from the buffers.} 0 4320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MP21 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} -20 4500 0 0 {name=l264 lab=therm_bar0}
C {lab_pin.sym} 20 4530 0 1 {name=l265 lab=sel_b0}
C {lab_pin.sym} 20 4500 0 1 {name=l266 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 4480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=MN21A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l267 lab=sel_b0}
C {lab_pin.sym} -20 4600 0 0 {name=l268 lab=therm_bar0}
C {lab_pin.sym} 20 4630 0 1 {name=l269 lab=sel_b0_stack}
C {lab_pin.sym} 20 4600 0 1 {name=l270 lab=vss}
T {minimum, longer nMOS here leak more} 40 4580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4700 0 0 {name=MN21B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4670 0 1 {name=l271 lab=sel_b0_stack}
C {lab_pin.sym} -20 4700 0 0 {name=l272 lab=therm_bar0}
C {lab_pin.sym} 20 4730 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 20 4700 0 1 {name=l274 lab=vss}
T {stacked, a third of the off current} 40 4680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4500 0 0 {name=MP22 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4470 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 380 4500 0 0 {name=l276 lab=sel_b0}
C {lab_pin.sym} 420 4530 0 1 {name=l277 lab=sel0}
C {lab_pin.sym} 420 4500 0 1 {name=l278 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 4480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4600 0 0 {name=MN22A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4570 0 1 {name=l279 lab=sel0}
C {lab_pin.sym} 380 4600 0 0 {name=l280 lab=sel_b0}
C {lab_pin.sym} 420 4630 0 1 {name=l281 lab=sel0_stack}
C {lab_pin.sym} 420 4600 0 1 {name=l282 lab=vss}
T {minimum, longer nMOS here leak more} 440 4580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4700 0 0 {name=MN22B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4670 0 1 {name=l283 lab=sel0_stack}
C {lab_pin.sym} 380 4700 0 0 {name=l284 lab=sel_b0}
C {lab_pin.sym} 420 4730 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 420 4700 0 1 {name=l286 lab=vss}
T {stacked, a third of the off current} 440 4680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 4500 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 4470 0 1 {name=l287 lab=sel_b0}
C {lab_pin.sym} 800 4530 0 1 {name=l288 lab=vss}
T {wire to the ladder} 820 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4500 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 4470 0 1 {name=l289 lab=sel0}
C {lab_pin.sym} 1000 4530 0 1 {name=l290 lab=vss}
T {wire to the ladder} 1020 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4900 0 0 {name=MP23A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4870 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} -20 4900 0 0 {name=l292 lab=therm_in0}
C {lab_pin.sym} 20 4930 0 1 {name=l293 lab=sel_b1}
C {lab_pin.sym} 20 4900 0 1 {name=l294 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 4880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4900 0 0 {name=MP23B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4870 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 180 4900 0 0 {name=l296 lab=therm_bar1}
C {lab_pin.sym} 220 4930 0 1 {name=l297 lab=sel_b1}
C {lab_pin.sym} 220 4900 0 1 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5000 0 0 {name=MN23A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4970 0 1 {name=l299 lab=sel_b1}
C {lab_pin.sym} -20 5000 0 0 {name=l300 lab=therm_in0}
C {lab_pin.sym} 20 5030 0 1 {name=l301 lab=sel_b1_stack}
C {lab_pin.sym} 20 5000 0 1 {name=l302 lab=vss}
T {minimum, longer nMOS here leak more} 40 4980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5100 0 0 {name=MN23B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l303 lab=sel_b1_stack}
C {lab_pin.sym} -20 5100 0 0 {name=l304 lab=therm_bar1}
C {lab_pin.sym} 20 5130 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 20 5100 0 1 {name=l306 lab=vss}
T {NAND pair, stacked like the inverters} 40 5080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4900 0 0 {name=MP24 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4870 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 380 4900 0 0 {name=l308 lab=sel_b1}
C {lab_pin.sym} 420 4930 0 1 {name=l309 lab=sel1}
C {lab_pin.sym} 420 4900 0 1 {name=l310 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 4880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5000 0 0 {name=MN24A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4970 0 1 {name=l311 lab=sel1}
C {lab_pin.sym} 380 5000 0 0 {name=l312 lab=sel_b1}
C {lab_pin.sym} 420 5030 0 1 {name=l313 lab=sel1_stack}
C {lab_pin.sym} 420 5000 0 1 {name=l314 lab=vss}
T {minimum, longer nMOS here leak more} 440 4980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5100 0 0 {name=MN24B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5070 0 1 {name=l315 lab=sel1_stack}
C {lab_pin.sym} 380 5100 0 0 {name=l316 lab=sel_b1}
C {lab_pin.sym} 420 5130 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 420 5100 0 1 {name=l318 lab=vss}
T {stacked, a third of the off current} 440 5080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 4900 0 0 {name=CW14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 4870 0 1 {name=l319 lab=sel_b1}
C {lab_pin.sym} 800 4930 0 1 {name=l320 lab=vss}
T {wire to the ladder} 820 4940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4900 0 0 {name=CW15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 4870 0 1 {name=l321 lab=sel1}
C {lab_pin.sym} 1000 4930 0 1 {name=l322 lab=vss}
T {wire to the ladder} 1020 4940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5300 0 0 {name=MP25A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5270 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} -20 5300 0 0 {name=l324 lab=therm_in1}
C {lab_pin.sym} 20 5330 0 1 {name=l325 lab=sel_b2}
C {lab_pin.sym} 20 5300 0 1 {name=l326 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 5280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5300 0 0 {name=MP25B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5270 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 180 5300 0 0 {name=l328 lab=therm_bar2}
C {lab_pin.sym} 220 5330 0 1 {name=l329 lab=sel_b2}
C {lab_pin.sym} 220 5300 0 1 {name=l330 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5400 0 0 {name=MN25A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l331 lab=sel_b2}
C {lab_pin.sym} -20 5400 0 0 {name=l332 lab=therm_in1}
C {lab_pin.sym} 20 5430 0 1 {name=l333 lab=sel_b2_stack}
C {lab_pin.sym} 20 5400 0 1 {name=l334 lab=vss}
T {minimum, longer nMOS here leak more} 40 5380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5500 0 0 {name=MN25B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5470 0 1 {name=l335 lab=sel_b2_stack}
C {lab_pin.sym} -20 5500 0 0 {name=l336 lab=therm_bar2}
C {lab_pin.sym} 20 5530 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 20 5500 0 1 {name=l338 lab=vss}
T {NAND pair, stacked like the inverters} 40 5480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5300 0 0 {name=MP26 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5270 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 380 5300 0 0 {name=l340 lab=sel_b2}
C {lab_pin.sym} 420 5330 0 1 {name=l341 lab=sel2}
C {lab_pin.sym} 420 5300 0 1 {name=l342 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 5280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5400 0 0 {name=MN26A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5370 0 1 {name=l343 lab=sel2}
C {lab_pin.sym} 380 5400 0 0 {name=l344 lab=sel_b2}
C {lab_pin.sym} 420 5430 0 1 {name=l345 lab=sel2_stack}
C {lab_pin.sym} 420 5400 0 1 {name=l346 lab=vss}
T {minimum, longer nMOS here leak more} 440 5380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5500 0 0 {name=MN26B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5470 0 1 {name=l347 lab=sel2_stack}
C {lab_pin.sym} 380 5500 0 0 {name=l348 lab=sel_b2}
C {lab_pin.sym} 420 5530 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 420 5500 0 1 {name=l350 lab=vss}
T {stacked, a third of the off current} 440 5480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 5300 0 0 {name=CW16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 5270 0 1 {name=l351 lab=sel_b2}
C {lab_pin.sym} 800 5330 0 1 {name=l352 lab=vss}
T {wire to the ladder} 820 5340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 5300 0 0 {name=CW17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 5270 0 1 {name=l353 lab=sel2}
C {lab_pin.sym} 1000 5330 0 1 {name=l354 lab=vss}
T {wire to the ladder} 1020 5340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5700 0 0 {name=MP27A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5670 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} -20 5700 0 0 {name=l356 lab=therm_in2}
C {lab_pin.sym} 20 5730 0 1 {name=l357 lab=sel_b3}
C {lab_pin.sym} 20 5700 0 1 {name=l358 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 5680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5700 0 0 {name=MP27B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5670 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 180 5700 0 0 {name=l360 lab=therm_bar3}
C {lab_pin.sym} 220 5730 0 1 {name=l361 lab=sel_b3}
C {lab_pin.sym} 220 5700 0 1 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5800 0 0 {name=MN27A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=l363 lab=sel_b3}
C {lab_pin.sym} -20 5800 0 0 {name=l364 lab=therm_in2}
C {lab_pin.sym} 20 5830 0 1 {name=l365 lab=sel_b3_stack}
C {lab_pin.sym} 20 5800 0 1 {name=l366 lab=vss}
T {minimum, longer nMOS here leak more} 40 5780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5900 0 0 {name=MN27B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5870 0 1 {name=l367 lab=sel_b3_stack}
C {lab_pin.sym} -20 5900 0 0 {name=l368 lab=therm_bar3}
C {lab_pin.sym} 20 5930 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 20 5900 0 1 {name=l370 lab=vss}
T {NAND pair, stacked like the inverters} 40 5880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5700 0 0 {name=MP28 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5670 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 380 5700 0 0 {name=l372 lab=sel_b3}
C {lab_pin.sym} 420 5730 0 1 {name=l373 lab=sel3}
C {lab_pin.sym} 420 5700 0 1 {name=l374 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 5680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5800 0 0 {name=MN28A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5770 0 1 {name=l375 lab=sel3}
C {lab_pin.sym} 380 5800 0 0 {name=l376 lab=sel_b3}
C {lab_pin.sym} 420 5830 0 1 {name=l377 lab=sel3_stack}
C {lab_pin.sym} 420 5800 0 1 {name=l378 lab=vss}
T {minimum, longer nMOS here leak more} 440 5780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5900 0 0 {name=MN28B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5870 0 1 {name=l379 lab=sel3_stack}
C {lab_pin.sym} 380 5900 0 0 {name=l380 lab=sel_b3}
C {lab_pin.sym} 420 5930 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 420 5900 0 1 {name=l382 lab=vss}
T {stacked, a third of the off current} 440 5880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 5700 0 0 {name=CW18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 5670 0 1 {name=l383 lab=sel_b3}
C {lab_pin.sym} 800 5730 0 1 {name=l384 lab=vss}
T {wire to the ladder} 820 5740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 5700 0 0 {name=CW19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 5670 0 1 {name=l385 lab=sel3}
C {lab_pin.sym} 1000 5730 0 1 {name=l386 lab=vss}
T {wire to the ladder} 1020 5740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6100 0 0 {name=MP29A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6070 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} -20 6100 0 0 {name=l388 lab=therm_in3}
C {lab_pin.sym} 20 6130 0 1 {name=l389 lab=sel_b4}
C {lab_pin.sym} 20 6100 0 1 {name=l390 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 6080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 6100 0 0 {name=MP29B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 6070 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 180 6100 0 0 {name=l392 lab=therm_bar4}
C {lab_pin.sym} 220 6130 0 1 {name=l393 lab=sel_b4}
C {lab_pin.sym} 220 6100 0 1 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6200 0 0 {name=MN29A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6170 0 1 {name=l395 lab=sel_b4}
C {lab_pin.sym} -20 6200 0 0 {name=l396 lab=therm_in3}
C {lab_pin.sym} 20 6230 0 1 {name=l397 lab=sel_b4_stack}
C {lab_pin.sym} 20 6200 0 1 {name=l398 lab=vss}
T {minimum, longer nMOS here leak more} 40 6180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6300 0 0 {name=MN29B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6270 0 1 {name=l399 lab=sel_b4_stack}
C {lab_pin.sym} -20 6300 0 0 {name=l400 lab=therm_bar4}
C {lab_pin.sym} 20 6330 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 20 6300 0 1 {name=l402 lab=vss}
T {NAND pair, stacked like the inverters} 40 6280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6100 0 0 {name=MP30 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 6070 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 380 6100 0 0 {name=l404 lab=sel_b4}
C {lab_pin.sym} 420 6130 0 1 {name=l405 lab=sel4}
C {lab_pin.sym} 420 6100 0 1 {name=l406 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 6080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6200 0 0 {name=MN30A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6170 0 1 {name=l407 lab=sel4}
C {lab_pin.sym} 380 6200 0 0 {name=l408 lab=sel_b4}
C {lab_pin.sym} 420 6230 0 1 {name=l409 lab=sel4_stack}
C {lab_pin.sym} 420 6200 0 1 {name=l410 lab=vss}
T {minimum, longer nMOS here leak more} 440 6180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6300 0 0 {name=MN30B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6270 0 1 {name=l411 lab=sel4_stack}
C {lab_pin.sym} 380 6300 0 0 {name=l412 lab=sel_b4}
C {lab_pin.sym} 420 6330 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 420 6300 0 1 {name=l414 lab=vss}
T {stacked, a third of the off current} 440 6280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 6100 0 0 {name=CW20 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 6070 0 1 {name=l415 lab=sel_b4}
C {lab_pin.sym} 800 6130 0 1 {name=l416 lab=vss}
T {wire to the ladder} 820 6140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 6100 0 0 {name=CW21 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 6070 0 1 {name=l417 lab=sel4}
C {lab_pin.sym} 1000 6130 0 1 {name=l418 lab=vss}
T {wire to the ladder} 1020 6140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6500 0 0 {name=MP31A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6470 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} -20 6500 0 0 {name=l420 lab=therm_in4}
C {lab_pin.sym} 20 6530 0 1 {name=l421 lab=sel_b5}
C {lab_pin.sym} 20 6500 0 1 {name=l422 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 6480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 6500 0 0 {name=MP31B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 6470 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 180 6500 0 0 {name=l424 lab=therm_bar5}
C {lab_pin.sym} 220 6530 0 1 {name=l425 lab=sel_b5}
C {lab_pin.sym} 220 6500 0 1 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6600 0 0 {name=MN31A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6570 0 1 {name=l427 lab=sel_b5}
C {lab_pin.sym} -20 6600 0 0 {name=l428 lab=therm_in4}
C {lab_pin.sym} 20 6630 0 1 {name=l429 lab=sel_b5_stack}
C {lab_pin.sym} 20 6600 0 1 {name=l430 lab=vss}
T {minimum, longer nMOS here leak more} 40 6580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6700 0 0 {name=MN31B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6670 0 1 {name=l431 lab=sel_b5_stack}
C {lab_pin.sym} -20 6700 0 0 {name=l432 lab=therm_bar5}
C {lab_pin.sym} 20 6730 0 1 {name=l433 lab=vss}
C {lab_pin.sym} 20 6700 0 1 {name=l434 lab=vss}
T {NAND pair, stacked like the inverters} 40 6680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6500 0 0 {name=MP32 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 6470 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 380 6500 0 0 {name=l436 lab=sel_b5}
C {lab_pin.sym} 420 6530 0 1 {name=l437 lab=sel5}
C {lab_pin.sym} 420 6500 0 1 {name=l438 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 6480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6600 0 0 {name=MN32A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6570 0 1 {name=l439 lab=sel5}
C {lab_pin.sym} 380 6600 0 0 {name=l440 lab=sel_b5}
C {lab_pin.sym} 420 6630 0 1 {name=l441 lab=sel5_stack}
C {lab_pin.sym} 420 6600 0 1 {name=l442 lab=vss}
T {minimum, longer nMOS here leak more} 440 6580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6700 0 0 {name=MN32B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6670 0 1 {name=l443 lab=sel5_stack}
C {lab_pin.sym} 380 6700 0 0 {name=l444 lab=sel_b5}
C {lab_pin.sym} 420 6730 0 1 {name=l445 lab=vss}
C {lab_pin.sym} 420 6700 0 1 {name=l446 lab=vss}
T {stacked, a third of the off current} 440 6680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 6500 0 0 {name=CW22 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 6470 0 1 {name=l447 lab=sel_b5}
C {lab_pin.sym} 800 6530 0 1 {name=l448 lab=vss}
T {wire to the ladder} 820 6540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 6500 0 0 {name=CW23 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 6470 0 1 {name=l449 lab=sel5}
C {lab_pin.sym} 1000 6530 0 1 {name=l450 lab=vss}
T {wire to the ladder} 1020 6540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6900 0 0 {name=MP33A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6870 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} -20 6900 0 0 {name=l452 lab=therm_in5}
C {lab_pin.sym} 20 6930 0 1 {name=l453 lab=sel_b6}
C {lab_pin.sym} 20 6900 0 1 {name=l454 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 6880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 6900 0 0 {name=MP33B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 6870 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 180 6900 0 0 {name=l456 lab=therm_bar6}
C {lab_pin.sym} 220 6930 0 1 {name=l457 lab=sel_b6}
C {lab_pin.sym} 220 6900 0 1 {name=l458 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7000 0 0 {name=MN33A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6970 0 1 {name=l459 lab=sel_b6}
C {lab_pin.sym} -20 7000 0 0 {name=l460 lab=therm_in5}
C {lab_pin.sym} 20 7030 0 1 {name=l461 lab=sel_b6_stack}
C {lab_pin.sym} 20 7000 0 1 {name=l462 lab=vss}
T {minimum, longer nMOS here leak more} 40 6980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7100 0 0 {name=MN33B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7070 0 1 {name=l463 lab=sel_b6_stack}
C {lab_pin.sym} -20 7100 0 0 {name=l464 lab=therm_bar6}
C {lab_pin.sym} 20 7130 0 1 {name=l465 lab=vss}
C {lab_pin.sym} 20 7100 0 1 {name=l466 lab=vss}
T {NAND pair, stacked like the inverters} 40 7080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6900 0 0 {name=MP34 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 6870 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 380 6900 0 0 {name=l468 lab=sel_b6}
C {lab_pin.sym} 420 6930 0 1 {name=l469 lab=sel6}
C {lab_pin.sym} 420 6900 0 1 {name=l470 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 6880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7000 0 0 {name=MN34A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6970 0 1 {name=l471 lab=sel6}
C {lab_pin.sym} 380 7000 0 0 {name=l472 lab=sel_b6}
C {lab_pin.sym} 420 7030 0 1 {name=l473 lab=sel6_stack}
C {lab_pin.sym} 420 7000 0 1 {name=l474 lab=vss}
T {minimum, longer nMOS here leak more} 440 6980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7100 0 0 {name=MN34B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 7070 0 1 {name=l475 lab=sel6_stack}
C {lab_pin.sym} 380 7100 0 0 {name=l476 lab=sel_b6}
C {lab_pin.sym} 420 7130 0 1 {name=l477 lab=vss}
C {lab_pin.sym} 420 7100 0 1 {name=l478 lab=vss}
T {stacked, a third of the off current} 440 7080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 6900 0 0 {name=CW24 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 6870 0 1 {name=l479 lab=sel_b6}
C {lab_pin.sym} 800 6930 0 1 {name=l480 lab=vss}
T {wire to the ladder} 820 6940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 6900 0 0 {name=CW25 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 6870 0 1 {name=l481 lab=sel6}
C {lab_pin.sym} 1000 6930 0 1 {name=l482 lab=vss}
T {wire to the ladder} 1020 6940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7300 0 0 {name=MP35 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7270 0 1 {name=l483 lab=vdd}
C {lab_pin.sym} -20 7300 0 0 {name=l484 lab=therm_in6}
C {lab_pin.sym} 20 7330 0 1 {name=l485 lab=sel_b7}
C {lab_pin.sym} 20 7300 0 1 {name=l486 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 40 7280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7400 0 0 {name=MN35A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7370 0 1 {name=l487 lab=sel_b7}
C {lab_pin.sym} -20 7400 0 0 {name=l488 lab=therm_in6}
C {lab_pin.sym} 20 7430 0 1 {name=l489 lab=sel_b7_stack}
C {lab_pin.sym} 20 7400 0 1 {name=l490 lab=vss}
T {minimum, longer nMOS here leak more} 40 7380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7500 0 0 {name=MN35B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7470 0 1 {name=l491 lab=sel_b7_stack}
C {lab_pin.sym} -20 7500 0 0 {name=l492 lab=therm_in6}
C {lab_pin.sym} 20 7530 0 1 {name=l493 lab=vss}
C {lab_pin.sym} 20 7500 0 1 {name=l494 lab=vss}
T {stacked, a third of the off current} 40 7480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 7300 0 0 {name=MP36 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 7270 0 1 {name=l495 lab=vdd}
C {lab_pin.sym} 380 7300 0 0 {name=l496 lab=sel_b7}
C {lab_pin.sym} 420 7330 0 1 {name=l497 lab=sel7}
C {lab_pin.sym} 420 7300 0 1 {name=l498 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 7280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7400 0 0 {name=MN36A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 7370 0 1 {name=l499 lab=sel7}
C {lab_pin.sym} 380 7400 0 0 {name=l500 lab=sel_b7}
C {lab_pin.sym} 420 7430 0 1 {name=l501 lab=sel7_stack}
C {lab_pin.sym} 420 7400 0 1 {name=l502 lab=vss}
T {minimum, longer nMOS here leak more} 440 7380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7500 0 0 {name=MN36B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 7470 0 1 {name=l503 lab=sel7_stack}
C {lab_pin.sym} 380 7500 0 0 {name=l504 lab=sel_b7}
C {lab_pin.sym} 420 7530 0 1 {name=l505 lab=vss}
C {lab_pin.sym} 420 7500 0 1 {name=l506 lab=vss}
T {stacked, a third of the off current} 440 7480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 7300 0 0 {name=CW26 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 7270 0 1 {name=l507 lab=sel_b7}
C {lab_pin.sym} 800 7330 0 1 {name=l508 lab=vss}
T {wire to the ladder} 820 7340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 7300 0 0 {name=CW27 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 7270 0 1 {name=l509 lab=sel7}
C {lab_pin.sym} 1000 7330 0 1 {name=l510 lab=vss}
T {wire to the ladder} 1020 7340 0 0 0.15 0.15 {}
