v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -40 -20 -26 -20 {}
A 4 -23 -20 3 0 360 {}
L 4 -40 20 -20 20 {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 20 0 {}
L 4 -20 30 20 0 {}
A 4 25 0 5 0 360 {}
L 4 30 0 40 0 {}
L 4 0 -60 0 -15 {}
L 4 0 60 0 15 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=en dir=in}
B 5 -42.5 -22.5 -37.5 -17.5 {name=en_b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {en_b} -39 -33 0 0 0.12 0.12 {}
T {en} -39 7 0 0 0.12 0.12 {}
T {@name} 5 -55 0 0 0.2 0.2 {}
