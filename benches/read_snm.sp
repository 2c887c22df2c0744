solsleepram read static noise margin of one cell

* cell selected, both bitlines held at the precharge level
xcell bl blb wl q qb vvdd vdda 0 bitcell
vdda vdda 0 {vdda}
vvvdd vvdd 0 {vdda}
vwl wl 0 {vdd}
vbl bl 0 {vdda}
vblb blb 0 {vdda}
vsupply supply 0 {vdd}

* loop break: one storage node at a time is forced through a low resistance
vforceq forceq 0 0
rforceq forceq q 1e12
vforceqb forceqb 0 0
rforceqb forceqb qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(supply)
set top = $&top

alter rforceq = 1e-3
dc vforceq 0 $top 0.005
wrdata vtc_right.txt v(qb)

alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $top 0.005
wrdata vtc_left.txt v(q)
.endc
.end
