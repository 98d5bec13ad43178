v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sigtag_nand2: NAND2, a next to y, b at vss} -300 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=a}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=b}
C {devices/opin.sym} -200 -340 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -310 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=lMP1S lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=lMP1G lab=a}
C {devices/lab_pin.sym} 120 -370 0 1 {name=lMP1D lab=y}
C {devices/lab_pin.sym} 120 -400 0 1 {name=lMP1B lab=vdd}
T {single PMOS pull-up, 0.84 um as an inv_1} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=lMP2S lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=lMP2G lab=b}
C {devices/lab_pin.sym} 420 -370 0 1 {name=lMP2D lab=y}
C {devices/lab_pin.sym} 420 -400 0 1 {name=lMP2B lab=vdd}
T {single PMOS pull-up, 0.84 um as an inv_1} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=lMN1D lab=y}
C {devices/lab_pin.sym} 80 -200 0 0 {name=lMN1G lab=a}
C {devices/lab_pin.sym} 120 -170 0 1 {name=lMN1S lab=n1}
C {devices/lab_pin.sym} 120 -200 0 1 {name=lMN1B lab=vss}
T {stack of 2, 2 x 0.42 um} 160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=lMN2D lab=n1}
C {devices/lab_pin.sym} 80 -100 0 0 {name=lMN2G lab=b}
C {devices/lab_pin.sym} 120 -70 0 1 {name=lMN2S lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=lMN2B lab=vss}
T {stack of 2, 2 x 0.42 um, bottom} 160 -110 0 0 0.2 0.2 {}
