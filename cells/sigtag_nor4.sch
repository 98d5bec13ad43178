v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sigtag_nor4: NOR4, a at vdd, d next to y} -300 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p0 lab=a}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=b}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=c}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=d}
C {devices/opin.sym} -200 -280 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -300 -250 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MP1 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 1 {name=lMP1S lab=vdd}
C {devices/lab_pin.sym} 80 -500 0 0 {name=lMP1G lab=a}
C {devices/lab_pin.sym} 120 -470 0 1 {name=lMP1D lab=p1}
C {devices/lab_pin.sym} 120 -500 0 1 {name=lMP1B lab=vdd}
T {stack of 4, 3.36 um for a 0.3 ns rise at sf into an inv_1 and buffer, top} 160 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP2 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=lMP2S lab=p1}
C {devices/lab_pin.sym} 80 -400 0 0 {name=lMP2G lab=b}
C {devices/lab_pin.sym} 120 -370 0 1 {name=lMP2D lab=p2}
C {devices/lab_pin.sym} 120 -400 0 1 {name=lMP2B lab=vdd}
T {stack of 4, 3.36 um} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP3 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=lMP3S lab=p2}
C {devices/lab_pin.sym} 80 -300 0 0 {name=lMP3G lab=c}
C {devices/lab_pin.sym} 120 -270 0 1 {name=lMP3D lab=p3}
C {devices/lab_pin.sym} 120 -300 0 1 {name=lMP3B lab=vdd}
T {stack of 4, 3.36 um} 160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MP4 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=lMP4S lab=p3}
C {devices/lab_pin.sym} 80 -200 0 0 {name=lMP4G lab=d}
C {devices/lab_pin.sym} 120 -170 0 1 {name=lMP4D lab=y}
C {devices/lab_pin.sym} 120 -200 0 1 {name=lMP4B lab=vdd}
T {stack of 4, 3.36 um, next to y} 160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=lMN1D lab=y}
C {devices/lab_pin.sym} 80 0 0 0 {name=lMN1G lab=a}
C {devices/lab_pin.sym} 120 30 0 1 {name=lMN1S lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=lMN1B lab=vss}
T {single NMOS pull-down, minimum} 160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMN2D lab=y}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMN2G lab=b}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMN2S lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMN2B lab=vss}
T {single NMOS pull-down, minimum} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=lMN3D lab=y}
C {devices/lab_pin.sym} 680 0 0 0 {name=lMN3G lab=c}
C {devices/lab_pin.sym} 720 30 0 1 {name=lMN3S lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=lMN3B lab=vss}
T {single NMOS pull-down, minimum} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lMN4D lab=y}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMN4G lab=d}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lMN4S lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lMN4B lab=vss}
T {single NMOS pull-down, minimum} 1060 -10 0 0 0.2 0.2 {}
