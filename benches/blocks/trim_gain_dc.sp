trim_gain steps into the array reference

vsup vdd 0 {vdd}

.include $ROOT/benches/blocks/standin_units.inc

* trim code g from one swept source, bits through 1 kOhm
vg g 0 0
bb0 d0 0 v = {vdd} * (floor(v(g) + 0.5) - 2 * floor((v(g) + 0.5) / 2))
bb1 d1 0 v = {vdd} * (floor((v(g) + 0.5) / 2) - 2 * floor((v(g) + 0.5) / 4))
bb2 d2 0 v = {vdd} * (floor((v(g) + 0.5) / 4) - 2 * floor((v(g) + 0.5) / 8))
bb3 d3 0 v = {vdd} * floor((v(g) + 0.5) / 8)
r0 d0 b0 1k
r1 d1 b1 1k
r2 d2 b2 1k
r3 d3 b3 1k

* the trim's net current into aref through a 0 V source, since an extracted
* trim cell has no device names to probe
xtrim vdd 0 pbias pcas atrim b0 b1 b2 b3 trim_gain
vtrim atrim aref 0
xbias vdd 0 pbias pcas aref ng ncas array_bias

.control
set num_threads=1
save @m.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
save vtrim#branch v(g) v(aref)
dc vg 0 15 1

* pmos id counts current out of the drain
let ipmos = @m.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
let itrim = vtrim#branch
let iaref = ipmos + itrim
let step = 100 * (iaref[1,15] - iaref[0,14]) / iaref[8]
let iaref_g0_ua = iaref[0] * 1e6
let iaref_g8_ua = iaref[8] * 1e6
let iaref_g15_ua = iaref[15] * 1e6
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
echo "iaref_g0_ua = $&iaref_g0_ua"
echo "iaref_g8_ua = $&iaref_g8_ua"
echo "iaref_g15_ua = $&iaref_g15_ua"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
.endc
.end
