v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -55 0 0 {name=p1 lab=a}
C {ipin.sym} -160 70 0 0 {name=p2 lab=b}
C {ipin.sym} -160 150 0 0 {name=p3 lab=c}
C {opin.sym} 360 -55 0 0 {name=p4 lab=y}
C {iopin.sym} -160 -160 2 0 {name=p5 lab=vdd}
C {iopin.sym} -160 210 2 0 {name=p6 lab=vss}
N -160 -160 240 -160 {lab=vdd}
N -160 210 240 210 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=MPA w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPB w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -100 0 0 {name=MPC w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -10 0 0 {name=MNA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 70 0 0 {name=MNB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 150 0 0 {name=MNC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 240 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 240 -10 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 240 70 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 240 150 0 1 {name=l6 lab=vss}
N 0 -130 0 -160 {lab=vdd}
N 120 -130 120 -160 {lab=vdd}
N 240 -130 240 -160 {lab=vdd}
N 0 -70 0 -55 {lab=y}
N 0 -55 120 -55 {lab=y}
N 120 -70 120 -55 {lab=y}
N 120 -55 240 -55 {lab=y}
N 240 -70 240 -40 {lab=y}
N 240 -55 360 -55 {lab=y}
N 240 20 240 40 {lab=s1}
C {lab_wire.sym} 240 30 0 1 {name=w1 lab=s1}
N 240 100 240 120 {lab=s2}
C {lab_wire.sym} 240 110 0 1 {name=w2 lab=s2}
N 240 180 240 210 {lab=vss}
N -40 -100 -40 -10 {lab=a}
N -40 -10 200 -10 {lab=a}
N -160 -55 -40 -55 {lab=a}
N -160 70 200 70 {lab=b}
N 80 -100 60 -100 {lab=b}
N 60 -100 60 70 {lab=b}
N -160 150 200 150 {lab=c}
N 200 -100 180 -100 {lab=c}
N 180 -100 180 150 {lab=c}
T {Long 1 um pMOS (80 pA off at ff_hot) and stacked minimum nMOS, because a longer
nMOS leaks more here and the stack cuts the off current to a third.
Junction areas and perimeters are left at 0, so the PDK models compute them from w and ng.} -160 250 0 0 0.2 0.2 {}
