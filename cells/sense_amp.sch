v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitline pass, cut at sae and in sleep} 125 -145 0 0 0.2 0.2 {}
T {bitline pass, cut at sae and in sleep} 1625 -145 0 0 0.2 0.2 {}
T {latch pull-up, L = 0.3 to limit the current from vdda-precharged bitlines into vdd when vdd is below vdda} 625 -205 0 0 0.2 0.2 {}
T {latch pull-up} 1125 -205 0 0 0.2 0.2 {}
T {latch pair, long channel for low offset} 625 -85 0 0 0.2 0.2 {}
T {latch pair, long channel for low offset} 1125 -85 0 0 0.2 0.2 {}
T {tail switch, 1 um: 2 um read 0.02 ns faster at ss and cost 14 uW more at tt} 875 35 0 0 0.2 0.2 {}
T {output inverter, rd0 high when bl is low; L = 0.3 for less vdd leakage in sleep, where sl and sr rest at vdd} 2125 -205 0 0 0.2 0.2 {}
T {output inverter, trips low so the bitline swing does not set it} 2125 -85 0 0 0.2 0.2 {}
T {output inverter, rd1 high when blb is low} 2625 -205 0 0 0.2 0.2 {}
T {output inverter} 2625 -85 0 0 0.2 0.2 {}
T {sleep hold, long and weak: both latch nodes at the precharge level, so no rail lies across the cut pass devices, and little current from the bitlines into vdd in hold when vdd is below vdda} 3125 -205 0 0 0.2 0.2 {}
T {sleep hold} 3625 -205 0 0 0.2 0.2 {}
N 520 -170 520 -140 {lab=sl}
N 520 -140 520 -110 {lab=sl}
N 480 -200 480 -140 {lab=sr}
N 480 -140 480 -80 {lab=sr}
N 1020 -170 1020 -140 {lab=sr}
N 1020 -140 1020 -110 {lab=sr}
N 980 -200 980 -140 {lab=sl}
N 980 -140 980 -80 {lab=sl}
N 520 -50 520 -20 {lab=tail}
N 520 -20 770 -20 {lab=tail}
N 770 -20 1020 -20 {lab=tail}
N 1020 -50 1020 -20 {lab=tail}
N 770 -20 770 10 {lab=tail}
N 2020 -170 2020 -140 {lab=rd0}
N 2020 -140 2020 -110 {lab=rd0}
N 1980 -200 1980 -140 {lab=sl}
N 1980 -140 1980 -80 {lab=sl}
N 2520 -170 2520 -140 {lab=rd1}
N 2520 -140 2520 -110 {lab=rd1}
N 2480 -200 2480 -140 {lab=sr}
N 2480 -140 2480 -80 {lab=sr}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=sae}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=cut}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=rd0}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=rd1}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=sleep_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -140 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=0.6 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M4 W=0.6 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M5 W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M6 W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 40 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M8 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -80 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M10 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -80 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=sl}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l2 lab=cut}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 lab=bl}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l5 lab=sr}
C {devices/lab_pin.sym} 1480 -140 0 0 {name=l6 lab=cut}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l7 lab=blb}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l11 lab=sl}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l12 lab=sr}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l16 lab=sr}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l17 lab=sl}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 770 -20 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 730 40 0 0 {name=l20 lab=sae}
C {devices/lab_pin.sym} 770 40 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 770 70 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l25 lab=sl}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=l26 lab=rd0}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2480 -140 0 0 {name=l31 lab=sr}
C {devices/lab_pin.sym} 2520 -140 0 1 {name=l32 lab=rd1}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M12 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l36 lab=sleep_b}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l38 lab=sl}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=M13 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -230 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l40 lab=sleep_b}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 3520 -170 0 1 {name=l42 lab=sr}
