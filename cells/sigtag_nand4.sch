v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sigtag_nand4: NAND4, a next to y, d at vss} -300 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=a}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=b}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=c}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=d}
C {devices/opin.sym} -200 -280 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -300 -250 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP1 L=0.2 W=1.05 nf=1 mult=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=lMP1S lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=lMP1G lab=a}
C {devices/lab_pin.sym} 120 -370 0 1 {name=lMP1D lab=y}
C {devices/lab_pin.sym} 120 -400 0 1 {name=lMP1B lab=vdd}
T {L 0.2: all four are off in a matching group, and at L 0.15 they leaked 0.3 uA at ff. W 1.05 restores a struck output in a one-bit miss within the tree_false_hit row} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP2 L=0.2 W=1.05 nf=1 mult=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=lMP2S lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=lMP2G lab=b}
C {devices/lab_pin.sym} 420 -370 0 1 {name=lMP2D lab=y}
C {devices/lab_pin.sym} 420 -400 0 1 {name=lMP2B lab=vdd}
T {as MP1} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MP3 L=0.2 W=1.05 nf=1 mult=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=lMP3S lab=vdd}
C {devices/lab_pin.sym} 680 -400 0 0 {name=lMP3G lab=c}
C {devices/lab_pin.sym} 720 -370 0 1 {name=lMP3D lab=y}
C {devices/lab_pin.sym} 720 -400 0 1 {name=lMP3B lab=vdd}
T {as MP1} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP4 L=0.2 W=1.05 nf=1 mult=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=lMP4S lab=vdd}
C {devices/lab_pin.sym} 980 -400 0 0 {name=lMP4G lab=d}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=lMP4D lab=y}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=lMP4B lab=vdd}
T {as MP1} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=lMN1D lab=y}
C {devices/lab_pin.sym} 80 -200 0 0 {name=lMN1G lab=a}
C {devices/lab_pin.sym} 120 -170 0 1 {name=lMN1S lab=n1}
C {devices/lab_pin.sym} 120 -200 0 1 {name=lMN1B lab=vss}
T {stack of 4, 1.26 um keeps the match node load near 4 fF} 160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=lMN2D lab=n1}
C {devices/lab_pin.sym} 80 -100 0 0 {name=lMN2G lab=b}
C {devices/lab_pin.sym} 120 -70 0 1 {name=lMN2S lab=n2}
C {devices/lab_pin.sym} 120 -100 0 1 {name=lMN2B lab=vss}
T {stack of 4, 1.26 um} 160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=lMN3D lab=n2}
C {devices/lab_pin.sym} 80 0 0 0 {name=lMN3G lab=c}
C {devices/lab_pin.sym} 120 30 0 1 {name=lMN3S lab=n3}
C {devices/lab_pin.sym} 120 0 0 1 {name=lMN3B lab=vss}
T {stack of 4, 1.26 um} 160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=lMN4D lab=n3}
C {devices/lab_pin.sym} 80 100 0 0 {name=lMN4G lab=d}
C {devices/lab_pin.sym} 120 130 0 1 {name=lMN4S lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=lMN4B lab=vss}
T {stack of 4, 1.26 um, bottom} 160 90 0 0 0.2 0.2 {}
