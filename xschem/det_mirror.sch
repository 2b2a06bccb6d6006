v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=d}
C {opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=pd}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vsrc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vhead}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {pd header: 20 mV at 22 uA, long for leakage} 35 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MD w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vhead}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=d}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
T {mirror diode, long for output resistance} 235 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MO1 w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vhead}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {output unit, N = 4} 435 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MO2 w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vhead}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=out}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
T {output unit, N = 4} 635 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MO3 w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vhead}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=d}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {output unit, N = 4} 835 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MO4 w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vhead}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=d}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {output unit, N = 4} 1035 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RL w=0.5u l=243u m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=out}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=vss}
T {125 k: N Rl = 500 k, V0 = 0.30 V from irep/4} 1235 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RT w=0.5u l=130u m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1400 -30 0 1 {name=l27 lab=vhead}
C {lab_pin.sym} 1400 30 0 1 {name=l28 lab=vsrc}
T {67 k: 15 uA standing current into vsrc, cut by the header in pd} 1435 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CF w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l29 lab=out}
C {lab_pin.sym} 0 230 0 1 {name=l30 lab=vss}
T {96 fF: Rl Cf = 12 ns at tt} 35 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MCL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l31 lab=out}
C {lab_pin.sym} 180 200 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 220 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l34 lab=vss}
T {pd clamp of out, minimum length leaks least hot} 235 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=CWO C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l35 lab=out}
C {lab_pin.sym} 400 230 0 1 {name=l36 lab=vss}
T {wire to both comparators, about 50 um} 435 240 0 0 0.15 0.15 {}
