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
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -60 -60 -60 {}
T {wl} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=wl dir=in}
L 4 -80 -30 -60 -30 {}
T {bl} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=bl dir=inout}
L 4 -80 0 -60 0 {}
T {blb} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=blb dir=inout}
L 4 -80 30 -60 30 {}
T {sl} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=sl dir=in}
L 4 -80 60 -60 60 {}
T {slb} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=slb dir=in}
L 4 60 0 80 0 {}
T {match} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=match dir=out}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} -58 74 0 0 0.15 0.15 {}
T {@name} 62 -86 0 0 0.15 0.15 {}
T {STG DICE match cell} -58 -104 0 0 0.12 0.12 {}
