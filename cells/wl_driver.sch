v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3 pull-up} 125 -385 0 0 0.2 0.2 {}
T {nand3 pull-up} 625 -385 0 0 0.2 0.2 {}
T {nand3 pull-up} 1125 -385 0 0 0.2 0.2 {}
T {nand3 stack, wlen nearest the output for the fast edge} 125 -265 0 0 0.2 0.2 {}
T {nand3 stack} 125 -145 0 0 0.2 0.2 {}
T {nand3 stack} 125 -25 0 0 0.2 0.2 {}
T {wordline driver, 2 um: 4 um gave the split at sae sooner but cost 29 uW at tt; source on the shared header, which wloff opens} 1625 -325 0 0 0.2 0.2 {}
T {wordline driver} 1625 -205 0 0 0.2 0.2 {}
T {read end, 1 um: wloff pulls the wordline down one stage after sae_b, with the header open} 2125 -205 0 0 0.2 0.2 {}
N 20 -350 20 -320 {lab=wlb}
N 20 -320 20 -290 {lab=wlb}
N 20 -320 520 -320 {lab=wlb}
N 520 -350 520 -320 {lab=wlb}
N 520 -320 1020 -320 {lab=wlb}
N 1020 -350 1020 -320 {lab=wlb}
N 1020 -320 1480 -320 {lab=wlb}
N 1480 -320 1480 -200 {lab=wlb}
N 20 -230 20 -200 {lab=n1}
N 20 -200 20 -170 {lab=n1}
N 20 -110 20 -80 {lab=n2}
N 20 -80 20 -50 {lab=n2}
N 1520 -290 1520 -260 {lab=wl}
N 1520 -260 1520 -230 {lab=wl}
C {devices/ipin.sym} -400 -410 0 0 {name=p1 lab=pa}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=pb}
C {devices/ipin.sym} -400 -350 0 0 {name=p3 lab=wlen}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=wl}
C {devices/iopin.sym} -400 -290 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -400 -230 0 0 {name=p7 lab=wloff}
C {devices/iopin.sym} -400 -200 0 0 {name=p8 lab=wlvdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=M2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -380 0 0 {name=M3 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M4 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M5 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M6 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -320 0 0 {name=M7 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l2 lab=pa}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 980 -380 0 0 {name=l8 lab=wlen}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l10 lab=wlb}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l11 lab=wlen}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l14 lab=pa}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l16 lab=n2}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 10 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l20 lab=wlvdd}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l22 lab=wl}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M9 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l25 lab=wl}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l26 lab=wloff}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l28 lab=vss}
