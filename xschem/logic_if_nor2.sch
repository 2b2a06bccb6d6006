v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -85 0 0 {name=p1 lab=a}
C {ipin.sym} -160 130 0 0 {name=p2 lab=b}
C {opin.sym} 240 -85 0 0 {name=p3 lab=y}
C {iopin.sym} -160 -270 2 0 {name=p4 lab=vdd}
C {iopin.sym} -160 100 2 0 {name=p5 lab=vss}
N -160 -270 120 -270 {lab=vdd}
N -160 100 120 100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -210 0 0 {name=MPA w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -130 0 0 {name=MPB w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -40 0 0 {name=MNA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=MNA2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MNB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MNB2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 0 -40 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 0 40 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 -40 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l6 lab=vss}
N 120 -240 120 -270 {lab=vdd}
N 120 -180 120 -160 {lab=s}
C {lab_wire.sym} 120 -170 0 1 {name=w1 lab=s}
N 120 -100 120 -70 {lab=y}
N 0 -70 0 -85 {lab=y}
N 0 -85 120 -85 {lab=y}
N 120 -85 240 -85 {lab=y}
N 0 -10 0 10 {lab=sa}
C {lab_wire.sym} 0 0 0 1 {name=w2 lab=sa}
N 120 -10 120 10 {lab=sb}
C {lab_wire.sym} 120 0 0 1 {name=w3 lab=sb}
N 0 70 0 100 {lab=vss}
N 120 70 120 100 {lab=vss}
N 80 -210 -40 -210 {lab=a}
N -40 -210 -40 40 {lab=a}
N -160 -85 -40 -85 {lab=a}
N -160 130 60 130 {lab=b}
N 60 130 60 -130 {lab=b}
N 60 -130 80 -130 {lab=b}
N 60 -40 80 -40 {lab=b}
N 60 40 80 40 {lab=b}
T {Long 1 um pMOS (80 pA off at ff_hot) and stacked minimum nMOS, because a longer
nMOS leaks more here and the stack cuts the off current to a third.
Junction areas and perimeters are left at 0, so the PDK models compute them from w and ng.} -160 170 0 0 0.2 0.2 {}
