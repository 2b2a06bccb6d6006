v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=pd}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=pd_b}
C {opin.sym} -400 -240 0 0 {name=p4 lab=irep}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=iladder}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vcas}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=itail_lo}
C {opin.sym} -400 -160 0 0 {name=p8 lab=itail_hi}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
T {Junction areas and perimeters come from the kit model, which computes them from w and ng (as = ad = 0).} -400 -420 0 0 0.20 0.20 {}
T {The low-voltage nMOS of the kit has a strong drain-induced barrier lowering even at L = 10 um. MNB is} -400 -390 0 0 0.20 0.20 {}
T {therefore cascoded so that its Vds follows that of MNA, and the ladder sink forces equal drain voltages} -400 -370 0 0 0.20 0.20 {}
T {on MNREF and MNOUT with an amplifier instead of relying on output resistance.} -400 -350 0 0 0.20 0.20 {}
T {CORE} -40 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH w=4u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd_gated}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {header: under 10 mV drop at ss_cold} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPA w=3.5u l=0.7u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=vdd_gated}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=stack}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=vdd}
T {core mirror, 5 units, 1.0 uA} 210 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPB w=3.5u l=0.7u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdd_gated}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=pgate}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
T {core mirror diode, 5 units} 460 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MSW w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=cascode_drain}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=vdd}
T {opens the R1 path that the pgate clamp feeds in pd} 710 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=MNS w=5.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l17 lab=stack}
C {lab_pin.sym} 230 250 0 0 {name=l18 lab=stack}
C {lab_pin.sym} 270 280 0 1 {name=l19 lab=ngate}
C {lab_pin.sym} 270 250 0 1 {name=l20 lab=vss}
T {stack diode, one MNA finger} 210 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MNA w=11u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 1 {name=l21 lab=ngate}
C {lab_pin.sym} 230 500 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 270 530 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 270 500 0 1 {name=l24 lab=vss}
T {unit, inversion coefficient near 0.1 at 1 uA} 210 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=MNC w=44u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l25 lab=cascode_drain}
C {lab_pin.sym} 730 250 0 0 {name=l26 lab=stack}
C {lab_pin.sym} 770 280 0 1 {name=l27 lab=k_drain}
C {lab_pin.sym} 770 250 0 1 {name=l28 lab=vss}
T {K = 8 times MNS: k_drain sits nVT ln 8 above ngate} 710 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 500 0 0 {name=MNB w=88u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 470 0 1 {name=l29 lab=k_drain}
C {lab_pin.sym} 730 500 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 770 530 0 1 {name=l31 lab=k_source}
C {lab_pin.sym} 770 500 0 1 {name=l32 lab=vss}
T {K = 8 times MNA} 710 545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 770 750 0 0 {name=R1 w=0.5u l=126u m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 770 720 0 1 {name=l33 lab=k_source}
C {lab_pin.sym} 770 780 0 1 {name=l34 lab=vss}
T {65 kohm: nVT ln 8 / R1 = 1.0 uA at tt} 730 795 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l35 lab=pgate}
C {lab_pin.sym} 1000 30 0 1 {name=l36 lab=vss}
T {pgate, 60 um along the legs} 960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 250 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 220 0 1 {name=l37 lab=ngate}
C {lab_pin.sym} 1000 280 0 1 {name=l38 lab=vss}
T {ngate, 30 um} 960 295 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l39 lab=vdd_gated}
C {lab_pin.sym} 1000 530 0 1 {name=l40 lab=vss}
T {vdd_gated, 80 um} 960 545 0 0 0.15 0.15 {}
T {START-UP} 1360 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MSP w=2.8u l=0.7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=vdd_gated}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=started}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=vdd}
T {4 units: raises started once the core conducts} 1360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MSN w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l45 lab=started}
C {lab_pin.sym} 1380 250 0 0 {name=l46 lab=ngate}
C {lab_pin.sym} 1420 280 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1420 250 0 1 {name=l48 lab=vss}
T {0.3% of MNA: holds started low while the core is off} 1360 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=MST w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=l49 lab=vdd_gated}
C {lab_pin.sym} 1630 0 0 0 {name=l50 lab=started}
C {lab_pin.sym} 1670 30 0 1 {name=l51 lab=stack}
C {lab_pin.sym} 1670 0 0 1 {name=l52 lab=vdd}
T {weak kick: the core overshoots by about 10% at wake} 1610 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1670 280 0 0 {name=CST w=2u l=2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1670 250 0 1 {name=l53 lab=started}
C {lab_pin.sym} 1670 310 0 1 {name=l54 lab=vss}
T {6 fF: the header edge at wake cannot lift started} 1630 325 0 0 0.15 0.15 {}
T {OUTPUT LEGS} -40 980 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPREP w=8.4u l=0.7u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l55 lab=vdd_gated}
C {lab_pin.sym} -20 1100 0 0 {name=l56 lab=pgate}
C {lab_pin.sym} 20 1130 0 1 {name=l57 lab=irep}
C {lab_pin.sym} 20 1100 0 1 {name=l58 lab=vdd}
T {12 units: 2.4 uA for the replica} -40 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1100 0 0 {name=MPLAD w=4.2u l=0.7u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1070 0 1 {name=l59 lab=vdd_gated}
C {lab_pin.sym} 230 1100 0 0 {name=l60 lab=pgate}
C {lab_pin.sym} 270 1130 0 1 {name=l61 lab=irep}
C {lab_pin.sym} 270 1100 0 1 {name=l62 lab=vdd}
T {6 units: 1.2 uA for the ladder, matches MPFEED} 210 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=MPFEED w=4.2u l=0.7u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l63 lab=vdd_gated}
C {lab_pin.sym} 480 1100 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 520 1130 0 1 {name=l65 lab=ladder_gate}
C {lab_pin.sym} 520 1100 0 1 {name=l66 lab=vdd}
T {6 units: reference of the ladder sink} 460 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1100 0 0 {name=MPTAIL w=3.5u l=0.7u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1070 0 1 {name=l67 lab=vdd_gated}
C {lab_pin.sym} 730 1100 0 0 {name=l68 lab=pgate}
C {lab_pin.sym} 770 1130 0 1 {name=l69 lab=itail_hi}
C {lab_pin.sym} 770 1100 0 1 {name=l70 lab=vdd}
T {5 units: 1.0 uA into comp_hi} 710 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MPCAS w=2.1u l=0.7u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l71 lab=vdd_gated}
C {lab_pin.sym} 980 1100 0 0 {name=l72 lab=pgate}
C {lab_pin.sym} 1020 1130 0 1 {name=l73 lab=vcas}
C {lab_pin.sym} 1020 1100 0 1 {name=l74 lab=vdd}
T {3 units: 0.6 uA into the cascode bias diode of det_core} 960 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1100 0 0 {name=MPAMP w=0.7u l=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1070 0 1 {name=l75 lab=vdd_gated}
C {lab_pin.sym} 1230 1100 0 0 {name=l76 lab=pgate}
C {lab_pin.sym} 1270 1130 0 1 {name=l77 lab=amp_tail}
C {lab_pin.sym} 1270 1100 0 1 {name=l78 lab=vdd}
T {1 unit: amplifier tail} 1210 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MPBIAS w=0.7u l=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l79 lab=vdd_gated}
C {lab_pin.sym} 1480 1100 0 0 {name=l80 lab=pgate}
C {lab_pin.sym} 1520 1130 0 1 {name=l81 lab=ladder_cascode}
C {lab_pin.sym} 1520 1100 0 1 {name=l82 lab=vdd}
T {1 unit: feeds MNBIAS} 1460 1145 0 0 0.15 0.15 {}
T {LADDER SINK} -40 1480 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MNBIAS w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l83 lab=ladder_cascode}
C {lab_pin.sym} -20 1850 0 0 {name=l84 lab=ladder_cascode}
C {lab_pin.sym} 20 1880 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 20 1850 0 1 {name=l86 lab=vss}
T {dense diode: ladder_ref sits near 2 kT/q} -40 1895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1850 0 0 {name=MNCREF w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1820 0 1 {name=l87 lab=ladder_gate}
C {lab_pin.sym} 230 1850 0 0 {name=l88 lab=ladder_cascode}
C {lab_pin.sym} 270 1880 0 1 {name=l89 lab=ladder_ref}
C {lab_pin.sym} 270 1850 0 1 {name=l90 lab=vss}
T {sets the Vds of MNREF} 210 1895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2100 0 0 {name=MNREF w=12u l=2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 2070 0 1 {name=l91 lab=ladder_ref}
C {lab_pin.sym} 230 2100 0 0 {name=l92 lab=ladder_gate}
C {lab_pin.sym} 270 2130 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 270 2100 0 1 {name=l94 lab=vss}
T {6 units 2u/2u, 1.2 uA, long for matching} 210 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2100 0 0 {name=MNOUT w=12u l=2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2070 0 1 {name=l95 lab=ladder_mid}
C {lab_pin.sym} 480 2100 0 0 {name=l96 lab=ladder_gate}
C {lab_pin.sym} 520 2130 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 520 2100 0 1 {name=l98 lab=vss}
T {same 6 units as MNREF} 460 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1850 0 0 {name=MNCOUT w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1820 0 1 {name=l99 lab=ladder_top}
C {lab_pin.sym} 480 1850 0 0 {name=l100 lab=ladder_drive}
C {lab_pin.sym} 520 1880 0 1 {name=l101 lab=ladder_mid}
C {lab_pin.sym} 520 1850 0 1 {name=l102 lab=vss}
T {regulated cascode, may run in triode at a 0.12 V foot} 460 1895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1600 0 0 {name=MNLS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1570 0 1 {name=l103 lab=iladder}
C {lab_pin.sym} 730 1600 0 0 {name=l104 lab=pd_b}
C {lab_pin.sym} 770 1630 0 1 {name=l105 lab=ladder_switch}
C {lab_pin.sym} 770 1600 0 1 {name=l106 lab=vss}
T {two short switches: pd leakage under 1 nA} 710 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1850 0 0 {name=MNLS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1820 0 1 {name=l107 lab=ladder_switch}
C {lab_pin.sym} 730 1850 0 0 {name=l108 lab=pd_b}
C {lab_pin.sym} 770 1880 0 1 {name=l109 lab=ladder_top}
C {lab_pin.sym} 770 1850 0 1 {name=l110 lab=vss}
T {second switch of the stack} 710 1895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1850 0 0 {name=MPIA w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1820 0 1 {name=l111 lab=amp_tail}
C {lab_pin.sym} 980 1850 0 0 {name=l112 lab=ladder_ref}
C {lab_pin.sym} 1020 1880 0 1 {name=l113 lab=amp_mirror}
C {lab_pin.sym} 1020 1850 0 1 {name=l114 lab=vdd}
T {pMOS inputs near 50 mV} 960 1895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1850 0 0 {name=MPIB w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1820 0 1 {name=l115 lab=amp_tail}
C {lab_pin.sym} 1230 1850 0 0 {name=l116 lab=ladder_mid}
C {lab_pin.sym} 1270 1880 0 1 {name=l117 lab=ladder_drive}
C {lab_pin.sym} 1270 1850 0 1 {name=l118 lab=vdd}
T {matches MPIA} 1210 1895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MNLA w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l119 lab=amp_mirror}
C {lab_pin.sym} 980 2100 0 0 {name=l120 lab=amp_mirror}
C {lab_pin.sym} 1020 2130 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1020 2100 0 1 {name=l122 lab=vss}
T {mirror load} 960 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2100 0 0 {name=MNLB w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 2070 0 1 {name=l123 lab=ladder_drive}
C {lab_pin.sym} 1230 2100 0 0 {name=l124 lab=amp_mirror}
C {lab_pin.sym} 1270 2130 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1270 2100 0 1 {name=l126 lab=vss}
T {matches MNLA} 1210 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2100 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 1 {name=l127 lab=ladder_gate}
C {lab_pin.sym} 1500 2130 0 1 {name=l128 lab=vss}
T {ladder_gate, 20 um} 1460 2145 0 0 0.15 0.15 {}
T {The amplifier drives MNCOUT until ladder_mid equals ladder_ref, so MNOUT copies MNREF at any foot voltage.} -40 2270 0 0 0.20 0.20 {}
T {COMPARATOR TAIL SINK} -40 2480 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNTS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l129 lab=itail_lo}
C {lab_pin.sym} -20 2600 0 0 {name=l130 lab=pd_b}
C {lab_pin.sym} 20 2630 0 1 {name=l131 lab=tail_switch}
C {lab_pin.sym} 20 2600 0 1 {name=l132 lab=vss}
T {two short switches: pd leakage under 1 nA} -40 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2850 0 0 {name=MNTS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2820 0 1 {name=l133 lab=tail_switch}
C {lab_pin.sym} -20 2850 0 0 {name=l134 lab=pd_b}
C {lab_pin.sym} 20 2880 0 1 {name=l135 lab=tail_top}
C {lab_pin.sym} 20 2850 0 1 {name=l136 lab=vss}
T {second switch of the stack} -40 2895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2850 0 0 {name=MNTC w=5.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 2820 0 1 {name=l137 lab=tail_top}
C {lab_pin.sym} 230 2850 0 0 {name=l138 lab=stack}
C {lab_pin.sym} 270 2880 0 1 {name=l139 lab=tail_mid}
C {lab_pin.sym} 270 2850 0 1 {name=l140 lab=vss}
T {copy of MNS} 210 2895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3100 0 0 {name=MNT w=11u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 3070 0 1 {name=l141 lab=tail_mid}
C {lab_pin.sym} 230 3100 0 0 {name=l142 lab=ngate}
C {lab_pin.sym} 270 3130 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 270 3100 0 1 {name=l144 lab=vss}
T {copy of MNA at its own Vds, 1.0 uA} 210 3145 0 0 0.15 0.15 {}
T {CASCODE BIAS} 760 2480 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cmim.sym} 1100 2880 0 0 {name=CC w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1100 2850 0 1 {name=l151 lab=vcas}
C {lab_pin.sym} 1100 2910 0 1 {name=l152 lab=vss}
T {14 fF beside the cascode gates, the diode is in det_core} 1060 2925 0 0 0.15 0.15 {}
T {POWER-DOWN CLAMPS} -40 3430 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3550 0 0 {name=MCP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3520 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} -20 3550 0 0 {name=l154 lab=pd_b}
C {lab_pin.sym} 20 3580 0 1 {name=l155 lab=pgate}
C {lab_pin.sym} 20 3550 0 1 {name=l156 lab=vdd}
T {pgate to vdd} -40 3595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3550 0 0 {name=MCN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 3520 0 1 {name=l157 lab=ngate}
C {lab_pin.sym} 230 3550 0 0 {name=l158 lab=pd}
C {lab_pin.sym} 270 3580 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 270 3550 0 1 {name=l160 lab=vss}
T {ngate to vss} 210 3595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3550 0 0 {name=MCS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3520 0 1 {name=l161 lab=stack}
C {lab_pin.sym} 480 3550 0 0 {name=l162 lab=pd}
C {lab_pin.sym} 520 3580 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 520 3550 0 1 {name=l164 lab=vss}
T {stack to vss} 460 3595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 3550 0 0 {name=MCK w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 3520 0 1 {name=l165 lab=started}
C {lab_pin.sym} 730 3550 0 0 {name=l166 lab=pd}
C {lab_pin.sym} 770 3580 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 770 3550 0 1 {name=l168 lab=vss}
T {arms the start-up} 710 3595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3550 0 0 {name=MCL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3520 0 1 {name=l169 lab=ladder_gate}
C {lab_pin.sym} 980 3550 0 0 {name=l170 lab=pd}
C {lab_pin.sym} 1020 3580 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1020 3550 0 1 {name=l172 lab=vss}
T {ladder_gate to vss} 960 3595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 3550 0 0 {name=MCB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 3520 0 1 {name=l173 lab=ladder_cascode}
C {lab_pin.sym} 1230 3550 0 0 {name=l174 lab=pd}
C {lab_pin.sym} 1270 3580 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1270 3550 0 1 {name=l176 lab=vss}
T {ladder_cascode to vss} 1210 3595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3550 0 0 {name=MCD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3520 0 1 {name=l177 lab=ladder_drive}
C {lab_pin.sym} 1480 3550 0 0 {name=l178 lab=pd}
C {lab_pin.sym} 1520 3580 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1520 3550 0 1 {name=l180 lab=vss}
T {ladder_drive to vss} 1460 3595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 3550 0 0 {name=MCV w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 3520 0 1 {name=l181 lab=vcas}
C {lab_pin.sym} 1730 3550 0 0 {name=l182 lab=pd}
C {lab_pin.sym} 1770 3580 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1770 3550 0 1 {name=l184 lab=vss}
T {vcas to vss} 1710 3595 0 0 0.15 0.15 {}
