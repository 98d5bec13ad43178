v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sigtag_ematch_inv: ematch driver of the match tree} -300 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=a}
C {devices/opin.sym} -200 -370 0 0 {name=p1 lab=y}
C {devices/iopin.sym} -300 -340 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -310 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=lMND lab=y}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lMNG lab=a}
C {devices/lab_pin.sym} 220 -70 0 1 {name=lMNS lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=lMNB lab=vss}
T {Wn 1.68 um, drives the ematch route and the encoder inputs} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP L=0.2 W=5.4 nf=1 mult=1 ad=1.566 pd=11.38 as=1.566 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=lMPS lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lMPG lab=a}
C {devices/lab_pin.sym} 220 -270 0 1 {name=lMPD lab=y}
C {devices/lab_pin.sym} 220 -300 0 1 {name=lMPB lab=vdd}
T {L 0.2: off through every miss, it set the hot leakage of the tree at L 0.15. W keeps the drive of 3.36 um at L 0.15} 260 -310 0 0 0.2 0.2 {}
