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
L 4 -30 -20 30 -20 {}
L 4 -30 20 30 20 {}
L 4 -30 -20 -30 20 {}
L 4 30 -20 30 20 {}
L 4 -50 0 -30 0 {}
T {a} -25 -6 0 0 0.15 0.15 {}
L 4 30 0 50 0 {}
T {y} 25 -6 0 1 0.15 0.15 {}
L 4 0 -40 0 -20 {}
L 4 0 40 0 20 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=a dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -28 24 0 0 0.15 0.15 {}
T {@name} 32 -36 0 0 0.15 0.15 {}
T {ematch driver} -28 -54 0 0 0.12 0.12 {}
