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
L 4 -30 -40 30 -40 {}
L 4 -30 40 30 40 {}
L 4 -30 -40 -30 40 {}
L 4 30 -40 30 40 {}
L 4 -50 -20 -30 -20 {}
T {a} -25 -26 0 0 0.15 0.15 {}
L 4 -50 0 -30 0 {}
T {b} -25 -6 0 0 0.15 0.15 {}
L 4 -50 20 -30 20 {}
T {c} -25 14 0 0 0.15 0.15 {}
L 4 30 -20 50 -20 {}
T {y} 25 -26 0 1 0.15 0.15 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=a dir=in}
B 5 -52.5 -2.5 -47.5 2.5 {name=b dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=c dir=in}
B 5 47.5 -22.5 52.5 -17.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -28 44 0 0 0.15 0.15 {}
T {@name} 32 -56 0 0 0.15 0.15 {}
T {NAND3, a next to y, c at vss} -28 -74 0 0 0.12 0.12 {}
