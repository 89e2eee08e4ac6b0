barrel-trim start-up from a 10 us supply ramp at code 255
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/barrel_trim.spice

.param ramp=10u
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0

* reference taps
.include $ROOT/benches/reference.inc
vreference vref_tap 0 {vref}
rreference vref_tap vref {tap_resistance}
creference vref 0 {tap_capacitance}
vsumlevel vsum_tap 0 {vsum}
rsumlevel vsum_tap vsum {tap_resistance}
csumlevel vsum 0 {tap_capacitance}

* code pins follow the supply as a CMOS driver on it would
bhigh high 0 v = v(vdd)
vlow low 0 0
rcode0 high code0 1k
rcode1 high code1 1k
rcode2 high code2 1k
rcode3 high code3 1k
rcode4 high code4 1k
rcode5 high code5 1k
rcode6 high code6 1k
rcode7 high code7 1k
roffset0 low trim_offset0 1k
roffset1 low trim_offset1 1k
roffset2 low trim_offset2 1k
roffset3 high trim_offset3 1k
rgain0 low trim_gain0 1k
rgain1 low trim_gain1 1k
rgain2 low trim_gain2 1k
rgain3 high trim_gain3 1k

xdut vdd vss vref vsum code0 code1 code2 code3 code4 code5 code6 code7
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_gain0 trim_gain1 trim_gain2 trim_gain3 out barrel_trim
rload out vss 10k
cload out vss 10p

* The reference is the live output at full supply. A generator that never
* starts would leave out at 0 V, which is its own final value, so the
* reference must be the code-255 level near 1.2 V and the ramp must reach it.
.control
set num_threads=1
save vdd out
tran 10n 60u
meas tran live find v(out) at=59.9u
let tolerance = 1.0 / 255 / 2
let upper = live + tolerance
let lower = live - tolerance
let live_ok = 0
if abs(live - 1.2) < 0.05
  let live_ok = 1
end
let over = 0
meas tran under when v(out)=$&lower cross=last from=0 to=59.9u
meas tran over when v(out)=$&upper cross=last from=0 to=59.9u
let settle_end = under
if over > settle_end
  let settle_end = over
end
let settle_from_start_us = settle_end * 1e6
let settle_us = 0
if settle_end > 10u
  let settle_us = (settle_end - 10u) * 1e6
end
echo "live_output_v = $&live"
echo "live_ok = $&live_ok"
echo "settle_from_start_us = $&settle_from_start_us"
if live_ok > 0
  echo "settle_us = $&settle_us"
else
  echo "startup: output $&live V at full supply is not the code-255 level"
end
.endc
.end
