v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input gate, open while lclk is low} 125 -85 0 0 0.2 0.2 {}
T {input gate} 125 -205 0 0 0.2 0.2 {}
T {forward inverter} 625 -205 0 0 0.2 0.2 {}
T {forward inverter} 625 -85 0 0 0.2 0.2 {}
T {output inverter, drives the predecoder or write driver} 1125 -205 0 0 0.2 0.2 {}
T {output inverter} 1125 -85 0 0 0.2 0.2 {}
T {feedback gate, closes the loop while lclk is high} 1625 -85 0 0 0.2 0.2 {}
T {feedback gate} 1625 -205 0 0 0.2 0.2 {}
T {input delay, long channel: data launched at the clock edge arrives after the input gate has closed; narrow, as it switches on every input change} 2125 -205 0 0 0.2 0.2 {}
T {input delay} 2125 -85 0 0 0.2 0.2 {}
T {input delay} 2625 -205 0 0 0.2 0.2 {}
T {input delay} 2625 -85 0 0 0.2 0.2 {}
N 20 -170 20 -140 {lab=dd}
N 20 -140 20 -110 {lab=dd}
N 480 -200 480 -140 {lab=x}
N 480 -140 480 -80 {lab=x}
N 520 -170 520 -140 {lab=qb}
N 520 -140 520 -110 {lab=qb}
N 520 -140 980 -140 {lab=qb}
N 980 -200 980 -140 {lab=qb}
N 980 -140 980 -80 {lab=qb}
N 1020 -170 1020 -140 {lab=q}
N 1020 -140 1020 -110 {lab=q}
N 1020 -140 1520 -140 {lab=q}
N 1520 -170 1520 -140 {lab=q}
N 1520 -140 1520 -110 {lab=q}
C {devices/ipin.sym} -400 -290 0 0 {name=p1 lab=d}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=q}
C {devices/opin.sym} -400 -230 0 0 {name=p3 lab=qb}
C {devices/ipin.sym} -400 -200 0 0 {name=p4 lab=lclk}
C {devices/ipin.sym} -400 -170 0 0 {name=p5 lab=lclkb}
C {devices/iopin.sym} -400 -140 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -110 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M5 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M6 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l1 lab=dd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=x}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=lclk}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l5 lab=lclkb}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l11 lab=qb}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l16 lab=q}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l19 lab=x}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l20 lab=lclkb}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l22 lab=lclk}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l24 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l31 lab=d}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l33 lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -80 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l34 lab=dn}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l35 lab=d}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l39 lab=dn}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l41 lab=dd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -80 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -110 0 1 {name=l42 lab=dd}
C {devices/lab_pin.sym} 2480 -80 0 0 {name=l43 lab=dn}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l45 lab=vss}
