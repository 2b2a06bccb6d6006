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
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
A 4 20 0 5 0 360 {}
L 4 25 0 40 0 {}
L 4 0 -60 0 -8.571 {}
L 4 0 60 0 8.571 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} 5 -45 0 0 0.2 0.2 {}
