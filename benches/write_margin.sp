solsleepram write margin: bl level at which one selected cell storing 1 flips, blb at vdda

* cell selected, array rail at vdda as in active mode
xcell bl blb wl q qb vdda vdda 0 bitcell
vdda vdda 0 {vdda}
vwl wl 0 {vdd}
vbl bl 0 {vdda}
vblb blb 0 {vdda}
vsupply supply 0 {vdd}

* starting data: q holds 1
.nodeset v(q)={vdda} v(qb)=0

.control
set num_threads=1
save v(bl) v(q) v(qb) v(supply)

* bl from vdda down to 0, each point solved from the one before, so the cell keeps its
* data until the loop can no longer hold it
op
let top = v(bl)
set top = $&top
dc vbl $top 0 -0.001
if v(q)[0] lt v(qb)[0]
  echo "the cell does not hold 1 with the wordline on: no trip stands"
  quit 1
end
let last = length(v(bl)) - 1
let write_errors = v(q)[last] gt v(qb)[last]
echo "write_errors = $&write_errors"
let cell_split = v(q) - v(qb)
let trip = -1
meas dc trip find v(bl) when cell_split=0 cross=1
if trip lt 0
  echo "the cell did not flip down to bl at 0: no trip stands"
  quit 1
end
let trip_mv = 1e3 * trip
echo "trip_mv = $&trip_mv"
.endc
.end
