v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stack of two, pulls bl below the cell trip in 0.3 ns} 125 -205 0 0 0.2 0.2 {}
T {data leg for bl} 125 -85 0 0 0.2 0.2 {}
T {stack of two, pulls blb below the cell trip in 0.3 ns} 625 -205 0 0 0.2 0.2 {}
T {data leg for blb} 625 -85 0 0 0.2 0.2 {}
N 20 -170 20 -140 {lab=n1}
N 20 -140 20 -110 {lab=n1}
N 520 -170 520 -140 {lab=n2}
N 520 -140 520 -110 {lab=n2}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 -170 0 0 {name=p4 lab=db}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=wen}
C {devices/iopin.sym} -400 -110 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=bl}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=wen}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l4 lab=n1}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l5 lab=db}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l8 lab=blb}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l9 lab=wen}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l11 lab=n2}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l12 lab=d}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l14 lab=vss}
