v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -400 240 -400 {lab=vdd}
N 240 -400 240 -350 {lab=vdd}
N -300 -320 200 -320 {lab=pd}
N 240 -290 240 -220 {lab=vhead}
N -100 -220 700 -220 {lab=vhead}
N -100 -220 -100 -150 {lab=vhead}
N -100 -90 -100 -70 {lab=vsrc}
N -300 -70 -100 -70 {lab=vsrc}
N -300 -40 660 -40 {lab=d}
N 120 -220 120 -150 {lab=vhead}
N 120 -90 120 -40 {lab=d}
N 80 -120 80 -40 {lab=d}
N 280 -220 280 -150 {lab=vhead}
N 240 -120 240 -40 {lab=d}
N 280 -90 280 40 {lab=out}
N 420 -220 420 -150 {lab=vhead}
N 380 -120 380 -40 {lab=d}
N 420 -90 420 40 {lab=out}
N 560 -220 560 -150 {lab=vhead}
N 520 -120 520 -40 {lab=d}
N 560 -90 560 40 {lab=out}
N 700 -220 700 -150 {lab=vhead}
N 660 -120 660 -40 {lab=d}
N 700 -90 700 40 {lab=out}
N 280 40 1100 40 {lab=out}
N 820 40 820 70 {lab=out}
N 820 130 820 170 {lab=rl1}
N 820 230 820 270 {lab=rl2}
N 820 330 820 370 {lab=rl3}
N 820 430 820 470 {lab=rl4}
N 820 530 820 570 {lab=rl5}
N 820 630 820 680 {lab=vss}
N 1060 40 1060 70 {lab=out}
N 1060 130 1060 680 {lab=vss}
N -300 680 1060 680 {lab=vss}
C {iopin.sym} -300 -400 2 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -40 2 0 {name=p2 lab=d}
C {opin.sym} 1100 40 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=pd}
C {iopin.sym} -300 680 2 0 {name=p5 lab=vss}
C {iopin.sym} -300 -70 2 0 {name=p6 lab=vsrc}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -320 0 0 {name=MH w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -320 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 700 -220 0 1 {name=l9 lab=vhead}
T {power-down header, 20 mV at 22 uA, long for leakage} 260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MD w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -120 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -120 0 0 {name=MO1 w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -120 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MO2 w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -120 0 0 {name=MO3 w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -120 0 1 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -120 0 0 {name=MO4 w=4u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -120 0 1 {name=l6 lab=vdd}
T {diode MD and output units MO1 to MO4, N = 4} 60 -290 0 0 0.2 0.2 {}
T {4u x 0.6u: a larger pair slowed the d node,} 60 -270 0 0 0.2 0.2 {}
T {and the output settled late after a mode change at ss_cold} 60 -250 0 0 0.2 0.2 {}
T {MD, MO1 to MO4 one 4u finger each: every finger is a device after extraction} 60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 100 0 0 {name=RL1 w=1u l=81u m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 820 200 0 0 {name=RL2 w=1u l=81u m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 820 300 0 0 {name=RL3 w=1u l=81u m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 820 400 0 0 {name=RL4 w=1u l=81u m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 820 500 0 0 {name=RL5 w=1u l=81u m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 820 600 0 0 {name=RL6 w=1u l=81u m=1 model=rppd body=vss spiceprefix=X b=0}
T {RL1 to RL6, 486 um at 1u: 125 k} 600 200 0 0 0.2 0.2 {}
T {N Rl = 500 k, V0 = 0.30 V from irep/4} 600 220 0 0 0.2 0.2 {}
T {same unit as the reference resistor;} 600 240 0 0 0.2 0.2 {}
T {no filter cap: the body of RL and the d node} 600 260 0 0 0.2 0.2 {}
T {already filter the carrier, out pole under 20 ns} 600 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -120 0 0 {name=RT w=0.5u l=130u m=1 model=rppd body=vss spiceprefix=X b=0}
T {67 k: 15 uA standing current} -280 -170 0 0 0.2 0.2 {}
T {into vsrc, cut by the header in pd} -280 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MCL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 1060 100 0 1 {name=l8 lab=vss}
T {pd clamp of out,} 1080 110 0 0 0.2 0.2 {}
T {minimum length leaks least hot} 1080 130 0 0 0.2 0.2 {}
