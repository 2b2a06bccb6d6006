v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 120 0 1 {name=p1 lab=rf}
C {ipin.sym} -200 300 0 0 {name=p2 lab=vb}
C {iopin.sym} 660 -200 3 0 {name=p3 lab=g_rep}
C {iopin.sym} 840 -200 3 0 {name=p4 lab=vcas}
C {iopin.sym} 20 -200 3 0 {name=p5 lab=d}
C {iopin.sym} 1200 400 0 0 {name=p6 lab=vss}
C {iopin.sym} 1200 -200 3 0 {name=p7 lab=vsrc}
C {sg13g2_pr/cap_cmim.sym} -230 120 3 0 {name=CC w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {150 fF: k near 0.85 against the drawn gate,} -300 30 0 0 0.15 0.15 {}
T {a larger Cc adds its plate to Cin} -300 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -120 190 2 0 {name=RB w=0.5u l=4u m=1 model=rhigh body=vss spiceprefix=X b=0}
T {13 k: far above 1/(2 pi f Cg),} -100 175 0 0 0.15 0.15 {}
T {and short, so the gate follows a move} -100 190 0 0 0.15 0.15 {}
N -340 120 -260 120 {lab=rf}
N -200 120 -120 120 {lab=gate}
N -120 120 -20 120 {lab=gate}
N -120 120 -120 160 {lab=gate}
N -120 220 -120 300 {lab=vb}
N -200 300 -120 300 {lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC1 w=4.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 w=24u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=lb1 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=lb2 lab=vss}
T {cascode: holds drain1 at the} -200 -40 0 0 0.15 0.15 {}
T {replica drain (DIBL)} -200 -25 0 0 0.15 0.15 {}
T {detector: 2.4 times wider keeps} -100 320 0 0 0.15 0.15 {}
T {the peak under 0.3 of Ispec} -100 335 0 0 0.15 0.15 {}
N 20 -30 20 -200 {lab=d}
N 20 30 20 90 {lab=drain1}
N 20 150 20 250 {lab=vsrc}
N -20 0 -20 -100 {lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MCR1 w=4.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=MREP1 w=24u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 0 0 1 {name=lb3 lab=vss}
C {lab_pin.sym} 260 120 0 1 {name=lb4 lab=vss}
N 260 -30 260 -60 {lab=g_rep}
N 220 0 220 -100 {lab=vcas}
N 260 30 260 60 {lab=drain_rep}
N 260 60 260 90 {lab=drain_rep}
N 220 120 220 190 {lab=g_rep}
N 260 150 260 250 {lab=vsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MCR2 w=4.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 120 0 0 {name=MREP2 w=24u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=lb5 lab=vss}
C {lab_pin.sym} 380 120 0 1 {name=lb6 lab=vss}
N 380 -30 380 -60 {lab=g_rep}
N 340 0 340 -100 {lab=vcas}
N 380 30 380 60 {lab=drain_rep}
N 380 60 380 90 {lab=drain_rep}
N 340 120 340 190 {lab=g_rep}
N 380 150 380 250 {lab=vsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MCR3 w=4.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=MREP3 w=24u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 1 {name=lb7 lab=vss}
C {lab_pin.sym} 500 120 0 1 {name=lb8 lab=vss}
N 500 -30 500 -60 {lab=g_rep}
N 460 0 460 -100 {lab=vcas}
N 500 30 500 60 {lab=drain_rep}
N 500 60 500 90 {lab=drain_rep}
N 460 120 460 190 {lab=g_rep}
N 500 150 500 250 {lab=vsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCR4 w=4.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MREP4 w=24u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=lb9 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=lb10 lab=vss}
N 620 -30 620 -60 {lab=g_rep}
N 580 0 580 -100 {lab=vcas}
N 620 30 620 60 {lab=drain_rep}
N 620 60 620 90 {lab=drain_rep}
N 580 120 580 190 {lab=g_rep}
N 620 150 620 250 {lab=vsrc}
T {replica cascodes, same current density as MC1} 220 -135 0 0 0.15 0.15 {}
T {replica: four units as M1, interdigitated with it} 220 320 0 0 0.15 0.15 {}
N 260 -60 380 -60 {lab=g_rep}
N 380 -60 500 -60 {lab=g_rep}
N 500 -60 620 -60 {lab=g_rep}
N 620 -60 660 -60 {lab=g_rep}
N 260 60 380 60 {lab=drain_rep}
N 380 60 500 60 {lab=drain_rep}
N 500 60 620 60 {lab=drain_rep}
N 220 190 340 190 {lab=g_rep}
N 340 190 460 190 {lab=g_rep}
N 460 190 580 190 {lab=g_rep}
N 580 190 660 190 {lab=g_rep}
N 660 -60 660 190 {lab=g_rep}
N 660 -60 660 -200 {lab=g_rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=MX w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 1 {name=lb11 lab=vss}
T {cascode bias diode,} 870 -60 0 0 0.15 0.15 {}
T {denser than the cascodes} 870 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 840 90 0 0 {name=RX w=0.5u l=40u m=1 model=rhigh body=vss spiceprefix=X b=0}
T {120 k at 0.5 uA: drains sit near} 870 75 0 0 0.15 0.15 {}
T {vsrc + 0.12 V and track it} 870 90 0 0 0.15 0.15 {}
N 800 0 800 -100 {lab=vcas}
N 840 -30 840 -100 {lab=vcas}
N -20 -100 220 -100 {lab=vcas}
N 220 -100 340 -100 {lab=vcas}
N 340 -100 460 -100 {lab=vcas}
N 460 -100 580 -100 {lab=vcas}
N 580 -100 800 -100 {lab=vcas}
N 800 -100 840 -100 {lab=vcas}
N 840 -100 840 -200 {lab=vcas}
N 840 30 840 60 {lab=vx}
N 840 120 840 250 {lab=vsrc}
C {sg13g2_pr/rppd.sym} 980 280 0 0 {name=RS w=0.5u l=19.5u m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/cap_cmim.sym} 1100 280 0 0 {name=CS w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
T {10 k with 15 uA standing: vsrc near 0.19 V,} 880 420 0 0 0.15 0.15 {}
T {gm1 Rs near 0.5, so vsrc settles in 10 ns} 880 435 0 0 0.15 0.15 {}
T {1 pF: shorts the carrier} 1120 300 0 0 0.15 0.15 {}
T {at the shared source} 1120 315 0 0 0.15 0.15 {}
N 20 250 260 250 {lab=vsrc}
N 260 250 380 250 {lab=vsrc}
N 380 250 500 250 {lab=vsrc}
N 500 250 620 250 {lab=vsrc}
N 620 250 840 250 {lab=vsrc}
N 840 250 980 250 {lab=vsrc}
N 980 250 1100 250 {lab=vsrc}
N 1100 250 1200 250 {lab=vsrc}
N 1200 250 1200 -200 {lab=vsrc}
N 980 310 980 400 {lab=vss}
N 1100 310 1100 400 {lab=vss}
N 980 400 1100 400 {lab=vss}
N 1100 400 1200 400 {lab=vss}
T {M1 and the replica share vsrc. A change of vsrc moves g_rep and vb alike, so Vgs of M1 does not see it.} -340 -300 0 0 0.3 0.3 {}
T {Junction areas come from the kit model (as = 0 takes them from w and ng).} -340 -270 0 0 0.3 0.3 {}
C {lab_wire.sym} -70 120 0 0 {name=lw1 lab=gate}
C {lab_wire.sym} 20 60 0 1 {name=lw2 lab=drain1}
C {lab_wire.sym} 440 60 0 0 {name=lw3 lab=drain_rep}
C {lab_wire.sym} 840 45 0 1 {name=lw4 lab=vx}
