v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2 pull-up} 125 -265 0 0 0.2 0.2 {}
T {nand2 pull-up} 625 -265 0 0 0.2 0.2 {}
T {nand2 stack} 125 -145 0 0 0.2 0.2 {}
T {nand2 stack} 125 -25 0 0 0.2 0.2 {}
T {drives four nand3 inputs} 1125 -205 0 0 0.2 0.2 {}
T {drives four nand3 inputs} 1125 -85 0 0 0.2 0.2 {}
T {nand2 pull-up} 125 135 0 0 0.2 0.2 {}
T {nand2 pull-up} 625 135 0 0 0.2 0.2 {}
T {nand2 stack} 125 255 0 0 0.2 0.2 {}
T {nand2 stack} 125 375 0 0 0.2 0.2 {}
T {drives four nand3 inputs} 1125 195 0 0 0.2 0.2 {}
T {drives four nand3 inputs} 1125 315 0 0 0.2 0.2 {}
T {nand2 pull-up} 125 535 0 0 0.2 0.2 {}
T {nand2 pull-up} 625 535 0 0 0.2 0.2 {}
T {nand2 stack} 125 655 0 0 0.2 0.2 {}
T {nand2 stack} 125 775 0 0 0.2 0.2 {}
T {drives four nand3 inputs} 1125 595 0 0 0.2 0.2 {}
T {drives four nand3 inputs} 1125 715 0 0 0.2 0.2 {}
T {nand2 pull-up} 125 935 0 0 0.2 0.2 {}
T {nand2 pull-up} 625 935 0 0 0.2 0.2 {}
T {nand2 stack} 125 1055 0 0 0.2 0.2 {}
T {nand2 stack} 125 1175 0 0 0.2 0.2 {}
T {drives four nand3 inputs} 1125 995 0 0 0.2 0.2 {}
T {drives four nand3 inputs} 1125 1115 0 0 0.2 0.2 {}
N 20 -230 20 -200 {lab=pb0}
N 20 -200 20 -170 {lab=pb0}
N 20 -200 520 -200 {lab=pb0}
N 520 -230 520 -200 {lab=pb0}
N 520 -200 980 -200 {lab=pb0}
N 980 -200 980 -80 {lab=pb0}
N 20 -110 20 -80 {lab=n0}
N 20 -80 20 -50 {lab=n0}
N 1020 -170 1020 -140 {lab=p0}
N 1020 -140 1020 -110 {lab=p0}
N 20 170 20 200 {lab=pb1}
N 20 200 20 230 {lab=pb1}
N 20 200 520 200 {lab=pb1}
N 520 170 520 200 {lab=pb1}
N 520 200 980 200 {lab=pb1}
N 980 200 980 320 {lab=pb1}
N 20 290 20 320 {lab=n1}
N 20 320 20 350 {lab=n1}
N 1020 230 1020 260 {lab=p1}
N 1020 260 1020 290 {lab=p1}
N 20 570 20 600 {lab=pb2}
N 20 600 20 630 {lab=pb2}
N 20 600 520 600 {lab=pb2}
N 520 570 520 600 {lab=pb2}
N 520 600 980 600 {lab=pb2}
N 980 600 980 720 {lab=pb2}
N 20 690 20 720 {lab=n2}
N 20 720 20 750 {lab=n2}
N 1020 630 1020 660 {lab=p2}
N 1020 660 1020 690 {lab=p2}
N 20 970 20 1000 {lab=pb3}
N 20 1000 20 1030 {lab=pb3}
N 20 1000 520 1000 {lab=pb3}
N 520 970 520 1000 {lab=pb3}
N 520 1000 980 1000 {lab=pb3}
N 980 1000 980 1120 {lab=pb3}
N 20 1090 20 1120 {lab=n3}
N 20 1120 20 1150 {lab=n3}
N 1020 1030 1020 1060 {lab=p3}
N 1020 1060 1020 1090 {lab=p3}
C {devices/ipin.sym} -400 -290 0 0 {name=p1 lab=a0}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=a0b}
C {devices/ipin.sym} -400 -230 0 0 {name=p3 lab=a1}
C {devices/ipin.sym} -400 -200 0 0 {name=p4 lab=a1b}
C {devices/opin.sym} -400 -170 0 0 {name=p5 lab=p0}
C {devices/opin.sym} -400 -140 0 0 {name=p6 lab=p1}
C {devices/opin.sym} -400 -110 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -400 -80 0 0 {name=p8 lab=p3}
C {devices/iopin.sym} -400 -50 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M17 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M18 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 140 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M21 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=M22 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 540 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M25 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=M26 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 940 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M29 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1120 0 0 {name=M30 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l7 lab=a1b}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l8 lab=a1b}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l9 lab=a0b}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l10 lab=a0b}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 10 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l16 lab=pb0}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l17 lab=n0}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l18 lab=p0}
C {devices/lab_pin.sym} 20 110 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 140 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 520 110 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 520 140 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -20 140 0 0 {name=l25 lab=a1b}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=a1b}
C {devices/lab_pin.sym} 480 140 0 0 {name=l27 lab=a0}
C {devices/lab_pin.sym} -20 380 0 0 {name=l28 lab=a0}
C {devices/lab_pin.sym} 20 260 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 380 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 20 410 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l34 lab=pb1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l35 lab=n1}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l36 lab=p1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 20 540 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 520 510 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 520 540 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -20 540 0 0 {name=l43 lab=a1}
C {devices/lab_pin.sym} -20 660 0 0 {name=l44 lab=a1}
C {devices/lab_pin.sym} 480 540 0 0 {name=l45 lab=a0b}
C {devices/lab_pin.sym} -20 780 0 0 {name=l46 lab=a0b}
C {devices/lab_pin.sym} 20 660 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 780 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 20 810 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l52 lab=pb2}
C {devices/lab_pin.sym} 20 720 0 1 {name=l53 lab=n2}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l54 lab=p2}
C {devices/lab_pin.sym} 20 910 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 940 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 520 910 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 520 940 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} -20 940 0 0 {name=l61 lab=a1}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l62 lab=a1}
C {devices/lab_pin.sym} 480 940 0 0 {name=l63 lab=a0}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l64 lab=a0}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l70 lab=pb3}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l71 lab=n3}
C {devices/lab_pin.sym} 1020 1060 0 1 {name=l72 lab=p3}
