v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=itail}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=pd}
C {opin.sym} -400 -300 0 0 {name=p6 lab=y}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {Junction areas and perimeters are left at 0, so the PDK models compute them from w and ng.} -400 -240 0 0 0.2 0.2 {}
T {An off sg13_lv nMOS leaks less at minimum length (0.5 nA at ff_hot) than at 0.5 um or more (5 to 13 nA), so pd clamps are minimum length.} -400 -220 0 0 0.2 0.2 {}
T {In pd every node with an off nMOS below it sits near vss, and only long pMOS devices hold off the supply.} -400 -200 0 0 0.2 0.2 {}
T {TAIL BIAS AND HEADER} -100 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=itail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=itail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 uA diode} 35 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MT w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=itail}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {tail, 1:1 with MB} 235 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=itail}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {pd: tail gate to vss, minimum L} 435 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MH w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=head}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
T {pd header, cuts every OTA path, 5 mV drop at ss_cold} 635 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=itail}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=vss}
T {itail route from the bias block, about 100 um} 835 40 0 0 0.2 0.2 {}
T {INPUT PAIR AND MIRROR} -100 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MI1 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=vss}
T {2.8 mV sigma, long for a higher Vgs so 0.9 V inputs stay saturated} 35 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MI2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l23 lab=ota}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l26 lab=vss}
T {inp drives the diode side, so no Miller on the detector} 235 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=head}
C {lab_pin.sym} 420 200 0 1 {name=l30 lab=vdd}
T {weak inversion, low Vsg for pair headroom} 435 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=ota}
C {lab_pin.sym} 580 200 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=head}
C {lab_pin.sym} 620 200 0 1 {name=l34 lab=vdd}
T {mirror output} 635 240 0 0 0.2 0.2 {}
T {GAIN STAGE} -100 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MC w=1u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=stage}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=ota}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=head}
C {lab_pin.sym} 20 400 0 1 {name=l38 lab=vdd}
T {half the W/L of MP2 at half its current} 35 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l39 lab=stage}
C {lab_pin.sym} 180 400 0 0 {name=l40 lab=itail}
C {lab_pin.sym} 220 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l42 lab=vss}
T {0.25 uA load, a quarter of MB} 235 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MDO w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l43 lab=ota}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 420 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l46 lab=vss}
T {pd clamp} 435 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MDS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l47 lab=stage}
C {lab_pin.sym} 580 400 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 620 430 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l50 lab=vss}
T {pd clamp of the gain stage} 635 440 0 0 0.2 0.2 {}
T {OUTPUT NOR} -100 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=nor}
C {lab_pin.sym} -20 600 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l54 lab=vdd}
T {off in pd, long for leakage} 35 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l55 lab=y}
C {lab_pin.sym} 180 600 0 0 {name=l56 lab=stage}
C {lab_pin.sym} 220 570 0 1 {name=l57 lab=nor}
C {lab_pin.sym} 220 600 0 1 {name=l58 lab=vdd}
T {drives about 3 fF} 235 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l59 lab=y}
C {lab_pin.sym} 380 600 0 0 {name=l60 lab=stage}
C {lab_pin.sym} 420 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l62 lab=vss}
T {drives about 3 fF} 435 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l63 lab=y}
C {lab_pin.sym} 580 600 0 0 {name=l64 lab=pd}
C {lab_pin.sym} 620 630 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l66 lab=vss}
T {holds y low in pd} 635 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l67 lab=y}
C {lab_pin.sym} 800 630 0 1 {name=l68 lab=vss}
T {y route to the logic buffers, about 30 um} 835 640 0 0 0.2 0.2 {}
