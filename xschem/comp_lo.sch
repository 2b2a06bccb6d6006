v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -500 2 0 {name=p1 lab=vdd}
C {ipin.sym} 240 -220 2 0 {name=p2 lab=inp}
C {ipin.sym} -1000 -220 0 0 {name=p3 lab=inn}
C {iopin.sym} -1000 -320 2 0 {name=p4 lab=itail}
C {ipin.sym} -1000 -100 0 0 {name=p5 lab=pd}
C {opin.sym} 1760 -60 0 0 {name=p6 lab=y}
C {iopin.sym} -1000 300 2 0 {name=p7 lab=vss}
T {Junction areas and perimeters are left at 0, so the PDK models compute them from w and ng.} -1000 -700 0 0 0.2 0.2 {}
T {An off sg13_lv nMOS leaks less at minimum length (0.5 nA at ff_hot) than at 0.5 um or more (5 to 13 nA), so pd clamps are minimum length.} -1000 -675 0 0 0.2 0.2 {}
T {In pd every node with an off nMOS below it sits near vss, and only long pMOS devices hold off the supply.} -1000 -650 0 0 0.2 0.2 {}
N -1000 -500 1980 -500 {lab=vdd}
N -1000 300 1980 300 {lab=vss}
T {TAIL BIAS} -840 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -400 0 1 {name=MB w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -400 0 0 {name=l1 lab=vdd}
N -400 -500 -400 -430 {lab=vdd}
N -400 -370 -400 -320 {lab=itail}
N -360 -400 -20 -400 {lab=itail}
N -300 -400 -300 -320 {lab=itail}
N -1000 -320 -300 -320 {lab=itail}
T {1 uA diode, 0.12 V saturation at ss_cold} -290 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=vdd}
N 20 -500 20 -430 {lab=vdd}
N 20 -370 20 -300 {lab=tail}
T {tail, 1:1 with MB} 35 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -400 0 0 {name=MS w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -400 0 0 {name=l3 lab=pd_b}
C {lab_pin.sym} -640 -400 0 1 {name=l4 lab=vdd}
N -640 -500 -640 -430 {lab=vdd}
N -640 -370 -640 -320 {lab=itail}
T {pd: tail gate to vdd} -625 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -820 -290 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -820 -260 0 1 {name=l5 lab=vss}
T {itail route from the bias block, about 100 um} -960 -360 0 0 0.2 0.2 {}
T {INPUT PAIR AND MIRROR} -160 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 1 {name=MI1 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -220 0 0 {name=MI2 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -100 -300 140 -300 {lab=tail}
N -100 -300 -100 -250 {lab=tail}
N 140 -300 140 -250 {lab=tail}
N -100 -220 -60 -220 {lab=tail}
N -60 -220 -60 -300 {lab=tail}
N 140 -220 100 -220 {lab=tail}
N 100 -220 100 -300 {lab=tail}
C {lab_wire.sym} 60 -300 0 0 {name=l6 lab=tail}
N -1000 -220 -140 -220 {lab=inn}
N 180 -220 240 -220 {lab=inp}
T {inn drives the diode side,} -330 -190 0 0 0.2 0.2 {}
T {so no Miller on the detector} -330 -170 0 0 0.2 0.2 {}
T {1.6 mV sigma, own n-well} 200 -190 0 0 0.2 0.2 {}
T {on tail for headroom} 200 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 200 0 1 {name=MN1 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=MN2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 140 200 0 1 {name=l8 lab=vss}
N -100 -190 -100 170 {lab=mirror}
N 140 -190 140 170 {lab=ota}
N -60 200 100 200 {lab=mirror}
N -100 120 20 120 {lab=mirror}
N 20 120 20 200 {lab=mirror}
N -100 230 -100 300 {lab=vss}
N 140 230 140 300 {lab=vss}
C {lab_wire.sym} -100 -100 0 1 {name=l9 lab=mirror}
C {lab_wire.sym} 140 -100 0 0 {name=l10 lab=ota}
T {2.8 mV sigma, sets} -300 170 0 0 0.2 0.2 {}
T {most of the offset} -300 190 0 0 0.2 0.2 {}
T {mirror output} 160 240 0 0 0.2 0.2 {}
T {GAIN STAGE} 360 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MC w=0.15u l=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l11 lab=vss}
N 140 100 380 100 {lab=ota}
N 420 130 420 300 {lab=vss}
T {half the W/L of MN2 at half} 435 0 0 0 0.2 0.2 {}
T {its current, small for speed} 435 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l12 lab=itail}
C {lab_pin.sym} 420 -400 0 1 {name=l13 lab=vdd}
N 420 -500 420 -430 {lab=vdd}
N 420 -370 420 70 {lab=stage}
T {0.25 uA load, a quarter of MB} 435 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MDO w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 200 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 300 200 0 1 {name=l15 lab=vss}
N 300 170 300 100 {lab=ota}
N 300 230 300 300 {lab=vss}
T {pd clamp, minimum L} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MDS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=pd}
C {lab_pin.sym} 620 200 0 1 {name=l17 lab=vss}
N 620 170 620 -60 {lab=stage}
N 620 230 620 300 {lab=vss}
N 420 -60 820 -60 {lab=stage}
C {lab_wire.sym} 500 -60 0 0 {name=l18 lab=stage}
T {pd clamp of the gain stage} 635 240 0 0 0.2 0.2 {}
T {POWER-DOWN INVERTER} 1840 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -400 0 0 {name=MPI w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 1 {name=l19 lab=vdd}
N 1980 -500 1980 -430 {lab=vdd}
T {off in pd,} 2000 -360 0 0 0.2 0.2 {}
T {long for leakage} 2000 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 200 0 0 {name=MNI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 1 {name=l20 lab=vss}
N 1980 230 1980 300 {lab=vss}
T {pd_b for MS} 1995 240 0 0 0.2 0.2 {}
N 1980 -370 1980 170 {lab=pd_b}
C {lab_wire.sym} 1980 -60 0 1 {name=l21 lab=pd_b}
N 1940 -400 1900 -400 {lab=pd}
N 1900 -400 1900 200 {lab=pd}
N 1900 200 1940 200 {lab=pd}
N 1860 -100 1900 -100 {lab=pd}
C {lab_pin.sym} 1860 -100 0 0 {name=l22 lab=pd}
T {OUTPUT, TWO NOR GATES} 840 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPA w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 920 -400 0 1 {name=l24 lab=vdd}
N 920 -500 920 -430 {lab=vdd}
N 920 -370 920 -290 {lab=nor1}
C {lab_wire.sym} 920 -330 0 1 {name=l25 lab=nor1}
T {off in pd, long for leakage} 990 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -260 0 0 {name=MPB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -260 0 1 {name=l26 lab=vdd}
T {small input load on stage} 990 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 200 0 1 {name=l27 lab=vss}
T {small input load} 935 240 0 0 0.2 0.2 {}
T {on stage} 935 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=MNB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 200 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 1080 200 0 1 {name=l29 lab=vss}
T {holds stage_b} 1095 240 0 0 0.2 0.2 {}
T {low in pd} 1095 260 0 0 0.2 0.2 {}
N 880 -260 820 -260 {lab=stage}
N 820 -260 820 200 {lab=stage}
N 820 200 880 200 {lab=stage}
N 920 -230 920 170 {lab=stage_b}
N 920 100 1080 100 {lab=stage_b}
N 1080 100 1080 170 {lab=stage_b}
N 920 230 920 300 {lab=vss}
N 1080 230 1080 300 {lab=vss}
N 920 -60 1220 -60 {lab=stage_b}
C {lab_wire.sym} 1000 -60 0 0 {name=l30 lab=stage_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MPC w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l31 lab=pd}
C {lab_pin.sym} 1320 -400 0 1 {name=l32 lab=vdd}
N 1320 -500 1320 -430 {lab=vdd}
N 1320 -370 1320 -290 {lab=nor2}
C {lab_wire.sym} 1320 -330 0 1 {name=l33 lab=nor2}
T {off in pd, long for leakage} 1390 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=MPD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -260 0 1 {name=l34 lab=vdd}
T {drives about 3 fF} 1390 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MND w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 200 0 1 {name=l35 lab=vss}
T {drives about} 1335 240 0 0 0.2 0.2 {}
T {3 fF} 1335 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 200 0 0 {name=MNE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 200 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 1480 200 0 1 {name=l37 lab=vss}
T {holds y} 1495 240 0 0 0.2 0.2 {}
T {low in pd} 1495 260 0 0 0.2 0.2 {}
N 1280 -260 1220 -260 {lab=stage_b}
N 1220 -260 1220 200 {lab=stage_b}
N 1220 200 1280 200 {lab=stage_b}
N 1320 -230 1320 170 {lab=y}
N 1320 100 1480 100 {lab=y}
N 1480 100 1480 170 {lab=y}
N 1320 230 1320 300 {lab=vss}
N 1480 230 1480 300 {lab=vss}
N 1320 -60 1760 -60 {lab=y}
C {sg13g2_pr/cap_cpara.sym} 1660 -30 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
N 1660 0 1660 300 {lab=vss}
T {y route to the logic} 1680 0 0 0 0.2 0.2 {}
T {buffers, about 30 um} 1680 20 0 0 0.2 0.2 {}
