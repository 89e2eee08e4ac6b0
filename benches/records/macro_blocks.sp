barrel-trim block figures of one part, read in the whole macro at two codes
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/barrel_trim.spice

.option klu

vsupply vdd 0 {vdd}
vground vss 0 0

* reference taps
.include $ROOT/benches/reference.inc
vreference vref_tap 0 {vref}
rreference vref_tap vref {tap_resistance}
creference vref 0 {tap_capacitance}
vsumlevel vsum_tap 0 {vsum}
rsumlevel vsum_tap vsum {tap_resistance}
csumlevel vsum 0 {tap_capacitance}

* code pins from 0 or 1 sources through 1 kOhm, trim codes held at 8
vcode0 sc0 0 0
bc0 c0 0 v = v(vdd) * v(sc0)
vcode1 sc1 0 0
bc1 c1 0 v = v(vdd) * v(sc1)
vcode2 sc2 0 0
bc2 c2 0 v = v(vdd) * v(sc2)
vcode3 sc3 0 0
bc3 c3 0 v = v(vdd) * v(sc3)
vcode4 sc4 0 0
bc4 c4 0 v = v(vdd) * v(sc4)
vcode5 sc5 0 0
bc5 c5 0 v = v(vdd) * v(sc5)
vcode6 sc6 0 0
bc6 c6 0 v = v(vdd) * v(sc6)
vcode7 sc7 0 0
bc7 c7 0 v = v(vdd) * v(sc7)
rcode0 c0 code0 1k
rcode1 c1 code1 1k
rcode2 c2 code2 1k
rcode3 c3 code3 1k
rcode4 c4 code4 1k
rcode5 c5 code5 1k
rcode6 c6 code6 1k
rcode7 c7 code7 1k
roffset0 vss trim_offset0 1k
roffset1 vss trim_offset1 1k
roffset2 vss trim_offset2 1k
roffset3 vdd trim_offset3 1k
rgain0 vss trim_gain0 1k
rgain1 vss trim_gain1 1k
rgain2 vss trim_gain2 1k
rgain3 vdd trim_gain3 1k

* the macro is the only instance with kit devices, so a seed draws the same
* mismatch here as in the tester's deck
xdut vdd vss vref vsum code0 code1 code2 code3 code4 code5 code6 code7
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_gain0 trim_gain1 trim_gain2 trim_gain3 out barrel_trim
rload out vss 10k
cload out vss 10p

.control
set num_threads=1
save out vref vsum xdut.sum xdut.xbias.fb

* code 0
op
let out0 = v(out)
let sum0 = v(xdut.sum)
let fb = v(xdut.xbias.fb)
let iref = 0
let unit = 0
while unit < 10
  set name = "$&unit"
  let iref = iref + abs(@m.xdut.xbias.xmc{$name}.msky130_fd_pr__pfet_01v8_lvt[id])
  let unit = unit + 1
end

* every bit, each one instance of its units
let bits = vector(8) * 0
foreach rank 0 1 2 3 4 5 6 7
  let bits[$rank] = @m.xdut.xarray.xu{$rank}.xm1.msky130_fd_pr__nfet_01v8[id]
end

* trim DAC bits, each source flowing to sum or to its dump
let offset_bits = vector(4)
let gain_bits = vector(4)
foreach rank 0 1 2 3
  let offset_bits[$rank] = abs(@m.xdut.xoffset.xmc{$rank}.msky130_fd_pr__pfet_01v8_lvt[id])
  let gain_bits[$rank] = abs(@m.xdut.xgain.xms{$rank}.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xgain.xmd{$rank}.msky130_fd_pr__pfet_01v8_lvt[id])
end
let copy = abs(@m.xdut.xarray.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id])
let aref = copy + gain_bits[3] - abs(@m.xdut.xgain.xmn10.msky130_fd_pr__nfet_01v8[id])

* code 255
foreach rank 0 1 2 3 4 5 6 7
  alter vcode{$rank} dc=1
end
op
let reading = v(out)
set out255 = "$&reading"
let reading = v(xdut.sum)
set sum255 = "$&reading"
setplot op1
let out255 = $out255
let sum255 = $sum255

* figures in units of vref / rb, as the model takes them
let rb = fb / iref
let scale_unit = v(vref) / rb
* A bit of 2^k units spreads by a unit's sigma over sqrt(2^k), so each bit's
* squared deviation times 2^k estimates a unit's variance, with seven degrees
* of freedom over the eight bits.
let weights = vector(8)
foreach rank 0 1 2 3 4 5 6 7
  let weights[$rank] = 2 ^ $rank
end
let unit_mean = mean(bits) * 8 / 255
let rf = ((out255 - sum255) - (out0 - sum0)) / (unit_mean * 255)
let source = (sum0 - out0) / rf
let rf_rb = rf / rb
let vos_mv = (sum0 - v(vsum)) * 1e3
let bias_error_mv = (fb - v(vref)) * 1e3
let array_weights = bits / scale_unit
let source_weight = source / scale_unit
let offset_weights = offset_bits / scale_unit
let gain_weights = gain_bits / aref
let unit_mean_na = unit_mean * 1e9
let unit_sigma_pct = sqrt(mean(weights * (bits / (weights * unit_mean) - 1) ^ 2) * 8 / 7) * 100
let array_ratio = (unit_mean * 255) / (2 * iref)
let source_ratio = source / iref
let aref_ratio = aref / iref
let offset_mv = (out0 - 0.2) * 1e3
let gain_error_pct = ((out255 - out0) - 1.0) * 100
let rb_kohm = rb / 1e3
let rf_kohm = rf / 1e3
echo "unit_mean_na = $&unit_mean_na"
echo "unit_sigma_pct = $&unit_sigma_pct"
foreach rank 0 1 2 3 4 5 6 7
  let weight = array_weights[$rank]
  echo "w{$rank} = $&weight"
end
foreach rank 0 1 2 3
  let weight = gain_weights[$rank]
  echo "d{$rank} = $&weight"
end
echo "h = $&source_weight"
foreach rank 0 1 2 3
  let weight = offset_weights[$rank]
  echo "e{$rank} = $&weight"
end
echo "array_ratio = $&array_ratio"
echo "source_ratio = $&source_ratio"
echo "aref_ratio = $&aref_ratio"
echo "bias_error_mv = $&bias_error_mv"
echo "rb_kohm = $&rb_kohm"
echo "rf_kohm = $&rf_kohm"
echo "rf_rb = $&rf_rb"
echo "vos_mv = $&vos_mv"
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
