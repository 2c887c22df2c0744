v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.6 um: 30 fF back by 1.6 V in about 1 ns at ss by hand, inside the 2.5 ns low phase; wider only loads pre_b} 125 -205 0 0 0.2 0.2 {}
T {0.6 um: 30 fF back by 1.6 V in about 1 ns at ss by hand, inside the 2.5 ns low phase; wider only loads pre_b} 1125 -205 0 0 0.2 0.2 {}
T {equalizer, 0.5 um: evens the pair while the pfets recharge it} 625 -205 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=pre_b}
C {devices/iopin.sym} -400 -170 0 0 {name=p4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=pre_b}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=bl}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdda}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l6 lab=pre_b}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l7 lab=blb}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l9 lab=blb}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l10 lab=pre_b}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l11 lab=bl}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l12 lab=vdda}
