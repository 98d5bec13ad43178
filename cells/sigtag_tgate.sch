v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sigtag_tgate: transmission gate, on when en is high} -300 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=a}
C {devices/opin.sym} -200 -370 0 0 {name=p1 lab=y}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=enb}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=lMND lab=y}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lMNG lab=en}
C {devices/lab_pin.sym} 220 -70 0 1 {name=lMNS lab=a}
C {devices/lab_pin.sym} 220 -100 0 1 {name=lMNB lab=vss}
T {pass NMOS, sized with the PMOS to match an inv_8 edge} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP L=0.15 W=5.04 nf=1 mult=1 ad=1.4616 pd=10.66 as=1.4616 ps=10.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=lMPS lab=a}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lMPG lab=enb}
C {devices/lab_pin.sym} 220 -270 0 1 {name=lMPD lab=y}
C {devices/lab_pin.sym} 220 -300 0 1 {name=lMPB lab=vdd}
T {pass PMOS, three times the NMOS} 260 -310 0 0 0.2 0.2 {}
