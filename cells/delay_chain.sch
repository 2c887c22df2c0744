v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up} 125 -205 0 0 0.2 0.2 {}
T {long nfet, tracks the cell current} 125 -85 0 0 0.2 0.2 {}
T {pull-up} 625 -205 0 0 0.2 0.2 {}
T {long nfet, tracks the cell current} 625 -85 0 0 0.2 0.2 {}
T {pull-up} 1125 -205 0 0 0.2 0.2 {}
T {long nfet, tracks the cell current} 1125 -85 0 0 0.2 0.2 {}
T {pull-up} 1625 -205 0 0 0.2 0.2 {}
T {long nfet, tracks the cell current} 1625 -85 0 0 0.2 0.2 {}
T {pull-up} 2125 -205 0 0 0.2 0.2 {}
T {long nfet, tracks the cell current} 2125 -85 0 0 0.2 0.2 {}
T {pull-up} 2625 -205 0 0 0.2 0.2 {}
T {long nfet, tracks the cell current} 2625 -85 0 0 0.2 0.2 {}
T {pull-up} 3125 -205 0 0 0.2 0.2 {}
T {long nfet, tracks the cell current} 3125 -85 0 0 0.2 0.2 {}
T {pull-up} 3625 -205 0 0 0.2 0.2 {}
T {long nfet, tracks the cell current} 3625 -85 0 0 0.2 0.2 {}
N -20 -200 -20 -140 {lab=in}
N -20 -140 -20 -80 {lab=in}
N 20 -170 20 -140 {lab=s1}
N 20 -140 20 -110 {lab=s1}
N 20 -140 480 -140 {lab=s1}
N 480 -200 480 -140 {lab=s1}
N 480 -140 480 -80 {lab=s1}
N 520 -170 520 -140 {lab=s2}
N 520 -140 520 -110 {lab=s2}
N 520 -140 980 -140 {lab=s2}
N 980 -200 980 -140 {lab=s2}
N 980 -140 980 -80 {lab=s2}
N 1020 -170 1020 -140 {lab=s3}
N 1020 -140 1020 -110 {lab=s3}
N 1020 -140 1480 -140 {lab=s3}
N 1480 -200 1480 -140 {lab=s3}
N 1480 -140 1480 -80 {lab=s3}
N 1520 -170 1520 -140 {lab=s4}
N 1520 -140 1520 -110 {lab=s4}
N 1520 -140 1980 -140 {lab=s4}
N 1980 -200 1980 -140 {lab=s4}
N 1980 -140 1980 -80 {lab=s4}
N 2020 -170 2020 -140 {lab=s5}
N 2020 -140 2020 -110 {lab=s5}
N 2020 -140 2480 -140 {lab=s5}
N 2480 -200 2480 -140 {lab=s5}
N 2480 -140 2480 -80 {lab=s5}
N 2520 -170 2520 -140 {lab=s6}
N 2520 -140 2520 -110 {lab=s6}
N 2520 -140 2980 -140 {lab=s6}
N 2980 -200 2980 -140 {lab=s6}
N 2980 -140 2980 -80 {lab=s6}
N 3020 -170 3020 -140 {lab=s7}
N 3020 -140 3020 -110 {lab=s7}
N 3020 -140 3480 -140 {lab=s7}
N 3480 -200 3480 -140 {lab=s7}
N 3480 -140 3480 -80 {lab=s7}
N 3520 -170 3520 -140 {lab=out}
N 3520 -140 3520 -110 {lab=out}
C {devices/ipin.sym} -400 -230 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -200 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -170 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -80 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -80 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -80 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -80 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l2 lab=s1}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l3 lab=s2}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l4 lab=s3}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l5 lab=s4}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=l6 lab=s5}
C {devices/lab_pin.sym} 2520 -140 0 1 {name=l7 lab=s6}
C {devices/lab_pin.sym} 3020 -140 0 1 {name=l8 lab=s7}
C {devices/lab_pin.sym} 3520 -140 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 3520 -230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 3520 -80 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 3520 -50 0 1 {name=l41 lab=vss}
