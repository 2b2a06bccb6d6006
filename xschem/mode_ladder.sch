v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 0 0 0 {name=p2 lab=g_rep}
C {iopin.sym} -160 1120 0 0 {name=p3 lab=iladder}
C {ipin.sym} -400 200 0 0 {name=p4 lab=sel0}
C {ipin.sym} -400 220 0 0 {name=p5 lab=sel1}
C {ipin.sym} -400 240 0 0 {name=p6 lab=sel2}
C {ipin.sym} -400 260 0 0 {name=p7 lab=sel3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sel4}
C {ipin.sym} -400 300 0 0 {name=p9 lab=sel5}
C {ipin.sym} -400 320 0 0 {name=p10 lab=sel6}
C {ipin.sym} -400 340 0 0 {name=p11 lab=sel7}
C {ipin.sym} -400 380 0 0 {name=p12 lab=sel_b0}
C {ipin.sym} -400 400 0 0 {name=p13 lab=sel_b1}
C {ipin.sym} -400 420 0 0 {name=p14 lab=sel_b2}
C {ipin.sym} -400 440 0 0 {name=p15 lab=sel_b3}
C {ipin.sym} -400 460 0 0 {name=p16 lab=sel_b4}
C {ipin.sym} -400 480 0 0 {name=p17 lab=sel_b5}
C {ipin.sym} -400 500 0 0 {name=p18 lab=sel_b6}
C {ipin.sym} -400 520 0 0 {name=p19 lab=sel_b7}
C {ipin.sym} -400 560 0 0 {name=p20 lab=pd}
C {opin.sym} 800 1240 0 0 {name=p21 lab=vb}
C {iopin.sym} -400 -180 0 0 {name=p22 lab=vss}
T {Tap k reaches vb while selk is high and sel_bk low. Tap 0 is g_rep, tap 7 is iladder.} -400 -320 0 0 0.3 0.3 {}
T {The selects come one-hot from the decode in logic_if.} -400 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 80 0 0 {name=RSEG1 w=1u l=12.4u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=RSEG2 w=1u l=12.4u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RSEG3 w=1u l=12.4u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {sg13g2_pr/rhigh.sym} 0 560 0 0 {name=RSEG4 w=1u l=12.4u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {sg13g2_pr/rhigh.sym} 0 720 0 0 {name=RSEG5 w=1u l=12.4u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {sg13g2_pr/rhigh.sym} 0 880 0 0 {name=RSEG6 w=1u l=12.4u m=1 model=rhigh body=vss spiceprefix=X b=0}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=RSEG7 w=1u l=12.4u m=1 model=rhigh body=vss spiceprefix=X b=0}
T {RSEG1 to RSEG7: 12.4 squares, 23 mV a step at 1.2 uA} -330 40 0 0 0.15 0.15 {}
T {1 um wide, four times the area at 0.5 um, for equal steps} -330 60 0 0 0.15 0.15 {}
T {one row in layout, a dummy at each end with both heads} -330 80 0 0 0.15 0.15 {}
T {on vss, so LVS drops the dummies} -330 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 30 0 0 {name=MTN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l1 lab=sel0}
C {lab_pin.sym} 320 30 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 30 0 0 {name=MTP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l3 lab=sel_b0}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=vdd}
C {lab_wire.sym} 160 160 0 0 {name=w1 lab=tap1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 190 0 0 {name=MTN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l5 lab=sel1}
C {lab_pin.sym} 320 190 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 190 0 0 {name=MTP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l7 lab=sel_b1}
C {lab_pin.sym} 520 190 0 1 {name=l8 lab=vdd}
C {lab_wire.sym} 160 320 0 0 {name=w2 lab=tap2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MTN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 350 0 0 {name=l9 lab=sel2}
C {lab_pin.sym} 320 350 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 350 0 0 {name=MTP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l11 lab=sel_b2}
C {lab_pin.sym} 520 350 0 1 {name=l12 lab=vdd}
C {lab_wire.sym} 160 480 0 0 {name=w3 lab=tap3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 510 0 0 {name=MTN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 510 0 0 {name=l13 lab=sel3}
C {lab_pin.sym} 320 510 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 510 0 0 {name=MTP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 0 {name=l15 lab=sel_b3}
C {lab_pin.sym} 520 510 0 1 {name=l16 lab=vdd}
C {lab_wire.sym} 160 640 0 0 {name=w4 lab=tap4}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 670 0 0 {name=MTN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 670 0 0 {name=l17 lab=sel4}
C {lab_pin.sym} 320 670 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 670 0 0 {name=MTP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 670 0 0 {name=l19 lab=sel_b4}
C {lab_pin.sym} 520 670 0 1 {name=l20 lab=vdd}
C {lab_wire.sym} 160 800 0 0 {name=w5 lab=tap5}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 830 0 0 {name=MTN5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l21 lab=sel5}
C {lab_pin.sym} 320 830 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 830 0 0 {name=MTP5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 830 0 0 {name=l23 lab=sel_b5}
C {lab_pin.sym} 520 830 0 1 {name=l24 lab=vdd}
C {lab_wire.sym} 160 960 0 0 {name=w6 lab=tap6}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 990 0 0 {name=MTN6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 990 0 0 {name=l25 lab=sel6}
C {lab_pin.sym} 320 990 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 990 0 0 {name=MTP6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 990 0 0 {name=l27 lab=sel_b6}
C {lab_pin.sym} 520 990 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1150 0 0 {name=MTN7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1150 0 0 {name=l29 lab=sel7}
C {lab_pin.sym} 320 1150 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1150 0 0 {name=MTP7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1150 0 0 {name=l31 lab=sel_b7}
C {lab_pin.sym} 520 1150 0 1 {name=l32 lab=vdd}
T {1u/0.13u: no DC current, short and wide for a fast tap change} 660 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1330 0 0 {name=MCLV w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1330 0 0 {name=l33 lab=pd}
C {lab_pin.sym} 640 1360 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 640 1330 0 1 {name=l35 lab=vss}
T {pd clamp of vb, narrow: its off leakage is drawn from the selected tap} 700 1300 0 0 0.15 0.15 {}
T {vb's wire to Rb is estimated in the macro netlist} 700 1320 0 0 0.15 0.15 {}
N -160 0 0 0 {lab=g_rep}
N -160 1120 0 1120 {lab=iladder}
N 0 0 0 50 {}
N 0 110 0 160 {}
N 0 160 0 210 {}
N 0 270 0 320 {}
N 0 320 0 370 {}
N 0 430 0 480 {}
N 0 480 0 530 {}
N 0 590 0 640 {}
N 0 640 0 690 {}
N 0 750 0 800 {}
N 0 800 0 850 {}
N 0 910 0 960 {}
N 0 960 0 1010 {}
N 0 1070 0 1120 {}
N 0 0 320 0 {lab=g_rep}
N 320 0 520 0 {lab=g_rep}
N 320 60 520 60 {lab=vb}
N 520 60 640 60 {lab=vb}
N 0 160 160 160 {lab=tap1}
N 160 160 320 160 {lab=tap1}
N 320 160 520 160 {lab=tap1}
N 320 220 520 220 {lab=vb}
N 520 220 640 220 {lab=vb}
N 640 60 640 220 {lab=vb}
N 0 320 160 320 {lab=tap2}
N 160 320 320 320 {lab=tap2}
N 320 320 520 320 {lab=tap2}
N 320 380 520 380 {lab=vb}
N 520 380 640 380 {lab=vb}
N 640 220 640 380 {lab=vb}
N 0 480 160 480 {lab=tap3}
N 160 480 320 480 {lab=tap3}
N 320 480 520 480 {lab=tap3}
N 320 540 520 540 {lab=vb}
N 520 540 640 540 {lab=vb}
N 640 380 640 540 {lab=vb}
N 0 640 160 640 {lab=tap4}
N 160 640 320 640 {lab=tap4}
N 320 640 520 640 {lab=tap4}
N 320 700 520 700 {lab=vb}
N 520 700 640 700 {lab=vb}
N 640 540 640 700 {lab=vb}
N 0 800 160 800 {lab=tap5}
N 160 800 320 800 {lab=tap5}
N 320 800 520 800 {lab=tap5}
N 320 860 520 860 {lab=vb}
N 520 860 640 860 {lab=vb}
N 640 700 640 860 {lab=vb}
N 0 960 160 960 {lab=tap6}
N 160 960 320 960 {lab=tap6}
N 320 960 520 960 {lab=tap6}
N 320 1020 520 1020 {lab=vb}
N 520 1020 640 1020 {lab=vb}
N 640 860 640 1020 {lab=vb}
N 0 1120 320 1120 {lab=iladder}
N 320 1120 520 1120 {lab=iladder}
N 320 1180 520 1180 {lab=vb}
N 520 1180 640 1180 {lab=vb}
N 640 1020 640 1180 {lab=vb}
N 640 1180 640 1240 {lab=vb}
N 640 1240 800 1240 {lab=vb}
N 640 1240 640 1300 {lab=vb}
