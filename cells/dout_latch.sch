v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {set gate, nand of rd1 and sae} 125 -265 0 0 0.2 0.2 {}
T {set gate} 625 -265 0 0 0.2 0.2 {}
T {set gate} 125 -145 0 0 0.2 0.2 {}
T {set gate} 125 -25 0 0 0.2 0.2 {}
T {reset gate, nand of rd0 and sae} 1125 -265 0 0 0.2 0.2 {}
T {reset gate} 1625 -265 0 0 0.2 0.2 {}
T {reset gate, minimum nfets: the stack, not this gate, pulls dout down} 1125 -145 0 0 0.2 0.2 {}
T {reset gate, minimum} 1125 -25 0 0 0.2 0.2 {}
T {sr latch, q side} 2125 -265 0 0 0.2 0.2 {}
T {sr latch, q side} 2625 -265 0 0 0.2 0.2 {}
T {sr latch, q side} 2125 -25 0 0 0.2 0.2 {}
T {sr latch, qb side} 3125 -265 0 0 0.2 0.2 {}
T {sr latch, qb side} 3625 -265 0 0 0.2 0.2 {}
T {sr latch, qb side} 3125 -145 0 0 0.2 0.2 {}
T {sr latch, qb side} 3125 -25 0 0 0.2 0.2 {}
T {sr latch, q side; minimum nfets, off the read path} 2125 -145 0 0 0.2 0.2 {}
T {driver for the 10 fF pin load: 1.0 um read 0.023 ns slower at ss for 0.7 uW less at tt} 4125 -265 0 0 0.2 0.2 {}
T {pull-down stack, rd0 at dout: 0.84 um read the falling dout 0.036 ns sooner at ss for 3.7 uW more at tt} 4125 -145 0 0 0.2 0.2 {}
T {pull-down stack, sae at vss, so n6 is low before rd0 rises} 4125 -25 0 0 0.2 0.2 {}
T {holder, minimum: it only holds dout between reads} 4625 -385 0 0 0.2 0.2 {}
T {holder, minimum} 4625 -265 0 0 0.2 0.2 {}
T {holder, minimum} 4625 -145 0 0 0.2 0.2 {}
T {holder pull-down, off while set_b is low} 4625 -25 0 0 0.2 0.2 {}
T {iso forces dout to 0, minimum: the driver is off whenever iso is high} 5125 -145 0 0 0.2 0.2 {}
N 20 -230 20 -200 {lab=set_b}
N 20 -200 20 -170 {lab=set_b}
N 20 -200 520 -200 {lab=set_b}
N 520 -230 520 -200 {lab=set_b}
N 20 -110 20 -80 {lab=n1}
N 20 -80 20 -50 {lab=n1}
N 1020 -230 1020 -200 {lab=reset_b}
N 1020 -200 1020 -170 {lab=reset_b}
N 1020 -200 1520 -200 {lab=reset_b}
N 1520 -230 1520 -200 {lab=reset_b}
N 1020 -110 1020 -80 {lab=n2}
N 1020 -80 1020 -50 {lab=n2}
N 2020 -230 2020 -200 {lab=q}
N 2020 -200 2020 -170 {lab=q}
N 2020 -200 2520 -200 {lab=q}
N 2520 -230 2520 -200 {lab=q}
N 2020 -110 2020 -80 {lab=n3}
N 2020 -80 2020 -50 {lab=n3}
N 3020 -230 3020 -200 {lab=qb}
N 3020 -200 3020 -170 {lab=qb}
N 3020 -200 3520 -200 {lab=qb}
N 3520 -230 3520 -200 {lab=qb}
N 3020 -110 3020 -80 {lab=n4}
N 3020 -80 3020 -50 {lab=n4}
C {devices/ipin.sym} -400 -320 0 0 {name=p1 lab=rd0}
C {devices/ipin.sym} -400 -290 0 0 {name=p2 lab=rd1}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=sae}
C {devices/ipin.sym} -400 -230 0 0 {name=p4 lab=iso}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=dout}
C {devices/iopin.sym} -400 -170 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -260 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -260 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -140 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -20 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -260 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -260 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -140 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -20 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=rd1}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l5 lab=sae}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l7 lab=set_b}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l8 lab=rd1}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l10 lab=n1}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l11 lab=sae}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 10 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l15 lab=rd0}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1520 -290 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l18 lab=sae}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l20 lab=reset_b}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l21 lab=rd0}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l23 lab=n2}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l24 lab=sae}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1980 -260 0 0 {name=l28 lab=set_b}
C {devices/lab_pin.sym} 2020 -260 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2520 -290 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2480 -260 0 0 {name=l31 lab=qb}
C {devices/lab_pin.sym} 2520 -260 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l33 lab=q}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l34 lab=set_b}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l36 lab=n3}
C {devices/lab_pin.sym} 1980 -20 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 3020 -290 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2980 -260 0 0 {name=l41 lab=reset_b}
C {devices/lab_pin.sym} 3020 -260 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 3520 -290 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 3480 -260 0 0 {name=l44 lab=q}
C {devices/lab_pin.sym} 3520 -260 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l46 lab=qb}
C {devices/lab_pin.sym} 2980 -140 0 0 {name=l47 lab=reset_b}
C {devices/lab_pin.sym} 3020 -140 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l49 lab=n4}
C {devices/lab_pin.sym} 2980 -20 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 3020 -20 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -260 0 0 {name=M17 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -140 0 0 {name=M18 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -20 0 0 {name=M19 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -380 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -260 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -140 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -20 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -140 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -290 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 3980 -260 0 0 {name=l54 lab=set_b}
C {devices/lab_pin.sym} 4020 -260 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l56 lab=dout}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l57 lab=dout}
C {devices/lab_pin.sym} 3980 -140 0 0 {name=l58 lab=rd0}
C {devices/lab_pin.sym} 4020 -140 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 4020 -110 0 1 {name=l60 lab=n6}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l61 lab=n6}
C {devices/lab_pin.sym} 3980 -20 0 0 {name=l62 lab=sae}
C {devices/lab_pin.sym} 4020 -20 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 4020 10 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 4520 -410 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 4480 -380 0 0 {name=l66 lab=iso}
C {devices/lab_pin.sym} 4520 -380 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 4520 -350 0 1 {name=l68 lab=n5}
C {devices/lab_pin.sym} 4520 -290 0 1 {name=l69 lab=n5}
C {devices/lab_pin.sym} 4480 -260 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 4520 -260 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 4520 -230 0 1 {name=l72 lab=dout}
C {devices/lab_pin.sym} 4520 -170 0 1 {name=l73 lab=dout}
C {devices/lab_pin.sym} 4480 -140 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 4520 -140 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 4520 -110 0 1 {name=l76 lab=n7}
C {devices/lab_pin.sym} 4520 -50 0 1 {name=l77 lab=n7}
C {devices/lab_pin.sym} 4480 -20 0 0 {name=l78 lab=set_b}
C {devices/lab_pin.sym} 4520 -20 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 4520 10 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 5020 -170 0 1 {name=l81 lab=dout}
C {devices/lab_pin.sym} 4980 -140 0 0 {name=l82 lab=iso}
C {devices/lab_pin.sym} 5020 -140 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 5020 -110 0 1 {name=l84 lab=vss}
