v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate driver, first stage} 125 -205 0 0 0.2 0.2 {}
T {gate driver, first stage} 125 -85 0 0 0.2 0.2 {}
T {wake level on vdda in two stages, each with its input low or at vdda in sleep, so that vdd below vdda turns no pfet on} 625 -205 0 0 0.2 0.2 {}
T {wake level on vdda} 625 -85 0 0 0.2 0.2 {}
T {wake level on vdda, second stage} 1125 -205 0 0 0.2 0.2 {}
T {wake level on vdda, second stage} 1125 -85 0 0 0.2 0.2 {}
T {delay, L = 1.15 um nfets: awake follows the wake by about 1.5 ns at ss, 0 C and 0.9 ns at tt, 0 C, when the rail and the bitlines are mostly back} 1625 -205 0 0 0.2 0.2 {}
T {delay, long nfet} 1625 -85 0 0 0.2 0.2 {}
T {delay} 2125 -205 0 0 0.2 0.2 {}
T {delay, long nfet} 2125 -85 0 0 0.2 0.2 {}
T {delay} 2625 -205 0 0 0.2 0.2 {}
T {delay, long nfet} 2625 -85 0 0 0.2 0.2 {}
T {delay} 3125 -205 0 0 0.2 0.2 {}
T {delay, long nfet} 3125 -85 0 0 0.2 0.2 {}
T {awake: the wake level and its delayed copy, so that sleep opens both stages at once} 3625 -205 0 0 0.2 0.2 {}
T {awake gate} 3625 -85 0 0 0.2 0.2 {}
T {awake gate} 4125 -205 0 0 0.2 0.2 {}
T {awake gate} 4125 -85 0 0 0.2 0.2 {}
T {L = 0.4 um: awake rises over about 0.5 ns at ss, 0 C, so that the second stage and the precharge's pull-down close without a step in current} 4625 -205 0 0 0.2 0.2 {}
T {awake falls at once on sleep} 4625 -85 0 0 0.2 0.2 {}
T {start: from wake to awake; it drives nfets only, so it runs on vdd} 5125 -205 0 0 0.2 0.2 {}
T {start gate} 5125 -85 0 0 0.2 0.2 {}
T {start gate} 5625 -205 0 0 0.2 0.2 {}
T {start gate} 5625 -85 0 0 0.2 0.2 {}
T {holds the weak stage off in sleep} 6125 -205 0 0 0.2 0.2 {}
T {L = 0.6 um: the weak stage opens fully over about 0.5 ns once awake rises} 6125 -85 0 0 0.2 0.2 {}
T {reference, 0.75 um: the 16 um weak stage carries about 0.37 mA into the rail at ss, 0 C and 0.6 mA at tt, 0 C} 6625 -205 0 0 0.2 0.2 {}
T {joins the reference to the weak stage's gate during start; apart in sleep and active, so the reference draws nothing} 6625 -85 0 0 0.2 0.2 {}
T {sink, L = 1 um: about 22 uA at ss, 0 C and 36 uA at tt, 0 C, the current that the weak stage mirrors} 7125 -205 0 0 0.2 0.2 {}
T {kick: for one delay stage after the wake, takes the weak stage's gate most of the way to the reference level, which the sink alone reaches in about 1 ns} 7125 -85 0 0 0.2 0.2 {}
T {weak stage, 16 um held at the reference's gate level: a nearly constant, limited current while the rail comes up} 7625 -205 0 0 0.2 0.2 {}
T {kick, off once d1 falls} 7625 -85 0 0 0.2 0.2 {}
T {strong stage's gate driver on vdda, so that the header is off in sleep with vdd below vdda} 8125 -205 0 0 0.2 0.2 {}
T {L = 0.5 um: the strong stage closes over about 0.5 ns once awake rises} 8125 -85 0 0 0.2 0.2 {}
T {strong stage, 16 um: with the weak stage, 32 um in active cycles against the rail's droop} 8625 -205 0 0 0.2 0.2 {}
T {diode clamp, long channel for a 0.5 V drop at ff} 8625 -85 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -260 0 0 {name=p1 lab=sleep}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=vvdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} -400 -170 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {devices/opin.sym} -400 -110 0 0 {name=p6 lab=awake}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=sleep}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l5 lab=sleep}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l6 lab=sb}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l9 lab=sb}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l12 lab=hg}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l13 lab=sb}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l14 lab=hg}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l17 lab=hg}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l20 lab=sba}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l21 lab=hg}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l22 lab=sba}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l25 lab=sb}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l28 lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=M8 W=0.42 L=1.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l29 lab=sb}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l30 lab=d1}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l33 lab=d1}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l36 lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -80 0 0 {name=M10 W=0.42 L=1.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l37 lab=d1}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l38 lab=d2}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l41 lab=d2}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l44 lab=d3}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -80 0 0 {name=M12 W=0.42 L=1.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -80 0 0 {name=l45 lab=d2}
C {devices/lab_pin.sym} 2520 -110 0 1 {name=l46 lab=d3}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l49 lab=d3}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l52 lab=d4}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -80 0 0 {name=M14 W=0.42 L=1.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -80 0 0 {name=l53 lab=d3}
C {devices/lab_pin.sym} 3020 -110 0 1 {name=l54 lab=d4}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l57 lab=sb}
C {devices/lab_pin.sym} 3520 -230 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 3520 -170 0 1 {name=l60 lab=awake_b}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -80 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -80 0 0 {name=l61 lab=sb}
C {devices/lab_pin.sym} 3520 -110 0 1 {name=l62 lab=awake_b}
C {devices/lab_pin.sym} 3520 -80 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3520 -50 0 1 {name=l64 lab=na}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l65 lab=d4}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l68 lab=awake_b}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -80 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 -80 0 0 {name=l69 lab=d4}
C {devices/lab_pin.sym} 4020 -110 0 1 {name=l70 lab=na}
C {devices/lab_pin.sym} 4020 -80 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -200 0 0 {name=M19 W=0.42 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 -200 0 0 {name=l73 lab=awake_b}
C {devices/lab_pin.sym} 4520 -230 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 4520 -200 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 4520 -170 0 1 {name=l76 lab=awake}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -80 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 -80 0 0 {name=l77 lab=awake_b}
C {devices/lab_pin.sym} 4520 -110 0 1 {name=l78 lab=awake}
C {devices/lab_pin.sym} 4520 -80 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 4520 -50 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -200 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 -200 0 0 {name=l81 lab=sleep}
C {devices/lab_pin.sym} 5020 -230 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 5020 -200 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 5020 -170 0 1 {name=l84 lab=start_p}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -80 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 -80 0 0 {name=l85 lab=sleep}
C {devices/lab_pin.sym} 5020 -110 0 1 {name=l86 lab=start}
C {devices/lab_pin.sym} 5020 -80 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 5020 -50 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -200 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5480 -200 0 0 {name=l89 lab=awake}
C {devices/lab_pin.sym} 5520 -230 0 1 {name=l90 lab=start_p}
C {devices/lab_pin.sym} 5520 -200 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 5520 -170 0 1 {name=l92 lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -80 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5480 -80 0 0 {name=l93 lab=awake}
C {devices/lab_pin.sym} 5520 -110 0 1 {name=l94 lab=start}
C {devices/lab_pin.sym} 5520 -80 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 5520 -50 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -200 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 -200 0 0 {name=l97 lab=sba}
C {devices/lab_pin.sym} 6020 -230 0 1 {name=l98 lab=vdda}
C {devices/lab_pin.sym} 6020 -200 0 1 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 6020 -170 0 1 {name=l100 lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -80 0 0 {name=M26 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 -80 0 0 {name=l101 lab=awake}
C {devices/lab_pin.sym} 6020 -110 0 1 {name=l102 lab=g1}
C {devices/lab_pin.sym} 6020 -80 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 6020 -50 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -200 0 0 {name=M27 W=0.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 -200 0 0 {name=l105 lab=ref}
C {devices/lab_pin.sym} 6520 -230 0 1 {name=l106 lab=vdda}
C {devices/lab_pin.sym} 6520 -200 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 6520 -170 0 1 {name=l108 lab=ref}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -80 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 -80 0 0 {name=l109 lab=start}
C {devices/lab_pin.sym} 6520 -110 0 1 {name=l110 lab=ref}
C {devices/lab_pin.sym} 6520 -80 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 6520 -50 0 1 {name=l112 lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} 7000 -200 0 0 {name=M29 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 -200 0 0 {name=l113 lab=start}
C {devices/lab_pin.sym} 7020 -230 0 1 {name=l114 lab=g1}
C {devices/lab_pin.sym} 7020 -200 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 7020 -170 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7000 -80 0 0 {name=M30 W=0.42 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 -80 0 0 {name=l117 lab=sb}
C {devices/lab_pin.sym} 7020 -110 0 1 {name=l118 lab=g1}
C {devices/lab_pin.sym} 7020 -80 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 7020 -50 0 1 {name=l120 lab=kick}
C {sky130_fd_pr/pfet_01v8.sym} 7500 -200 0 0 {name=M31 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7480 -200 0 0 {name=l121 lab=g1}
C {devices/lab_pin.sym} 7520 -230 0 1 {name=l122 lab=vdda}
C {devices/lab_pin.sym} 7520 -200 0 1 {name=l123 lab=vdda}
C {devices/lab_pin.sym} 7520 -170 0 1 {name=l124 lab=vvdd}
C {sky130_fd_pr/nfet_01v8.sym} 7500 -80 0 0 {name=M32 W=0.42 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7480 -80 0 0 {name=l125 lab=d1}
C {devices/lab_pin.sym} 7520 -110 0 1 {name=l126 lab=kick}
C {devices/lab_pin.sym} 7520 -80 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 7520 -50 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -200 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 -200 0 0 {name=l129 lab=sb}
C {devices/lab_pin.sym} 8020 -230 0 1 {name=l130 lab=vdda}
C {devices/lab_pin.sym} 8020 -200 0 1 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 8020 -170 0 1 {name=l132 lab=hs}
C {sky130_fd_pr/nfet_01v8.sym} 8000 -80 0 0 {name=M34 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 -80 0 0 {name=l133 lab=awake}
C {devices/lab_pin.sym} 8020 -110 0 1 {name=l134 lab=hs}
C {devices/lab_pin.sym} 8020 -80 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 8020 -50 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8500 -200 0 0 {name=M35 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8480 -200 0 0 {name=l137 lab=hs}
C {devices/lab_pin.sym} 8520 -230 0 1 {name=l138 lab=vdda}
C {devices/lab_pin.sym} 8520 -200 0 1 {name=l139 lab=vdda}
C {devices/lab_pin.sym} 8520 -170 0 1 {name=l140 lab=vvdd}
C {sky130_fd_pr/pfet_01v8.sym} 8500 -80 0 0 {name=M36 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8480 -80 0 0 {name=l141 lab=vvdd}
C {devices/lab_pin.sym} 8520 -110 0 1 {name=l142 lab=vdda}
C {devices/lab_pin.sym} 8520 -80 0 1 {name=l143 lab=vdda}
C {devices/lab_pin.sym} 8520 -50 0 1 {name=l144 lab=vvdd}
