v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -500 2 0 {name=p1 lab=vdd}
C {ipin.sym} -1000 -100 0 0 {name=p2 lab=inp}
C {ipin.sym} 240 -100 2 0 {name=p3 lab=inn}
C {iopin.sym} -1000 120 2 0 {name=p4 lab=itail}
C {ipin.sym} -1000 -260 0 0 {name=p5 lab=pd}
C {opin.sym} 1520 -60 0 0 {name=p6 lab=y}
C {iopin.sym} -1000 300 2 0 {name=p7 lab=vss}
T {Junction areas and perimeters are left at 0, so the PDK models compute them from w and ng.} -1000 -700 0 0 0.2 0.2 {}
T {An off sg13_lv nMOS leaks less at minimum length (0.5 nA at ff_hot) than at 0.5 um or more (5 to 13 nA), so pd clamps are minimum length.} -1000 -675 0 0 0.2 0.2 {}
T {In pd every node with an off nMOS below it sits near vss, and only long pMOS devices hold off the supply.} -1000 -650 0 0 0.2 0.2 {}
N -1000 -500 1080 -500 {lab=vdd}
N -1000 300 1420 300 {lab=vss}
T {TAIL BIAS AND HEADER} -800 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 200 0 1 {name=MB w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 200 0 0 {name=l1 lab=vss}
N -260 230 -260 300 {lab=vss}
N -260 170 -260 120 {lab=itail}
N -220 200 -20 200 {lab=itail}
N -180 200 -180 120 {lab=itail}
N -1000 120 -180 120 {lab=itail}
T {1 uA diode} -160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l2 lab=vss}
N 20 230 20 300 {lab=vss}
N 20 170 20 0 {lab=tail}
T {tail, 1:1 with MB} 35 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 200 0 0 {name=MS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 200 0 0 {name=l3 lab=pd}
C {lab_pin.sym} -460 200 0 1 {name=l4 lab=vss}
N -460 230 -460 300 {lab=vss}
N -460 170 -460 120 {lab=itail}
T {pd: tail gate to vss,} -445 240 0 0 0.2 0.2 {}
T {minimum L} -445 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -440 0 0 {name=MH w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -440 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 120 -440 0 1 {name=l6 lab=vdd}
N 120 -500 120 -470 {lab=vdd}
N 120 -410 120 -380 {lab=head}
N -100 -380 580 -380 {lab=head}
C {lab_wire.sym} 300 -380 0 0 {name=l7 lab=head}
T {pd header, cuts every OTA path,} 200 -460 0 0 0.2 0.2 {}
T {5 mV drop at ss_cold} 200 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 150 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N -800 180 -800 300 {lab=vss}
T {itail route from the} -780 190 0 0 0.2 0.2 {}
T {bias block, about 100 um} -780 210 0 0 0.2 0.2 {}
T {INPUT PAIR AND MIRROR} -160 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -100 0 0 {name=MI1 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -100 0 1 {name=l8 lab=vss}
N -1000 -100 -140 -100 {lab=inp}
T {2.8 mV sigma, long for a higher} -400 -70 0 0 0.2 0.2 {}
T {Vgs so 0.9 V inputs stay saturated} -400 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 1 {name=MI2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -100 0 0 {name=l9 lab=vss}
N 180 -100 240 -100 {lab=inn}
T {inp drives the diode side,} 200 -70 0 0 0.2 0.2 {}
T {so no Miller on the detector} 200 -50 0 0 0.2 0.2 {}
N -100 -70 -100 0 {lab=tail}
N 140 -70 140 0 {lab=tail}
N -100 0 140 0 {lab=tail}
C {lab_wire.sym} 80 0 0 0 {name=l10 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -300 0 1 {name=MP1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -300 0 0 {name=l11 lab=vdd}
N -100 -380 -100 -330 {lab=head}
T {weak inversion, low Vsg} -330 -290 0 0 0.2 0.2 {}
T {for pair headroom} -330 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -300 0 0 {name=MP2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -300 0 1 {name=l12 lab=vdd}
N 140 -380 140 -330 {lab=head}
T {mirror output} 155 -260 0 0 0.2 0.2 {}
N -60 -300 100 -300 {lab=mirror}
N 20 -300 20 -220 {lab=mirror}
N -100 -220 20 -220 {lab=mirror}
N -100 -270 -100 -130 {lab=mirror}
N 140 -270 140 -130 {lab=ota}
C {lab_wire.sym} -100 -160 0 1 {name=l13 lab=mirror}
C {lab_wire.sym} 140 -160 0 0 {name=l14 lab=ota}
T {GAIN STAGE} 420 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MC w=1u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 1 {name=l15 lab=vdd}
N 580 -380 580 -230 {lab=head}
N 140 -200 540 -200 {lab=ota}
N 580 -170 580 170 {lab=stage}
T {half the W/L of MP2} 595 -160 0 0 0.2 0.2 {}
T {at half its current} 595 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MN w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 200 0 0 {name=l16 lab=itail}
C {lab_pin.sym} 580 200 0 1 {name=l17 lab=vss}
N 580 230 580 300 {lab=vss}
T {0.25 uA load, a quarter of MB} 595 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MDO w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 440 200 0 1 {name=l19 lab=vss}
N 440 170 440 -200 {lab=ota}
N 440 230 440 300 {lab=vss}
T {pd clamp} 455 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MDS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 200 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 780 200 0 1 {name=l21 lab=vss}
N 780 170 780 -60 {lab=stage}
N 780 230 780 300 {lab=vss}
T {pd clamp of the gain stage} 795 240 0 0 0.2 0.2 {}
N 580 -60 980 -60 {lab=stage}
C {lab_wire.sym} 660 -60 0 0 {name=l22 lab=stage}
T {OUTPUT NOR} 1000 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -400 0 0 {name=MPA w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -400 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 1080 -400 0 1 {name=l24 lab=vdd}
N 1080 -500 1080 -430 {lab=vdd}
N 1080 -370 1080 -290 {lab=nor}
C {lab_wire.sym} 1080 -330 0 1 {name=l25 lab=nor}
T {off in pd, long for leakage} 1150 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -260 0 0 {name=MPB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -260 0 1 {name=l26 lab=vdd}
T {drives about 3 fF} 1150 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=MNA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 1 {name=l27 lab=vss}
T {drives about} 1095 240 0 0 0.2 0.2 {}
T {3 fF} 1095 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 200 0 0 {name=MNB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 200 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 1240 200 0 1 {name=l29 lab=vss}
T {holds y} 1255 240 0 0 0.2 0.2 {}
T {low in pd} 1255 260 0 0 0.2 0.2 {}
N 1040 -260 980 -260 {lab=stage}
N 980 -260 980 200 {lab=stage}
N 980 200 1040 200 {lab=stage}
N 1080 -230 1080 170 {lab=y}
N 1080 100 1240 100 {lab=y}
N 1240 100 1240 170 {lab=y}
N 1080 230 1080 300 {lab=vss}
N 1240 230 1240 300 {lab=vss}
N 1080 -60 1520 -60 {lab=y}
C {sg13g2_pr/cap_cpara.sym} 1420 -30 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
N 1420 0 1420 300 {lab=vss}
T {y route to the logic} 1440 0 0 0 0.2 0.2 {}
T {buffers, about 30 um} 1440 20 0 0 0.2 0.2 {}
