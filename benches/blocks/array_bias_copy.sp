array_bias unit copy ratio at gain code 8

vsup vdd 0 {vdd}
.include $ROOT/benches/reference.inc
vref vref_src 0 {vref}
rref vref_src vref {tap_resistance}
cref vref 0 {tap_capacitance}
xbias vdd 0 vref pbias pcas bias_gen

* trim_gain at the neutral code 8, pins through 1 kOhm
rg0 b0 0 1k
rg1 b1 0 1k
rg2 b2 0 1k
rg3 b3 vdd 1k
xtrim vdd 0 pbias pcas atrim b0 b1 b2 b3 trim_gain
vtrim atrim aref 0

vcell vdd cvdd 0
xdut cvdd 0 pbias pcas aref ng ncas array_bias

* one array unit, drawn and extracted as the reference's fingers are, switched on into sum
rton on vdd 1k
rtoff off 0 1k
vsm sum 0 {vsum}
xu vdd 0 sum ng ncas on off dac_unit

* The ninth pmos unit's current is taken from a copy of the ncas replica held at
* the cell's ncas. Its devices carry the extracted fingers' parameters (Magic
* writes no nrd or nrs), since those alone move the replica's current by 0.14 %.
erep rd 0 ncas 0 1
vrep rd rdrain 0
xrep2 rdrain rdrain rs 0 sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 pd=1.58 as=0.145 ps=1.58 m=13
xrep1 rs rdrain 0 0 sky130_fd_pr__nfet_01v8 l=6 w=0.5 ad=0.145 pd=1.58 as=0.145 ps=1.58

* copies of the reference's upper sink half and cascode at the cell's node voltages, for their vdsat
esd sd 0 xdut.ns1 0 1
esg sg 0 ng 0 1
ess ss 0 xdut.nb1 0 1
xsink sd sg ss 0 sky130_fd_pr__nfet_01v8 l=20 w=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
ecd cd 0 aref 0 1
ecg cg 0 ncas 0 1
xcasc cd cg sd 0 sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 pd=1.58 as=0.145 ps=1.58

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9 abstol=1e-15
op
let irep = i(vrep)
let iaref = i(vcell) - irep + i(vtrim)
let iu = -i(vsm)
let copy_ppm = 1e6 * (102 * iu / iaref - 1)
let iaref_ua = iaref * 1e6
let iu_na = iu * 1e9
let dv_mv = 1000 * (v(xu.tail) - v(aref))
let h1 = v(xdut.ns1) - v(xdut.nb1) - @m.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let h2 = v(aref) - v(xdut.ns1) - @m.xcasc.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_mv = 1000 * min(h1, h2)
echo "iaref_ua = $&iaref_ua"
echo "iu_na = $&iu_na"
echo "copy_ppm = $&copy_ppm"
echo "dv_mv = $&dv_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
