v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-down, cell ratio 2.4 over the access device} 625 -85 0 0 0.2 0.2 {}
T {pull-down, cell ratio 2.4 over the access device} 1125 -85 0 0 0.2 0.2 {}
T {minimum pull-up, weak against the access device for write} 625 -205 0 0 0.2 0.2 {}
T {minimum pull-up, n-well on vdda for reverse bias in sleep} 1125 -205 0 0 0.2 0.2 {}
T {minimum access device} 125 -145 0 0 0.2 0.2 {}
T {minimum access device} 1625 -145 0 0 0.2 0.2 {}
N 520 -170 520 -140 {lab=q}
N 520 -140 520 -110 {lab=q}
N 480 -200 480 -140 {lab=qb}
N 480 -140 480 -80 {lab=qb}
N 1020 -170 1020 -140 {lab=qb}
N 1020 -140 1020 -110 {lab=qb}
N 980 -200 980 -140 {lab=q}
N 980 -140 980 -80 {lab=q}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=wl}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vvdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -140 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l1 lab=q}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l5 lab=vvdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l7 lab=qb}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l8 lab=q}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l11 lab=vvdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l12 lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l13 lab=bl}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l14 lab=wl}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l15 lab=q}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l17 lab=blb}
C {devices/lab_pin.sym} 1480 -140 0 0 {name=l18 lab=wl}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l19 lab=qb}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l20 lab=vss}
