v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bl pull-down, one device with a driven gate, so no stacked node holds the last write} 125 -205 0 0 0.2 0.2 {}
T {blb pull-down} 625 -205 0 0 0.2 0.2 {}
T {nor of wen_b and d, series pull-up} 1125 -325 0 0 0.2 0.2 {}
T {nor series pull-up} 1125 -205 0 0 0.2 0.2 {}
T {nor pull-down} 1125 -85 0 0 0.2 0.2 {}
T {nor pull-down} 1625 -85 0 0 0.2 0.2 {}
T {nor of wen_b and db, series pull-up} 2125 -325 0 0 0.2 0.2 {}
T {nor series pull-up} 2125 -205 0 0 0.2 0.2 {}
T {nor pull-down} 2125 -85 0 0 0.2 0.2 {}
T {nor pull-down} 2625 -85 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 -170 0 0 {name=p4 lab=db}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=wen_b}
C {devices/iopin.sym} -400 -110 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=bl}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=gbl}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l5 lab=blb}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l6 lab=gblb}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l10 lab=wen_b}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l12 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l16 lab=gbl}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l17 lab=gbl}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l18 lab=wen_b}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l21 lab=gbl}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l22 lab=d}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -320 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1980 -320 0 0 {name=l26 lab=wen_b}
C {devices/lab_pin.sym} 2020 -320 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l28 lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l29 lab=n2}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l30 lab=db}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l32 lab=gblb}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -80 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l33 lab=gblb}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l34 lab=wen_b}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -80 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -110 0 1 {name=l37 lab=gblb}
C {devices/lab_pin.sym} 2480 -80 0 0 {name=l38 lab=db}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l40 lab=vss}
