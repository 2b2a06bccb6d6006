v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -55 0 0 {name=p1 lab=a}
C {opin.sym} 120 -55 0 0 {name=p2 lab=y}
C {iopin.sym} -160 -160 2 0 {name=p3 lab=vdd}
C {iopin.sym} -160 130 2 0 {name=p4 lab=vss}
N -160 -160 0 -160 {lab=vdd}
N -160 130 0 130 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=MP w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -10 0 0 {name=MNA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 70 0 0 {name=MNB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -10 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=vss}
N 0 -130 0 -160 {lab=vdd}
N 0 -70 0 -40 {lab=y}
N 0 -55 120 -55 {lab=y}
N 0 20 0 40 {lab=s}
C {lab_wire.sym} 0 30 0 1 {name=w1 lab=s}
N 0 100 0 130 {lab=vss}
N -40 -100 -40 70 {lab=a}
N -160 -55 -40 -55 {lab=a}
T {Long 1 um pMOS (80 pA off at ff_hot) and stacked minimum nMOS, because a longer
nMOS leaks more here and the stack cuts the off current to a third.
Junction areas and perimeters are left at 0, so the PDK models compute them from w and ng.} -160 170 0 0 0.2 0.2 {}
