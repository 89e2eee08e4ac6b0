array_bias operating point with the gain trim at code 8

vsup vdd 0 {vdd}

.include $ROOT/benches/blocks/standin_units.inc

* trim_gain at the neutral code 8, pins through 1 kOhm
rg0 b0 0 1k
rg1 b1 0 1k
rg2 b2 0 1k
rg3 b3 vdd 1k
xtrim vdd 0 pbias pcas atrim b0 b1 b2 b3 trim_gain
vtrim atrim aref 0

xdut vdd 0 pbias pcas aref ng ncas array_bias

* one array unit switched on into sum
rton on vdd 1k
rtoff off 0 1k
vsm sum 0 {vsum}
xunit vdd 0 sum ng ncas on off dac_unit

.control
set num_threads=1
op

* pmos id counts current out of the drain
let ipmos = @m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
let itrim = i(vtrim)
let iaref_ua = (ipmos + itrim) * 1e6
let iu_na = -i(vsm) * 1e9

* vds minus vdsat of the reference and unit sinks and cascodes
let h1 = v(xdut.ns1) - v(xdut.nb1) - @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let h2 = v(aref) - v(xdut.ns1) - @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let h3 = v(xunit.src) - v(xunit.mid) - @m.xunit.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let h4 = v(xunit.tail) - v(xunit.src) - @m.xunit.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_mv = 1000 * min(min(h1, h2), min(h3, h4))
let ng = v(ng)
let ncas = v(ncas)
echo "iaref_ua = $&iaref_ua"
echo "ng = $&ng"
echo "ncas = $&ncas"
echo "iu_na = $&iu_na"
echo "headroom_mv = $&headroom_mv"
.endc
.end
