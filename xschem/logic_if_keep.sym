v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -45 40 -45 {}
L 4 40 -45 40 45 {}
L 4 40 45 -40 45 {}
L 4 -40 45 -40 -45 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -45 {}
L 4 0 60 0 45 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=d dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=en dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=en_b dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=rst_n dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {d} -36 -37 0 0 0.15 0.15 {}
T {en} -36 -17 0 0 0.15 0.15 {}
T {en_b} -36 3 0 0 0.15 0.15 {}
T {rst_n} -36 23 0 0 0.15 0.15 {}
T {q} 28 -7 0 0 0.15 0.15 {}
T {keep} -12 -42 0 0 0.2 0.2 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
