v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sigtag_inv_1: inverter, unit 1} -300 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=a}
C {devices/opin.sym} -200 -370 0 0 {name=p1 lab=y}
C {devices/iopin.sym} -300 -340 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -310 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=lMND lab=y}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lMNG lab=a}
C {devices/lab_pin.sym} 220 -70 0 1 {name=lMNS lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=lMNB lab=vss}
T {Wn 0.42 um, minimum unit, light internal nodes} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=lMPS lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lMPG lab=a}
C {devices/lab_pin.sym} 220 -270 0 1 {name=lMPD lab=y}
C {devices/lab_pin.sym} 220 -300 0 1 {name=lMPB lab=vdd}
T {Wp 0.84 um, twice Wn for equal edges} 260 -310 0 0 0.2 0.2 {}
