* solsleepram: 16 x 16 6T SRAM macro with a clamped retention rail
* the configuration's [spice] include supplies sleep_sequencer (build/cells/sleep_sequencer.spice) and its cells

.include row_decoder.spice
.include column.spice

.subckt solsleepram clk en we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ sleep_req rst_n ready vdda vdd vss

* sleep sequencer: its synthesised sky130_fd_sc_hd cells at transistor level; rst_n low
* resets it to sleep (sleep and iso high, ready low)
xseq clk rst_n sleep_req seq_sleep seq_iso seq_ready vdd vss sleep_sequencer

* sequencer output buffers
xsb1 seq_sleep sleep_n vdd vss rd_inv
xsb2 sleep_n sleep vdd vss rd_inv wn=1 wp=2
xib1 seq_iso iso_n vdd vss rd_inv
xib2 iso_n iso vdd vss rd_inv wn=1 wp=2
xrb1 seq_ready ready_n vdd vss rd_inv
xrb2 ready_n ready_i vdd vss rd_inv
xrb3 ready_i ready_o vdd vss rd_inv wn=0.84 wp=1.68
xrb4 ready_o ready vdd vss rd_inv wn=1 wp=2

* input latches, transparent while lclk is low
xlen en en_l en_lb lclk lclkb vdd vss latch
xlwe we we_l we_lb lclk lclkb vdd vss latch
xlrdy ready_i rdy_l rdy_lb lclk lclkb vdd vss latch
xla0 addr0 a0 a0b lclk lclkb vdd vss latch
xla1 addr1 a1 a1b lclk lclkb vdd vss latch
xla2 addr2 a2 a2b lclk lclkb vdd vss latch
xla3 addr3 a3 a3b lclk lclkb vdd vss latch
xld0 din0 d0 db0 lclk lclkb vdd vss latch
xld1 din1 d1 db1 lclk lclkb vdd vss latch
xld2 din2 d2 db2 lclk lclkb vdd vss latch
xld3 din3 d3 db3 lclk lclkb vdd vss latch
xld4 din4 d4 db4 lclk lclkb vdd vss latch
xld5 din5 d5 db5 lclk lclkb vdd vss latch
xld6 din6 d6 db6 lclk lclkb vdd vss latch
xld7 din7 d7 db7 lclk lclkb vdd vss latch
xld8 din8 d8 db8 lclk lclkb vdd vss latch
xld9 din9 d9 db9 lclk lclkb vdd vss latch
xld10 din10 d10 db10 lclk lclkb vdd vss latch
xld11 din11 d11 db11 lclk lclkb vdd vss latch
xld12 din12 d12 db12 lclk lclkb vdd vss latch
xld13 din13 d13 db13 lclk lclkb vdd vss latch
xld14 din14 d14 db14 lclk lclkb vdd vss latch
xld15 din15 d15 db15 lclk lclkb vdd vss latch

* decoder and control
xrow clk a0 a0b a1 a1b a2 a2b a3 a3b en_l we_l we_lb rdy_l sleep iso
+ lclk lclkb pre_b wen_b sae cut sleep_b awake
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vdd vss row_decoder

* estimates: 2 fF for the undrawn stub from each wordline driver to the first column; the
* wordline across the array is drawn in the columns and comes with their extraction
cwl0 wl0 vss 2f
cwl1 wl1 vss 2f
cwl2 wl2 vss 2f
cwl3 wl3 vss 2f
cwl4 wl4 vss 2f
cwl5 wl5 vss 2f
cwl6 wl6 vss 2f
cwl7 wl7 vss 2f
cwl8 wl8 vss 2f
cwl9 wl9 vss 2f
cwl10 wl10 vss 2f
cwl11 wl11 vss 2f
cwl12 wl12 vss 2f
cwl13 wl13 vss 2f
cwl14 wl14 vss 2f
cwl15 wl15 vss 2f

* array
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d0 db0 sae cut sleep_b iso dout0 vvdd vdda vdd vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d1 db1 sae cut sleep_b iso dout1 vvdd vdda vdd vss column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d2 db2 sae cut sleep_b iso dout2 vvdd vdda vdd vss column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d3 db3 sae cut sleep_b iso dout3 vvdd vdda vdd vss column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d4 db4 sae cut sleep_b iso dout4 vvdd vdda vdd vss column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d5 db5 sae cut sleep_b iso dout5 vvdd vdda vdd vss column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d6 db6 sae cut sleep_b iso dout6 vvdd vdda vdd vss column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d7 db7 sae cut sleep_b iso dout7 vvdd vdda vdd vss column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d8 db8 sae cut sleep_b iso dout8 vvdd vdda vdd vss column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d9 db9 sae cut sleep_b iso dout9 vvdd vdda vdd vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d10 db10 sae cut sleep_b iso dout10 vvdd vdda vdd vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d11 db11 sae cut sleep_b iso dout11 vvdd vdda vdd vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d12 db12 sae cut sleep_b iso dout12 vvdd vdda vdd vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d13 db13 sae cut sleep_b iso dout13 vvdd vdda vdd vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d14 db14 sae cut sleep_b iso dout14 vvdd vdda vdd vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d15 db15 sae cut sleep_b iso dout15 vvdd vdda vdd vss column

* retention rail
xhdr sleep vvdd vdda vdd vss awake header
* estimate: 5 fF for the undrawn run from the header to the first column; the rail across the
* array is drawn in the columns and comes with their extraction
cvvddw vvdd vss 5f

.ends solsleepram
