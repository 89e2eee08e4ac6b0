barrel-trim offset and gain before trim, and the reach of both trim DACs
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

* every pin is vdd or vss, chosen by a 0 or 1 source, through 1 kOhm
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
voffset0 so0 0 0
bo0 o0 0 v = v(vdd) * v(so0)
voffset1 so1 0 0
bo1 o1 0 v = v(vdd) * v(so1)
voffset2 so2 0 0
bo2 o2 0 v = v(vdd) * v(so2)
voffset3 so3 0 0
bo3 o3 0 v = v(vdd) * v(so3)
vgain0 sg0 0 0
bg0 g0 0 v = v(vdd) * v(sg0)
vgain1 sg1 0 0
bg1 g1 0 v = v(vdd) * v(sg1)
vgain2 sg2 0 0
bg2 g2 0 v = v(vdd) * v(sg2)
vgain3 sg3 0 0
bg3 g3 0 v = v(vdd) * v(sg3)
rcode0 c0 code0 1k
rcode1 c1 code1 1k
rcode2 c2 code2 1k
rcode3 c3 code3 1k
rcode4 c4 code4 1k
rcode5 c5 code5 1k
rcode6 c6 code6 1k
rcode7 c7 code7 1k
roffset0 o0 trim_offset0 1k
roffset1 o1 trim_offset1 1k
roffset2 o2 trim_offset2 1k
roffset3 o3 trim_offset3 1k
rgain0 g0 trim_gain0 1k
rgain1 g1 trim_gain1 1k
rgain2 g2 trim_gain2 1k
rgain3 g3 trim_gain3 1k

xdut vdd vss vref vsum code0 code1 code2 code3 code4 code5 code6 code7
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_gain0 trim_gain1 trim_gain2 trim_gain3 out barrel_trim
rload out vss 10k
cload out vss 10p

.control
set num_threads=1
save out

* run at the trim point, 27 C and 1.8 V (make records passes --at)
set high = 1

* code 0 at offset codes 8, 0 and 15, gain code 8
alter voffset3 dc=$high
alter vgain3 dc=$high
op
let reading = v(out)
set v0n = "$&reading"
alter voffset3 dc=0
op
let reading = v(out)
set v0a = "$&reading"
alter voffset0 dc=$high
alter voffset1 dc=$high
alter voffset2 dc=$high
alter voffset3 dc=$high
op
let reading = v(out)
set v0b = "$&reading"

* code 255 at gain codes 8, 0 and 15, offset code 8
alter voffset0 dc=0
alter voffset1 dc=0
alter voffset2 dc=0
alter vcode0 dc=$high
alter vcode1 dc=$high
alter vcode2 dc=$high
alter vcode3 dc=$high
alter vcode4 dc=$high
alter vcode5 dc=$high
alter vcode6 dc=$high
alter vcode7 dc=$high
op
let reading = v(out)
set v255n = "$&reading"
alter vgain3 dc=0
op
let reading = v(out)
set v255a = "$&reading"
alter vgain0 dc=$high
alter vgain1 dc=$high
alter vgain2 dc=$high
alter vgain3 dc=$high
op
let reading = v(out)
set v255b = "$&reading"

* before trim, and the reach: a target counts within reach up to half a step beyond either end
let offset_before_mv = ($v0n - 0.2) * 1e3
let gain_error_before_pct = (($v255n - $v0n) - 1.0) * 100
let offset_low = $v0a
let offset_high = $v0b
if $v0a > $v0b
  let offset_low = $v0b
  let offset_high = $v0a
end
let offset_half_step = (offset_high - offset_low) / 30
let offset_reach_low_mv = (offset_low - offset_half_step - 0.2) * 1e3
let offset_reach_high_mv = (offset_high + offset_half_step - 0.2) * 1e3
let span_a = $v255a - $v0n
let span_b = $v255b - $v0n
let span_low = span_a
let span_high = span_b
if span_a > span_b
  let span_low = span_b
  let span_high = span_a
end
let span_half_step = (span_high - span_low) / 30
let gain_reach_low_pct = (span_low - span_half_step - 1.0) * 100
let gain_reach_high_pct = (span_high + span_half_step - 1.0) * 100
let in_reach = 1
if offset_reach_low_mv > 0
  let in_reach = 0
end
if offset_reach_high_mv < 0
  let in_reach = 0
end
if gain_reach_low_pct > 0
  let in_reach = 0
end
if gain_reach_high_pct < 0
  let in_reach = 0
end
echo "offset_before_mv = $&offset_before_mv"
echo "gain_error_before_pct = $&gain_error_before_pct"
echo "offset_reach_low_mv = $&offset_reach_low_mv"
echo "offset_reach_high_mv = $&offset_reach_high_mv"
echo "gain_reach_low_pct = $&gain_reach_low_pct"
echo "gain_reach_high_pct = $&gain_reach_high_pct"
echo "in_reach = $&in_reach"
.endc
.end
