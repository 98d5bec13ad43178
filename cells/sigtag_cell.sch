v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sigtag_cell: STG DICE match cell} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=wl}
C {devices/iopin.sym} -400 -570 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -510 0 0 {name=p3 lab=sl}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=slb}
C {devices/opin.sym} -300 -450 0 0 {name=p5 lab=match}
C {devices/iopin.sym} -400 -420 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -390 0 0 {name=p7 lab=vss}
T {group 1: Nd Pa Na Pb, access of a and d} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -580 0 0 {name=MPA L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -610 0 1 {name=lMPAt lab=vdd}
C {devices/lab_pin.sym} 20 -580 0 0 {name=lMPAg lab=d}
C {devices/lab_pin.sym} 60 -580 0 1 {name=lMPAb lab=vdd}
C {devices/lab_pin.sym} 60 -550 0 1 {name=lMPAs lab=a}
T {Pa: L 0.25 for hot leakage, W for >= 20 uA at ss and sf and node capacitance} 120 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -450 0 0 {name=MNA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -480 0 1 {name=lMNAt lab=a}
C {devices/lab_pin.sym} 20 -450 0 0 {name=lMNAg lab=b}
C {devices/lab_pin.sym} 60 -450 0 1 {name=lMNAb lab=vss}
C {devices/lab_pin.sym} 60 -420 0 1 {name=lMNAs lab=vss}
T {Na: as wide as Pa, twice its drive, so the NMOS wins a strike's contention at fs} 120 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -320 0 0 {name=MPB L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -350 0 1 {name=lMPBt lab=vdd}
C {devices/lab_pin.sym} 20 -320 0 0 {name=lMPBg lab=a}
C {devices/lab_pin.sym} 60 -320 0 1 {name=lMPBb lab=vdd}
C {devices/lab_pin.sym} 60 -290 0 1 {name=lMPBs lab=b}
T {Pb: as Pa} 120 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -190 0 0 {name=MND L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -220 0 1 {name=lMNDt lab=d}
C {devices/lab_pin.sym} 20 -190 0 0 {name=lMNDg lab=a}
C {devices/lab_pin.sym} 60 -190 0 1 {name=lMNDb lab=vss}
C {devices/lab_pin.sym} 60 -160 0 1 {name=lMNDs lab=vss}
T {Nd: as Na} 120 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -60 0 0 {name=MXA L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -90 0 1 {name=lMXAt lab=a}
C {devices/lab_pin.sym} 20 -60 0 0 {name=lMXAg lab=wl}
C {devices/lab_pin.sym} 60 -60 0 1 {name=lMXAb lab=vss}
C {devices/lab_pin.sym} 60 -30 0 1 {name=lMXAs lab=bl}
T {access of a: wide for the write ratio against Pa at fs} 120 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 70 0 0 {name=MXD L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 40 0 1 {name=lMXDt lab=d}
C {devices/lab_pin.sym} 20 70 0 0 {name=lMXDg lab=wl}
C {devices/lab_pin.sym} 60 70 0 1 {name=lMXDb lab=vss}
C {devices/lab_pin.sym} 60 100 0 1 {name=lMXDs lab=blb}
T {access of d: as access of a} 120 60 0 0 0.2 0.2 {}
T {group 1 tristate, enabled by sl, drives the bit from d (up) and b (down)} 700 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -580 0 0 {name=MT1PD L=0.2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -610 0 1 {name=lMT1PDt lab=vdd}
C {devices/lab_pin.sym} 720 -580 0 0 {name=lMT1PDg lab=d}
C {devices/lab_pin.sym} 760 -580 0 1 {name=lMT1PDb lab=vdd}
C {devices/lab_pin.sym} 760 -550 0 1 {name=lMT1PDs lab=up1}
T {data up, gate d: a group 2 strike turns it off} 820 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -450 0 0 {name=MT1PE L=0.2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -480 0 1 {name=lMT1PEt lab=up1}
C {devices/lab_pin.sym} 720 -450 0 0 {name=lMT1PEg lab=slb}
C {devices/lab_pin.sym} 760 -450 0 1 {name=lMT1PEb lab=vdd}
C {devices/lab_pin.sym} 760 -420 0 1 {name=lMT1PEs lab=match}
T {enable up: L 0.2 for hot leakage, W for the glitch row at ss and sf} 820 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -320 0 0 {name=MT1NE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -350 0 1 {name=lMT1NEt lab=match}
C {devices/lab_pin.sym} 720 -320 0 0 {name=lMT1NEg lab=sl}
C {devices/lab_pin.sym} 760 -320 0 1 {name=lMT1NEb lab=vss}
C {devices/lab_pin.sym} 760 -290 0 1 {name=lMT1NEs lab=down1}
T {enable down: minimum, light search line} 820 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -190 0 0 {name=MT1ND L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -220 0 1 {name=lMT1NDt lab=down1}
C {devices/lab_pin.sym} 720 -190 0 0 {name=lMT1NDg lab=b}
C {devices/lab_pin.sym} 760 -190 0 1 {name=lMT1NDb lab=vss}
C {devices/lab_pin.sym} 760 -160 0 1 {name=lMT1NDs lab=vss}
T {data down, gate b: a group 2 strike turns it off} 820 -200 0 0 0.2 0.2 {}
T {group 2: Nb Pc Nc Pd, access of b and c} 1400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -580 0 0 {name=MPC L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -610 0 1 {name=lMPCt lab=vdd}
C {devices/lab_pin.sym} 1420 -580 0 0 {name=lMPCg lab=b}
C {devices/lab_pin.sym} 1460 -580 0 1 {name=lMPCb lab=vdd}
C {devices/lab_pin.sym} 1460 -550 0 1 {name=lMPCs lab=c}
T {Pc: as Pa} 1520 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -450 0 0 {name=MNC L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -480 0 1 {name=lMNCt lab=c}
C {devices/lab_pin.sym} 1420 -450 0 0 {name=lMNCg lab=d}
C {devices/lab_pin.sym} 1460 -450 0 1 {name=lMNCb lab=vss}
C {devices/lab_pin.sym} 1460 -420 0 1 {name=lMNCs lab=vss}
T {Nc: as Na} 1520 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -320 0 0 {name=MPD L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -350 0 1 {name=lMPDt lab=vdd}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=lMPDg lab=c}
C {devices/lab_pin.sym} 1460 -320 0 1 {name=lMPDb lab=vdd}
C {devices/lab_pin.sym} 1460 -290 0 1 {name=lMPDs lab=d}
T {Pd: as Pa} 1520 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -190 0 0 {name=MNB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -220 0 1 {name=lMNBt lab=b}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=lMNBg lab=c}
C {devices/lab_pin.sym} 1460 -190 0 1 {name=lMNBb lab=vss}
C {devices/lab_pin.sym} 1460 -160 0 1 {name=lMNBs lab=vss}
T {Nb: as Na} 1520 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -60 0 0 {name=MXB L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -90 0 1 {name=lMXBt lab=b}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=lMXBg lab=wl}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=lMXBb lab=vss}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=lMXBs lab=blb}
T {access of b: as access of a} 1520 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 70 0 0 {name=MXC L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 40 0 1 {name=lMXCt lab=c}
C {devices/lab_pin.sym} 1420 70 0 0 {name=lMXCg lab=wl}
C {devices/lab_pin.sym} 1460 70 0 1 {name=lMXCb lab=vss}
C {devices/lab_pin.sym} 1460 100 0 1 {name=lMXCs lab=bl}
T {access of c: as access of a} 1520 60 0 0 0.2 0.2 {}
T {group 2 tristate, enabled by slb, drives the complement from a (up) and c (down)} 2100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -580 0 0 {name=MT2PD L=0.2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -610 0 1 {name=lMT2PDt lab=vdd}
C {devices/lab_pin.sym} 2120 -580 0 0 {name=lMT2PDg lab=a}
C {devices/lab_pin.sym} 2160 -580 0 1 {name=lMT2PDb lab=vdd}
C {devices/lab_pin.sym} 2160 -550 0 1 {name=lMT2PDs lab=up2}
T {data up, gate a: a group 1 strike turns it off} 2220 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -450 0 0 {name=MT2PE L=0.2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -480 0 1 {name=lMT2PEt lab=up2}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=lMT2PEg lab=sl}
C {devices/lab_pin.sym} 2160 -450 0 1 {name=lMT2PEb lab=vdd}
C {devices/lab_pin.sym} 2160 -420 0 1 {name=lMT2PEs lab=match}
T {enable up: as in group 1} 2220 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -320 0 0 {name=MT2NE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -350 0 1 {name=lMT2NEt lab=match}
C {devices/lab_pin.sym} 2120 -320 0 0 {name=lMT2NEg lab=slb}
C {devices/lab_pin.sym} 2160 -320 0 1 {name=lMT2NEb lab=vss}
C {devices/lab_pin.sym} 2160 -290 0 1 {name=lMT2NEs lab=down2}
T {enable down: as in group 1} 2220 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -190 0 0 {name=MT2ND L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -220 0 1 {name=lMT2NDt lab=down2}
C {devices/lab_pin.sym} 2120 -190 0 0 {name=lMT2NDg lab=c}
C {devices/lab_pin.sym} 2160 -190 0 1 {name=lMT2NDb lab=vss}
C {devices/lab_pin.sym} 2160 -160 0 1 {name=lMT2NDs lab=vss}
T {data down, gate c} 2220 -200 0 0 0.2 0.2 {}
T {The tristate data gates are split across each node pair. A strike on the other group turns off the conducting data device (high impedance), and a strike on the own group leaves it on against the other.} -400 300 0 0 0.25 0.25 {}
