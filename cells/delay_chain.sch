v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up} 125 -205 0 0 0.2 0.2 {}
T {long nfet, L = 0.85 um: tracks the cell current and sets sae against the split at ss, 0 C} 125 -85 0 0 0.2 0.2 {}
T {pull-up} 625 -205 0 0 0.2 0.2 {}
T {long nfet, tracks the cell current} 625 -85 0 0 0.2 0.2 {}
N -20 -200 -20 -140 {lab=in}
N -20 -140 -20 -80 {lab=in}
N 20 -170 20 -140 {lab=s1}
N 20 -140 20 -110 {lab=s1}
N 20 -140 480 -140 {lab=s1}
N 480 -200 480 -140 {lab=s1}
N 480 -140 480 -80 {lab=s1}
N 520 -170 520 -140 {lab=out}
N 520 -140 520 -110 {lab=out}
C {devices/ipin.sym} -400 -230 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -200 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -170 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M2 W=0.42 L=0.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l2 lab=s1}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l17 lab=vss}
