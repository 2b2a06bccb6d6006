v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 -17.58 -20 {}
L 4 -40 20 -17.58 20 {}
A 4 -55 0 42.43 315 90 {}
A 4 -25 26.67 56.67 28.07 61.93 {}
A 4 -25 -26.67 56.67 270 61.93 {}
A 4 30 0 5 0 360 {}
L 4 35 0 50 0 {}
L 4 0 -60 0 -24.19 {}
L 4 0 60 0 24.19 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=b dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} 5 -55 0 0 0.2 0.2 {}
