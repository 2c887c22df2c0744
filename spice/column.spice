* solsleepram column: sixteen cells on one bitline pair with their periphery

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen_b d db sae cut sleep_b iso dout vvdd vdda vdd vss

* cells, row 0 nearest the periphery
xcell0 bl blb wl0 q0 qb0 vvdd vdda vss bitcell
xcell1 bl blb wl1 q1 qb1 vvdd vdda vss bitcell
xcell2 bl blb wl2 q2 qb2 vvdd vdda vss bitcell
xcell3 bl blb wl3 q3 qb3 vvdd vdda vss bitcell
xcell4 bl blb wl4 q4 qb4 vvdd vdda vss bitcell
xcell5 bl blb wl5 q5 qb5 vvdd vdda vss bitcell
xcell6 bl blb wl6 q6 qb6 vvdd vdda vss bitcell
xcell7 bl blb wl7 q7 qb7 vvdd vdda vss bitcell
xcell8 bl blb wl8 q8 qb8 vvdd vdda vss bitcell
xcell9 bl blb wl9 q9 qb9 vvdd vdda vss bitcell
xcell10 bl blb wl10 q10 qb10 vvdd vdda vss bitcell
xcell11 bl blb wl11 q11 qb11 vvdd vdda vss bitcell
xcell12 bl blb wl12 q12 qb12 vvdd vdda vss bitcell
xcell13 bl blb wl13 q13 qb13 vvdd vdda vss bitcell
xcell14 bl blb wl14 q14 qb14 vvdd vdda vss bitcell
xcell15 bl blb wl15 q15 qb15 vvdd vdda vss bitcell

* periphery
xpre bl blb pre_b vdda precharge
xwd bl blb d db wen_b vdd vss write_driver
xsa bl blb sae cut rd0 rd1 vdd vss sleep_b sense_amp
xout rd0 rd1 sae iso dout vdd vss dout_latch


.ends column
