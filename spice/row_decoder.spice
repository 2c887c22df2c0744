* solsleepram row decoder and access control

* control gates, sized at the instance; the nand4's pull-ups on b and c (wpslow) serve edges
* that are not timed
.subckt rd_inv a y vdd vss wn=0.42 wp=0.84
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_inv

.subckt rd_nand2 a b y vdd vss wn=0.84 wp=0.84
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_nand2

.subckt rd_nand3 a b c y vdd vss wn=1.2 wp=0.84
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_nand3

.subckt rd_nand4 a b c d y vdd vss wn=1.2 wp=0.84 wpslow=0.42
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wpslow} nf=1 ad={wpslow*0.29} as={wpslow*0.29}
+ pd={2*(wpslow+0.29)} ps={2*(wpslow+0.29)}
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wpslow} nf=1 ad={wpslow*0.29} as={wpslow*0.29}
+ pd={2*(wpslow+0.29)} ps={2*(wpslow+0.29)}
xmpd y d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc n2 c n3 vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnd n3 d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_nand4

.subckt rd_nor2 a b y vdd vss wn=0.42 wp=0.84
xmpa y_p a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b y_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_nor2

* precharge driver. On wake pre_b first rests at the gate level of a diode-connected reference
* pfet fed by a sink, so the 32 precharge pfets recharge the bitlines at a mirrored current; when
* awake rises the reference lets go and the sink ramps pre_b down, and late, a slow copy of awake,
* then closes the pull-down stack as in every active cycle. Nothing draws current outside wake
.subckt rd_precharge pre_on sleep awake pre_b vdda vdd vss
xsl sleep sleep_n vdd vss rd_inv

* last stage on vdda, so that the precharge pfets are off in sleep with vdd below vdda; in active
* cycles this is the 2 um nand2 of pre_on and a level that stays high, as the access timing assumes
xmpa pre_b pre_on vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb pre_b sleep_n vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna pre_b pre_on n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb n1 late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* late: L = 0.4 um pull-up, so that the stack takes pre_b from the sink's ramp without a step in
* the bitline current
xla awake awake_n vdd vss rd_inv
xmlp late awake_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmln late awake_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake phases: hold while the reference sets pre_b, start while the sink pulls
xhold sleep awake hold vdd vss rd_nor2
xstart sleep late start vdd vss rd_nor2

* reference, 2.4 um against the 19.2 um of precharge pfets on vdda, which carry up to eight
* times its current
xmref ref ref vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* switch, 1 um: pre_b settles a little below the reference, which the bitlines' recovery at ss
* needs; off in active cycles, where its drain is all that pre_b sees of it
xmsw ref hold pre_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink, L = 1 um: 34 uA at ss, 0 C and 53 uA at tt, 0 C through the reference. The sink and the
* kick sit on pre_b: below the stack's first nfet they gave 0.17 mA more in-rush at tt, 0 C
xmsink pre_b start vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* kick: for five inverter delays 1.5 um take pre_b from vdda to about the reference level, which
* the sink alone would take about 1 ns to reach. The device that is off in active cycles sits on
* pre_b: the other way round, with a 2 um switch, pre_b carried the on device's channel, 12 uW
* more at tt
xk1 sleep_n k1 vdd vss rd_inv
xk2 k1 k2 vdd vss rd_inv
xk3 k2 k3 vdd vss rd_inv
xk4 k3 k4 vdd vss rd_inv
xk5 k4 k5 vdd vss rd_inv
xmka pre_b k5 kick vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmkb kick sleep_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends rd_precharge

.subckt row_decoder clk a0 a0b a1 a1b a2 a2b a3 a3b en we web rdy sleep iso
+ lclk lclkb pre_b wen_b sae cut sleep_b awake
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vdd vss

* clock buffer
xck1 clk clkb1 vdd vss rd_inv wn=0.84 wp=1.68
xck2 clkb1 ck vdd vss rd_inv wn=2 wp=4
* estimate: clock spine in the decoder, not drawn
cckw ck vss 20f

* latch clock, opens the input latches only after wordlines and drivers are off
xld1 ck ld1 vdd vss rd_inv wn=0.42 wp=0.84
xld2 ld1 ld2 vdd vss rd_inv wn=0.42 wp=0.84
xld3 ld2 ld3 vdd vss rd_inv wn=0.42 wp=0.84
xld4 ld3 ld4 vdd vss rd_inv wn=0.42 wp=0.84
xld5 ld4 ckd_b vdd vss rd_inv wn=0.42 wp=0.84
xlclk clkb1 ckd_b lclk vdd vss rd_nand2 wn=2 wp=2
xlclkb lclk lclkb vdd vss rd_inv wn=1.5 wp=3
* estimates: latch clock spines along the input latches, not drawn
clclkw lclk vss 20f
clclkbw lclkb vss 20f

* sleep
xsl sleep sleep_b vdd vss rd_inv wn=0.84 wp=1.68

* access qualifiers, steady while the latches are closed
xacc1 en rdy acc_b vdd vss rd_nand2
xacc2 acc_b acc vdd vss rd_inv
xrd1 acc web rdacc_b vdd vss rd_nand2
xrd2 rdacc_b rdacc vdd vss rd_inv
xwr1 acc we wracc_b vdd vss rd_nand2
xwr2 wracc_b wracc vdd vss rd_inv

