v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=rf}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=vb}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=g_rep}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=d}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vsrc}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=rf}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gate}
T {150 fF: k = Cc/(Cc+Cg) near 0.9, Cin stays under Cg} 35 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RB w=0.5u l=17u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=vb}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=gate}
T {50 k: far above 1/(2 pi f Cg), gate settles in 6 ns} 235 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 w=10u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=drain1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vsrc}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {detector: peak 13 uA stays under 0.3 Ispec, Cg near 15 fF} 435 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC1 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=drain1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {cascode: holds drain1 equal to the replica drain (DIBL)} 635 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MREP1 w=10u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=drain_rep}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=g_rep}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=vsrc}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
T {replica unit, four M1 cells} 835 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MREP2 w=10u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=drain_rep}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=g_rep}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=vsrc}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vss}
T {replica unit, four M1 cells} 1035 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MREP3 w=10u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=drain_rep}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=g_rep}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=vsrc}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
T {replica unit, four M1 cells} 1235 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MREP4 w=10u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=drain_rep}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=g_rep}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=vsrc}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=vss}
T {replica unit, four M1 cells} 1435 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCR1 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=g_rep}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=drain_rep}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=vss}
T {replica cascode, same density as MC1} 35 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MCR2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l33 lab=g_rep}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=drain_rep}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=vss}
T {replica cascode, same density as MC1} 235 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MCR3 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=g_rep}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=drain_rep}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=vss}
T {replica cascode, same density as MC1} 435 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MCR4 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=g_rep}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=vcas}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=drain_rep}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=vss}
T {replica cascode, same density as MC1} 635 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MX w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l45 lab=vcas}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=vcas}
C {lab_pin.sym} 820 230 0 1 {name=l47 lab=vx}
C {lab_pin.sym} 820 200 0 1 {name=l48 lab=vss}
T {cascode bias diode, denser than the cascodes} 835 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 200 0 0 {name=RX w=0.5u l=40u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1000 170 0 1 {name=l49 lab=vx}
C {lab_pin.sym} 1000 230 0 1 {name=l50 lab=vsrc}
T {120 k at 0.5 uA: drains sit near vsrc + 0.12 V and track it} 1035 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RS w=0.5u l=19.5u m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1200 170 0 1 {name=l51 lab=vsrc}
C {lab_pin.sym} 1200 230 0 1 {name=l52 lab=vss}
T {10 k with 15 uA standing: vsrc near 0.19 V, gm1 Rs near 0.5 so vsrc settles in 10 ns} 1235 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CS w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l53 lab=vsrc}
C {lab_pin.sym} 1400 230 0 1 {name=l54 lab=vss}
T {1 pF: shorts the carrier at the shared source} 1435 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CWD C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l55 lab=d}
C {lab_pin.sym} 0 430 0 1 {name=l56 lab=vss}
T {wire to the mirror, about 30 um} 35 440 0 0 0.15 0.15 {}
T {M1 and the replica share vsrc. A change of vsrc moves g_rep and vb alike, so Vgs of M1 does not see it.} -400 -520 0 0 0.3 0.3 {}
T {Junction areas come from the kit model (as = 0 takes them from w and ng).} -400 -490 0 0 0.3 0.3 {}
