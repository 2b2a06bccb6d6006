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
C {opin.sym} -600 -560 0 0 {name=p13 lab=therm0}
C {opin.sym} -600 -540 0 0 {name=p14 lab=therm1}
C {opin.sym} -600 -520 0 0 {name=p15 lab=therm2}
C {opin.sym} -600 -500 0 0 {name=p16 lab=therm3}
C {opin.sym} -600 -480 0 0 {name=p17 lab=therm4}
C {opin.sym} -600 -460 0 0 {name=p18 lab=therm5}
C {opin.sym} -600 -440 0 0 {name=p19 lab=therm6}
C {ipin.sym} -600 -420 0 0 {name=p20 lab=lo_in}
C {ipin.sym} -600 -400 0 0 {name=p21 lab=hi_in}
C {opin.sym} -600 -380 0 0 {name=p22 lab=lo}
C {opin.sym} -600 -360 0 0 {name=p23 lab=hi}
T {Junction areas and perimeters are left at 0, the kit's models compute them from w and ng.} -600 -300 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MP4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l42 lab=therm_bar0}
C {lab_pin.sym} 420 530 0 1 {name=l43 lab=therm0}
C {lab_pin.sym} 420 500 0 1 {name=l44 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN4A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=therm0}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=therm_bar0}
C {lab_pin.sym} 420 630 0 1 {name=l47 lab=therm0_stack}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=vss}
T {minimum, longer nMOS here leak more} 440 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MN4B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l49 lab=therm0_stack}
C {lab_pin.sym} 380 700 0 0 {name=l50 lab=therm_bar0}
C {lab_pin.sym} 420 730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l52 lab=vss}
T {stacked, a third of the off current} 440 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l53 lab=therm0}
C {lab_pin.sym} 800 530 0 1 {name=l54 lab=vss}
T {about 100 um to the ladder} 820 540 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MP6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l68 lab=therm_bar1}
C {lab_pin.sym} 420 930 0 1 {name=l69 lab=therm1}
C {lab_pin.sym} 420 900 0 1 {name=l70 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN6A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l71 lab=therm1}
C {lab_pin.sym} 380 1000 0 0 {name=l72 lab=therm_bar1}
C {lab_pin.sym} 420 1030 0 1 {name=l73 lab=therm1_stack}
C {lab_pin.sym} 420 1000 0 1 {name=l74 lab=vss}
T {minimum, longer nMOS here leak more} 440 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MN6B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l75 lab=therm1_stack}
C {lab_pin.sym} 380 1100 0 0 {name=l76 lab=therm_bar1}
C {lab_pin.sym} 420 1130 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l78 lab=vss}
T {stacked, a third of the off current} 440 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l79 lab=therm1}
C {lab_pin.sym} 800 930 0 1 {name=l80 lab=vss}
T {about 100 um to the ladder} 820 940 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MP8 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l94 lab=therm_bar2}
C {lab_pin.sym} 420 1330 0 1 {name=l95 lab=therm2}
C {lab_pin.sym} 420 1300 0 1 {name=l96 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MN8A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l97 lab=therm2}
C {lab_pin.sym} 380 1400 0 0 {name=l98 lab=therm_bar2}
C {lab_pin.sym} 420 1430 0 1 {name=l99 lab=therm2_stack}
C {lab_pin.sym} 420 1400 0 1 {name=l100 lab=vss}
T {minimum, longer nMOS here leak more} 440 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MN8B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l101 lab=therm2_stack}
C {lab_pin.sym} 380 1500 0 0 {name=l102 lab=therm_bar2}
C {lab_pin.sym} 420 1530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l104 lab=vss}
T {stacked, a third of the off current} 440 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 1300 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l105 lab=therm2}
C {lab_pin.sym} 800 1330 0 1 {name=l106 lab=vss}
T {about 100 um to the ladder} 820 1340 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=MP10 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 380 1700 0 0 {name=l120 lab=therm_bar3}
C {lab_pin.sym} 420 1730 0 1 {name=l121 lab=therm3}
C {lab_pin.sym} 420 1700 0 1 {name=l122 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MN10A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l123 lab=therm3}
C {lab_pin.sym} 380 1800 0 0 {name=l124 lab=therm_bar3}
C {lab_pin.sym} 420 1830 0 1 {name=l125 lab=therm3_stack}
C {lab_pin.sym} 420 1800 0 1 {name=l126 lab=vss}
T {minimum, longer nMOS here leak more} 440 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MN10B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l127 lab=therm3_stack}
C {lab_pin.sym} 380 1900 0 0 {name=l128 lab=therm_bar3}
C {lab_pin.sym} 420 1930 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 420 1900 0 1 {name=l130 lab=vss}
T {stacked, a third of the off current} 440 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 1700 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1670 0 1 {name=l131 lab=therm3}
C {lab_pin.sym} 800 1730 0 1 {name=l132 lab=vss}
T {about 100 um to the ladder} 820 1740 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MP12 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 380 2100 0 0 {name=l146 lab=therm_bar4}
C {lab_pin.sym} 420 2130 0 1 {name=l147 lab=therm4}
C {lab_pin.sym} 420 2100 0 1 {name=l148 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MN12A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l149 lab=therm4}
C {lab_pin.sym} 380 2200 0 0 {name=l150 lab=therm_bar4}
C {lab_pin.sym} 420 2230 0 1 {name=l151 lab=therm4_stack}
C {lab_pin.sym} 420 2200 0 1 {name=l152 lab=vss}
T {minimum, longer nMOS here leak more} 440 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2300 0 0 {name=MN12B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l153 lab=therm4_stack}
C {lab_pin.sym} 380 2300 0 0 {name=l154 lab=therm_bar4}
C {lab_pin.sym} 420 2330 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 420 2300 0 1 {name=l156 lab=vss}
T {stacked, a third of the off current} 440 2280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l157 lab=therm4}
C {lab_pin.sym} 800 2130 0 1 {name=l158 lab=vss}
T {about 100 um to the ladder} 820 2140 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2500 0 0 {name=MP14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 380 2500 0 0 {name=l172 lab=therm_bar5}
C {lab_pin.sym} 420 2530 0 1 {name=l173 lab=therm5}
C {lab_pin.sym} 420 2500 0 1 {name=l174 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=MN14A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l175 lab=therm5}
C {lab_pin.sym} 380 2600 0 0 {name=l176 lab=therm_bar5}
C {lab_pin.sym} 420 2630 0 1 {name=l177 lab=therm5_stack}
C {lab_pin.sym} 420 2600 0 1 {name=l178 lab=vss}
T {minimum, longer nMOS here leak more} 440 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MN14B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l179 lab=therm5_stack}
C {lab_pin.sym} 380 2700 0 0 {name=l180 lab=therm_bar5}
C {lab_pin.sym} 420 2730 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 420 2700 0 1 {name=l182 lab=vss}
T {stacked, a third of the off current} 440 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 2500 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 2470 0 1 {name=l183 lab=therm5}
C {lab_pin.sym} 800 2530 0 1 {name=l184 lab=vss}
T {about 100 um to the ladder} 820 2540 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2900 0 0 {name=MP16 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2870 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 380 2900 0 0 {name=l198 lab=therm_bar6}
C {lab_pin.sym} 420 2930 0 1 {name=l199 lab=therm6}
C {lab_pin.sym} 420 2900 0 1 {name=l200 lab=vdd}
T {long pMOS, 80 pA off at ff_hot} 440 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MN16A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l201 lab=therm6}
C {lab_pin.sym} 380 3000 0 0 {name=l202 lab=therm_bar6}
C {lab_pin.sym} 420 3030 0 1 {name=l203 lab=therm6_stack}
C {lab_pin.sym} 420 3000 0 1 {name=l204 lab=vss}
T {minimum, longer nMOS here leak more} 440 2980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3100 0 0 {name=MN16B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3070 0 1 {name=l205 lab=therm6_stack}
C {lab_pin.sym} 380 3100 0 0 {name=l206 lab=therm_bar6}
C {lab_pin.sym} 420 3130 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 420 3100 0 1 {name=l208 lab=vss}
T {stacked, a third of the off current} 440 3080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 2900 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 2870 0 1 {name=l209 lab=therm6}
C {lab_pin.sym} 800 2930 0 1 {name=l210 lab=vss}
T {about 100 um to the ladder} 820 2940 0 0 0.15 0.15 {}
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
