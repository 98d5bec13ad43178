v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 -30 30 30 30 {}
L 4 -30 -30 -30 30 {}
L 4 30 -30 30 30 {}
L 4 -50 -10 -30 -10 {}
T {a} -25 -16 0 0 0.15 0.15 {}
L 4 -50 10 -30 10 {}
T {b} -25 4 0 0 0.15 0.15 {}
L 4 30 -10 50 -10 {}
T {y} 25 -16 0 1 0.15 0.15 {}
L 4 0 -50 0 -30 {}
L 4 0 50 0 30 {}
B 5 -52.5 -12.5 -47.5 -7.5 {name=a dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=b dir=in}
B 5 47.5 -12.5 52.5 -7.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -28 34 0 0 0.15 0.15 {}
T {@name} 32 -46 0 0 0.15 0.15 {}
T {NAND2, a next to y, b at vss} -28 -64 0 0 0.12 0.12 {}
