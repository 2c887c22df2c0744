v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate driver, first stage} 125 -205 0 0 0.2 0.2 {}
T {gate driver, first stage} 125 -85 0 0 0.2 0.2 {}
T {gate driver on vdda, so that the header is off in sleep with vdd below vdda} 625 -205 0 0 0.2 0.2 {}
T {gate driver} 625 -85 0 0 0.2 0.2 {}
T {header switch, wide enough to bring the 1.1 pF rail back within 50 mV in about 1 ns at ss} 1125 -205 0 0 0.2 0.2 {}
T {diode clamp, long channel for a 0.5 V drop at ff} 1625 -205 0 0 0.2 0.2 {}
N -20 -200 -20 -140 {lab=sleep}
N -20 -140 -20 -80 {lab=sleep}
N 20 -170 20 -140 {lab=sb}
N 20 -140 20 -110 {lab=sb}
N 20 -140 480 -140 {lab=sb}
N 480 -200 480 -140 {lab=sb}
N 480 -140 480 -80 {lab=sb}
N 520 -170 520 -140 {lab=hg}
N 520 -140 520 -110 {lab=hg}
N 520 -140 940 -140 {lab=hg}
N 940 -140 940 -200 {lab=hg}
N 940 -200 980 -200 {lab=hg}
N 1020 -170 1020 -140 {lab=vvdd}
N 1020 -140 1480 -140 {lab=vvdd}
N 1480 -140 1480 -200 {lab=vvdd}
N 1480 -140 1520 -140 {lab=vvdd}
N 1520 -140 1520 -170 {lab=vvdd}
C {devices/ipin.sym} -400 -260 0 0 {name=p1 lab=sleep}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=vvdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} -400 -170 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M5 W=16.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M6 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l1 lab=sleep}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l4 lab=sb}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l9 lab=hg}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l12 lab=vdda}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l16 lab=vvdd}