* sense enable: chain delay from the clock, reads only, ends at the falling edge
xchain ck ckd2 vdd vss delay_chain
xsae1 ckd2 ck rdacc sae_b vdd vss rd_nand3 wn=1.5 wp=1.5
xsae2 sae_b sae vdd vss rd_inv wn=3 wp=6
* estimate: 5 fF for the undrawn run from the decoder to the first column; the run across
* the array is drawn in the columns and comes with their extraction
csaew sae vss 5f

* bitline pass cut at sense, through a write and in sleep
* a write needs the cut, or its sense nodes follow the driven bitline down and leave the sense
* outputs' inverters near mid-rail. The keeper holds the cut from a read's sae until the
* precharge is back on, and a latched write holds it from then on, so a write after a read
* costs no second swing. The keeper is off while isolated, so the cut falls at wake with sleep
xkeep cut pre_b iso_b keep_b vdd vss rd_nand3 wn=0.42 wp=0.42
xcut sae_b keep_b sleep_b wracc_b cut vdd vss rd_nand4 wn=2 wp=3 wpslow=0.42
* estimate: 5 fF for the undrawn run from the decoder to the first column; the run across
* the array is drawn in the columns and comes with their extraction
ccutw cut vss 5f

* wordline enable, ends at sae for reads; a write's wordline waits for its driver (wen_b
* low), so the cell does not discharge the bitline that stays high before the driver acts
xwgo rdacc_b wen_b wgo vdd vss rd_nand2
xwle1 ck wgo sae_b wlen_b vdd vss rd_nand3 wn=1.5 wp=1.5
xwle2 wlen_b wlen vdd vss rd_inv wn=2 wp=4

* write enable, high phase of a write once the precharge is off; pre_b low forces it off
xwen1 ck wracc pre_b wen_x vdd vss rd_nand3 wn=1.5 wp=1.5
xwen2 wen_x wen vdd vss rd_inv wn=1 wp=2
xwen3 wen wen_b vdd vss rd_inv wn=3 wp=6
* estimate: 5 fF for the undrawn run from the decoder to the first column; the run across
* the array is drawn in the columns and comes with their extraction
cwenw wen_b vss 5f

* precharge, on while the latches are open and through the whole wake state, never in sleep;
* in wake no access is accepted, so the bitlines recharge from E0 instead of its falling edge
xiso iso iso_b vdd vss rd_inv
xpor lclk iso_b pre_on vdd vss rd_nand2 wn=1.5 wp=1.5
xpre pre_on sleep awake pre_b vdda vdd vss rd_precharge
* estimate: 5 fF for the undrawn run from the decoder to the first column; the run across
* the array is drawn in the columns and comes with their extraction
cprew pre_b vss 5f

* read end: wloff rises with sae from the same sae_b, opens the wordline drivers' shared header
* and pulls the selected wordline down; a write's wordline still ends with wlen
* 8 um pull-up: wloff carries the 12 um header gate, sixteen 1 um pull-downs and its spine
* estimate, and at 4 um the read wordline ran on long enough to double the read swing at ss
xoff sae_b wloff vdd vss rd_inv wn=0.42 wp=8
* 12 um, because only the selected row's driver draws through it
xmwlhead wlvdd wloff vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* estimates: wloff and wlvdd spines along the sixteen wordline drivers, not drawn
cwloffw wloff vss 20f
cwlvddw wlvdd vss 20f

* predecode and wordline drivers
xpdlo a0 a0b a1 a1b plo0 plo1 plo2 plo3 vdd vss predecoder
xpdhi a2 a2b a3 a3b phi0 phi1 phi2 phi3 vdd vss predecoder
xwl0 plo0 phi0 wlen wl0 vdd vss wloff wlvdd wl_driver
xwl1 plo1 phi0 wlen wl1 vdd vss wloff wlvdd wl_driver
xwl2 plo2 phi0 wlen wl2 vdd vss wloff wlvdd wl_driver
xwl3 plo3 phi0 wlen wl3 vdd vss wloff wlvdd wl_driver
xwl4 plo0 phi1 wlen wl4 vdd vss wloff wlvdd wl_driver
xwl5 plo1 phi1 wlen wl5 vdd vss wloff wlvdd wl_driver
xwl6 plo2 phi1 wlen wl6 vdd vss wloff wlvdd wl_driver
xwl7 plo3 phi1 wlen wl7 vdd vss wloff wlvdd wl_driver
xwl8 plo0 phi2 wlen wl8 vdd vss wloff wlvdd wl_driver
xwl9 plo1 phi2 wlen wl9 vdd vss wloff wlvdd wl_driver
xwl10 plo2 phi2 wlen wl10 vdd vss wloff wlvdd wl_driver
xwl11 plo3 phi2 wlen wl11 vdd vss wloff wlvdd wl_driver
xwl12 plo0 phi3 wlen wl12 vdd vss wloff wlvdd wl_driver
xwl13 plo1 phi3 wlen wl13 vdd vss wloff wlvdd wl_driver
xwl14 plo2 phi3 wlen wl14 vdd vss wloff wlvdd wl_driver
xwl15 plo3 phi3 wlen wl15 vdd vss wloff wlvdd wl_driver

.ends row_decoder
