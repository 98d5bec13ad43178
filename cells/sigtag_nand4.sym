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
L 4 -30 -50 30 -50 {}
L 4 -30 50 30 50 {}
L 4 -30 -50 -30 50 {}
L 4 30 -50 30 50 {}
L 4 -50 -30 -30 -30 {}
T {a} -25 -36 0 0 0.15 0.15 {}
L 4 -50 -10 -30 -10 {}
T {b} -25 -16 0 0 0.15 0.15 {}
L 4 -50 10 -30 10 {}
T {c} -25 4 0 0 0.15 0.15 {}
L 4 -50 30 -30 30 {}
T {d} -25 24 0 0 0.15 0.15 {}
L 4 30 -30 50 -30 {}
T {y} 25 -36 0 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
L 4 0 70 0 50 {}
B 5 -52.5 -32.5 -47.5 -27.5 {name=a dir=in}
B 5 -52.5 -12.5 -47.5 -7.5 {name=b dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=c dir=in}
B 5 -52.5 27.5 -47.5 32.5 {name=d dir=in}
B 5 47.5 -32.5 52.5 -27.5 {name=y dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -28 54 0 0 0.15 0.15 {}
T {@name} 32 -66 0 0 0.15 0.15 {}
T {NAND4, a next to y, d at vss} -28 -84 0 0 0.12 0.12 {}
