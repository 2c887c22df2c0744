solsleepram sense offset: one column with the row decoder's sense-enable chain, bitline split at sae against the sense amplifier's offset

.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/column.spice

* supplies, the next stage on a third
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
vsupply supply 0 {vdd}

* decoder and one column, array rail at vdda and the wake level high as in active mode
xrow clk a0 a0b a1 a1b a2 a2b a3 a3b en we web rdy sleep iso
+ lclk lclkb pre_b wen_b sae cut sleep_b vdda
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vdd 0 row_decoder
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d db sae cut sleep_b iso dout vdda vdda vdd 0 column

* word 0 of the other 15 columns on the wordline, their bitlines at the precharge level: the
* access devices of the 15 cells as the fingers of one device, one on the 0 nodes with the
* pull-downs that hold them, one on the 1 nodes
xwordpass0 vdda wl0 word0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xwordhold0 word0 vdda 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64
xwordpass1 vdda wl0 vdda 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
* wordline wire of the other 15 columns, 1.39 fF each from the column's capacitance
* extraction, and the 2 fF stub from the driver as in the macro
cwl0 wl0 0 22.9f

* the other 15 columns' periphery on the shared controls, each leaf transistor type as the
* fingers of one device with its source and drain at the rail it rests at: sense tail and
* output latch on sae, sense pass on cut, precharge on pre_b, write driver on wen_b
xsaetail 0 sae 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64
xsaelatchn 0 sae 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=25.2 nf=30 ad=3.654 as=3.898 pd=33.9 ps=36.16
xsaelatchp vdd sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12.6 nf=30 ad=1.827 as=1.949 pd=21.3 ps=22.72
xcutpass vdda cut vdda vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28
xprecharge vdda pre_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=30 ad=2.61 as=2.784 pd=26.7 ps=28.48
xprequal vdda pre_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=15 ad=1.16 as=1.16 pd=12.64 ps=12.64
xwenp vdd wen_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28
xwenn 0 wen_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=30 ad=1.827 as=1.949 pd=21.3 ps=22.72

* the wire of the shared controls across the other 15 columns, from the column's capacitance
* extraction: sae 1.97 fF, cut 1.44 fF, pre_b 1.24 fF and wen_b 1.84 fF a column
csaewires sae 0 29.6f
ccutwires cut 0 21.6f
cprewires pre_b 0 18.6f
cwenwires wen_b 0 27.5f

* clocks of the 23 input latches
xlclkn 0 lclk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=9.66 nf=23 ad=1.462 as=1.462 pd=17.04 ps=17.04
xlclkp vdd lclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9.66 nf=23 ad=1.462 as=1.462 pd=17.04 ps=17.04
xlclkbn 0 lclkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=9.66 nf=23 ad=1.462 as=1.462 pd=17.04 ps=17.04
xlclkbp vdd lclkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9.66 nf=23 ad=1.462 as=1.462 pd=17.04 ps=17.04

* next stage on dout: a minimum inverter and 10 fF of wire
xnextp doutb dout supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnextn doutb dout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cdout dout 0 10f

* starting data: word 0 holds 1, so that the first write flips it; the others alternate
.ic v(xcol.qb0)=0
.nodeset v(xcol.q0)={vdda}
.ic v(xcol.q1)=0 v(xcol.qb2)=0 v(xcol.q3)=0 v(xcol.qb4)=0 v(xcol.q5)=0 v(xcol.qb6)=0 v(xcol.q7)=0
.ic v(xcol.qb8)=0 v(xcol.q9)=0 v(xcol.qb10)=0 v(xcol.q11)=0 v(xcol.qb12)=0 v(xcol.q13)=0
.ic v(xcol.qb14)=0 v(xcol.q15)=0

