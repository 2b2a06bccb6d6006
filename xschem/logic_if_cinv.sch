v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -85 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -130 0 0 {name=p3 lab=en_b}
C {opin.sym} 120 -85 0 0 {name=p4 lab=y}
C {iopin.sym} -200 -270 2 0 {name=p5 lab=vdd}
C {iopin.sym} -200 100 2 0 {name=p6 lab=vss}
N -200 -270 0 -270 {lab=vdd}
N -200 100 0 100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -210 0 0 {name=MPA w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -130 0 0 {name=MPE w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -40 0 0 {name=MNE w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=MNA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -210 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 0 -40 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 0 40 0 1 {name=l4 lab=vss}
N 0 -240 0 -270 {lab=vdd}
N 0 -180 0 -160 {lab=sp}
C {lab_wire.sym} 0 -170 0 1 {name=w1 lab=sp}
N 0 -100 0 -70 {lab=y}
N 0 -85 120 -85 {lab=y}
N 0 -10 0 10 {lab=sn}
C {lab_wire.sym} 0 0 0 1 {name=w2 lab=sn}
N 0 70 0 100 {lab=vss}
N -40 -210 -80 -210 {lab=a}
N -80 -210 -80 40 {lab=a}
N -80 40 -40 40 {lab=a}
N -200 -85 -80 -85 {lab=a}
N -200 -130 -40 -130 {lab=en_b}
N -200 -40 -40 -40 {lab=en}
T {Clocked inverter, drives y from a while en is high.} -200 -340 0 0 0.25 0.25 {}
T {Long 1 um pMOS (80 pA off at ff_hot) and stacked minimum nMOS, because a longer
nMOS leaks more here and the stack cuts the off current to a third.
Junction areas and perimeters are left at 0, so the PDK models compute them from w and ng.} -200 140 0 0 0.2 0.2 {}
