v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 60 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=en_b}
C {ipin.sym} -200 230 0 0 {name=p4 lab=rst_n}
C {opin.sym} 720 0 0 0 {name=p5 lab=q}
C {iopin.sym} -200 -220 2 0 {name=p6 lab=vdd}
C {iopin.sym} -200 300 2 0 {name=p7 lab=vss}
N -200 -220 500 -220 {lab=vdd}
N -200 300 500 300 {lab=vss}
C {xschem/logic_if_cinv.sym} 0 0 0 0 {name=xin}
C {xschem/logic_if_inv.sym} 500 0 0 0 {name=xout}
N 0 -60 0 -220 {lab=vdd}
N 0 60 0 300 {lab=vss}
N 500 -60 500 -220 {lab=vdd}
N 500 60 500 300 {lab=vss}
N -200 0 -40 0 {lab=d}
N -200 -60 -80 -60 {lab=en_b}
N -80 -60 -80 -20 {lab=en_b}
N -80 -20 -40 -20 {lab=en_b}
N -200 60 -80 60 {lab=en}
N -80 60 -80 20 {lab=en}
N -80 20 -40 20 {lab=en}
N 40 0 300 0 {lab=x}
N 300 0 460 0 {lab=x}
C {lab_wire.sym} 120 0 0 0 {name=w1 lab=x}
N 540 0 720 0 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -30 0 0 {name=MPE w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -130 0 1 {name=MPQ w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -130 0 0 {name=MPR w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 30 0 0 {name=MNE w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 130 0 1 {name=MNQ w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 230 0 0 {name=MNR w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 300 130 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 300 230 0 1 {name=l6 lab=vss}
N 300 -160 300 -220 {lab=vdd}
N 120 -160 120 -220 {lab=vdd}
N 300 -60 300 -100 {lab=sp}
N 300 -100 120 -100 {lab=sp}
C {lab_wire.sym} 300 -80 0 1 {name=w2 lab=sp}
N 300 60 300 100 {lab=s1}
C {lab_wire.sym} 300 80 0 1 {name=w3 lab=s1}
N 300 160 300 200 {lab=s2}
C {lab_wire.sym} 300 180 0 1 {name=w4 lab=s2}
N 300 260 300 300 {lab=vss}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=en}
C {lab_pin.sym} 260 30 0 0 {name=l8 lab=en_b}
C {lab_pin.sym} 80 -130 0 0 {name=l9 lab=rst_n}
N -200 230 260 230 {lab=rst_n}
N 340 -130 360 -130 {lab=q}
N 360 -130 360 150 {lab=q}
N 360 150 580 150 {lab=q}
N 580 150 580 0 {lab=q}
N 340 130 360 130 {lab=q}
T {Keeper bit, open while en is high and cleared while rst_n is low.} -200 -330 0 0 0.25 0.25 {}
T {The feedback NAND of q and rst_n is enabled while the latch is closed.} -200 -295 0 0 0.2 0.2 {}
T {Long 1 um pMOS (80 pA off at ff_hot) and stacked minimum nMOS, because a longer
nMOS leaks more here and the stack cuts the off current to a third.
Junction areas and perimeters are left at 0, so the PDK models compute them from w and ng.} -200 340 0 0 0.2 0.2 {}