* latched inputs: edge e0 at 1 ns is the offset trial (both a0 lines low, so no wordline),
* then write 0, read, write 1, read at 6, 11, 16 and 21 ns; inputs move 0.5 ns after each
* falling edge, where the input latches would pass them
vclk clk_s 0 pwl(0 0 0.95n 0 1.05n {vdd} 3.45n {vdd} 3.55n 0 5.95n 0 6.05n {vdd} 8.45n {vdd}
+ 8.55n 0 10.95n 0 11.05n {vdd} 13.45n {vdd} 13.55n 0 15.95n 0 16.05n {vdd} 18.45n {vdd} 18.55n 0
+ 20.95n 0 21.05n {vdd} 23.45n {vdd} 23.55n 0)
rclk clk_s clk 50
va0 a0_s 0 0
ra0 a0_s a0 500
va0b a0b_s 0 pwl(0 0 3.95n 0 4.05n {vdd})
ra0b a0b_s a0b 500
va1 a1_s 0 0
ra1 a1_s a1 500
va1b a1b_s 0 {vdd}
ra1b a1b_s a1b 500
va2 a2_s 0 0
ra2 a2_s a2 500
va2b a2b_s 0 {vdd}
ra2b a2b_s a2b 500
va3 a3_s 0 0
ra3 a3_s a3 500
va3b a3b_s 0 {vdd}
ra3b a3b_s a3b 500
ven en_s 0 {vdd}
ren en_s en 500
vwe we_s 0 pwl(0 0 3.95n 0 4.05n {vdd} 8.95n {vdd} 9.05n 0 13.95n 0 14.05n {vdd} 18.95n {vdd}
+ 19.05n 0)
rwe we_s we 500
vweb web_s 0 pwl(0 {vdd} 3.95n {vdd} 4.05n 0 8.95n 0 9.05n {vdd} 13.95n {vdd} 14.05n 0 18.95n 0
+ 19.05n {vdd})
rweb web_s web 500
vrdy rdy_s 0 {vdd}
rrdy rdy_s rdy 500
vsleep sleep_s 0 0
rsleep sleep_s sleep 500
viso iso_s 0 0
riso iso_s iso 500
vd d_s 0 pwl(0 0 13.95n 0 14.05n {vdd})
rd d_s d 500
vdb db_s 0 pwl(0 {vdd} 13.95n {vdd} 14.05n 0)
rdb db_s db 500

* trial read current: while the wordline enable is high in e0, a bench sink on one bitline
* stands for a cell's current. The read run sinks from blb, so that dout holds 1 before the
* first read; each offset trial sets the two gains
vtrial trial 0 pwl(0 1 3.9n 1 4n 0)
benable enable 0 v = v(xrow.wlen) * v(trial)
gsinkbl xcol.bl 0 enable 0 0
gsinkblb xcol.blb 0 enable 0 2u

.control
set num_threads=1
save v(clk) v(sae) v(dout) v(supply) v(xcol.bl) v(xcol.blb) v(xcol.rd0) v(xcol.rd1) v(xcol.xsa_sl) v(xcol.xsa_sr)

* write and read both polarities
tran 10p 24.5n 0 20p
let supply = v(supply)[0]
let half = 0.5 * supply
let bitline_split = v(xcol.bl) - v(xcol.blb)
let split_trial = -1
let t_clk0 = -1
let t_sae0 = -1
let split_read0 = -1
let t_clk1 = -1
let t_sae1 = -1
let split_read1 = -1
let dout0 = -1
let dout1 = -1
meas tran split_trial find bitline_split when v(sae)=$&half rise=1
meas tran t_clk0 when v(clk)=$&half rise=1 td=10n
meas tran t_sae0 when v(sae)=$&half rise=1 td=10n
meas tran split_read0 find bitline_split when v(sae)=$&half rise=1 td=10n
meas tran t_clk1 when v(clk)=$&half rise=1 td=20n
meas tran t_sae1 when v(sae)=$&half rise=1 td=20n
meas tran split_read1 find bitline_split when v(sae)=$&half rise=1 td=20n
meas tran dout0 find v(dout) at=15.9n
meas tran dout1 find v(dout) at=24.4n
let measured = (split_trial ne -1) * (t_sae0 gt 0) * (split_read0 ne -1) * (t_sae1 gt 0)
let measured = measured * (split_read1 ne -1) * (dout0 gt -1) * (dout1 gt -1)
if measured = 0
  echo "sae or dout did not cross in the read run: no figure stands"
  quit 1
end
let read_errors = (dout0 gt half) + (dout1 lt half)
let split0_mv = -1e3 * split_read0
let split1_mv = 1e3 * split_read1
let split_mv = split0_mv
if split1_mv lt split_mv
  let split_mv = split1_mv
end
let sae_ns = 1e9 * (t_sae0 - t_clk0)
if 1e9 * (t_sae1 - t_clk1) gt sae_ns
  let sae_ns = 1e9 * (t_sae1 - t_clk1)
end
echo "read_errors = $&read_errors"
echo "sae_ns = $&sae_ns"
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"
echo "split_mv = $&split_mv"

* offset search
* each trial reruns e0 alone with its sink gains, and the sense latch's sign at the falling
* clock edge is its read. The read run's e0 gives the split per unit of gain. Trials start
* at 0 and step out to 32 and 128 mV until the read flips. Inside the bracket the next trial
* is where the latch differential falls to zero on the line through the two ends (regula
* falsi; an end kept twice in a row has its differential halved), until two trials of
* opposite read lie within 1 mV of split
let volts_per_gain = split_trial / @gsinkblb[gain]
set volts_per_gain = $&volts_per_gain
set split_mv = $&split_mv
set half = $&half
let saturated = 0.7 * supply
set saturated = $&saturated

* the differential is read at four delays after sae. The line is drawn at the latest delay at
* which both ends have their reads' signs and neither has passed 70% of the supply, or else
* at the earliest with the reads' signs: the latch's zero settles onto the read only about
* 0.5 ns after sae at ss, 0 C, while at ff a trial a few mV from the offset is saturated by
* then. The search state lives in the constants plot, which outlasts each trial's
setplot const
compose latch_delays values 0.15e-9 0.3e-9 0.5e-9 0.8e-9
let low_latch = 0 * latch_delays - 1
let high_latch = 0 * latch_delays + 1
* a bracket end of 1 V stands for one not found yet
set low = -1
set high = 1
set low_split = -1
set high_split = 1
set moved = 0
set target = 0
set count = 0
repeat 14
  let count = $count + 1
  set count = $&count
  let gain = $target / $volts_per_gain
  if gain lt 0
    let gain = -gain
    alter gsinkbl gain = $&gain
    alter gsinkblb gain = 0
  else
    alter gsinkbl gain = 0
    alter gsinkblb gain = $&gain
  end
  tran 10p 3.5n 0 50p
  let bitline_split = v(xcol.bl) - v(xcol.blb)
  let latch = v(xcol.xsa_sl) - v(xcol.xsa_sr)
  * a failed meas would leave the last trial's value in place
  let split_trial = -1
  let t_sae = -1
  meas tran split_trial find bitline_split when v(sae)=$half rise=1
  meas tran t_sae when v(sae)=$half rise=1
  if (split_trial eq -1) + (t_sae lt 0)
    echo "sae did not cross in offset trial $count: no offset stands"
    quit 1
  end
  let latch_trial = 0 * latch_delays
  foreach k 0 1 2 3
    let t_latch = t_sae + latch_delays[$k]
    let latch_at = 10
    meas tran latch_at find latch at=$&t_latch
    if latch_at eq 10
      echo "the latch was not found after sae in offset trial $count: no offset stands"
      quit 1
    end
    let latch_trial[$k] = latch_at
  end
  let last = length(time) - 1
  let reads_one = v(xcol.rd1)[last] gt v(xcol.rd0)[last]
  let split_trial_mv = 1e3 * split_trial
  let latch_trial_mv = 1e3 * latch_trial
  echo "trial $count: split $&split_trial_mv mV, latch $&latch_trial_mv mV, reads $&reads_one"

  if reads_one
    if $moved = 1
      let low_latch = low_latch / 2
    end
    set high = $target
    set high_split = $&split_trial
    let high_latch = latch_trial
    set moved = 1
  else
    if $moved = -1
      let high_latch = high_latch / 2
    end
    set low = $target
    set low_split = $&split_trial
    let low_latch = latch_trial
    set moved = -1
  end
  destroy
  if $high_split - $low_split lt 0.00101
    break
  end

  * regula falsi at the chosen delay; where no delay has the reads' signs, which happens
  * next to the offset, the ends are taken as just on their reads' sides
  let signed = (low_latch lt 0) * (high_latch gt 0)
  let usable = signed * (abs(low_latch) lt $saturated) * (abs(high_latch) lt $saturated)
  let choice = 3
  foreach k 3 2 1 0
    if signed[$k]
      let choice = $k
    end
  end
  foreach k 0 1 2 3
    if usable[$k]
      let choice = $k
    end
  end
  set choice = $&choice
  let low_at = low_latch[$choice]
  let high_at = high_latch[$choice]
  if low_at ge 0
    let low_at = -1e-6
  end
  if high_at le 0
    let high_at = 1e-6
  end
  let next = ($low * high_at - $high * low_at) / (high_at - low_at)
  * keep the next trial 0.4 mV inside the bracket, so that an end whose differential sits next
  * to zero cannot hold the search in place
  let room = ($high - $low) / 4
  if room gt 0.0004
    let room = 0.0004
  end
  if next lt $low + room
    let next = $low + room
  end
  if next gt $high - room
    let next = $high - room
  end

  * step out until the read flips
  if $low lt -0.5
    let next = -0.032
    if $high ne 0
      let next = 4 * $high
    end
  end
  if $high gt 0.5
    let next = 0.032
    if $low ne 0
      let next = 4 * $low
    end
  end
  if abs(next) gt 0.2561
    echo "the read does not flip within +-256 mV: no offset stands"
    quit 1
  end
  set target = $&next
end
if $high_split - $low_split gt 0.00101
  echo "the search ran out of trials: no offset stands"
  quit 1
end
let offset_mv = 1e3 * ($low_split + $high_split) / 2
let margin_mv = $split_mv - abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
