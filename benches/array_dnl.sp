barrel-trim array with sum held, DNL at the carries into bits 6 and 7
.include $ROOT/spice/dac_array.spice
.include $ROOT/benches/blocks/standin_units.inc

.option klu

vdd vdd 0 {vdd}
vss vss 0 0
vhold sum 0 {vsum}

* gain trim at its neutral code 8
rgain0 vss g0 1k
rgain1 vss g1 1k
rgain2 vss g2 1k
rgain3 vdd g3 1k
xgain vdd vss pbias pcas aref g0 g1 g2 g3 trim_gain

* every code pin is one bit of the swept level, from a driver through 1 kOhm
vlevel level 0 0
bcode0 drive0 0 v = v(vdd) * (floor(v(level) + 1e-6) - 2 * floor(floor(v(level) + 1e-6) / 2 + 1e-6))
bcode1 drive1 0 v = v(vdd) * (floor(floor(v(level) + 1e-6) / 2 + 1e-6) - 2 * floor(floor(v(level) + 1e-6) / 4 + 1e-6))
bcode2 drive2 0 v = v(vdd) * (floor(floor(v(level) + 1e-6) / 4 + 1e-6) - 2 * floor(floor(v(level) + 1e-6) / 8 + 1e-6))
bcode3 drive3 0 v = v(vdd) * (floor(floor(v(level) + 1e-6) / 8 + 1e-6) - 2 * floor(floor(v(level) + 1e-6) / 16 + 1e-6))
bcode4 drive4 0 v = v(vdd) * (floor(floor(v(level) + 1e-6) / 16 + 1e-6) - 2 * floor(floor(v(level) + 1e-6) / 32 + 1e-6))
bcode5 drive5 0 v = v(vdd) * (floor(floor(v(level) + 1e-6) / 32 + 1e-6) - 2 * floor(floor(v(level) + 1e-6) / 64 + 1e-6))
bcode6 drive6 0 v = v(vdd) * (floor(floor(v(level) + 1e-6) / 64 + 1e-6) - 2 * floor(floor(v(level) + 1e-6) / 128 + 1e-6))
bcode7 drive7 0 v = v(vdd) * (floor(floor(v(level) + 1e-6) / 128 + 1e-6) - 2 * floor(floor(v(level) + 1e-6) / 256 + 1e-6))
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k
rcode6 drive6 code6 1k
rcode7 drive7 code7 1k

xarray vdd vss sum pbias pcas aref code0 code1 code2 code3 code4 code5 code6 code7 dac_array

.control
set num_threads=1
save vhold#branch

* one LSB from the two ends, then the step at the carries into bits 6 and 7,
* whose sigma is 11 and 16 times a unit's
dc vlevel 0 255 255
let pulled = -i(vhold)
let lsb = (pulled[1] - pulled[0]) / 255
let full_scale_ua = (pulled[1] - pulled[0]) * 1e6
echo "full_scale_ua = $&full_scale_ua"
set lsb_a = "$&lsb"
set dnl_max = 0
set step_min = 10
set carries = ( 63 127 191 )
foreach below $carries
  let above = $below + 1
  dc vlevel $below $&above 1
  let pulled = -i(vhold)
  let step = (pulled[1] - pulled[0]) / $lsb_a
  let deviation = abs(step - 1)
  if deviation > $dnl_max
    set dnl_max = "$&deviation"
  end
  if step < $step_min
    set step_min = "$&step"
  end
  if $below = 127
    let dnl_128_lsb = step - 1
    echo "dnl_128_lsb = $&dnl_128_lsb"
  end
end

* sums over the carries
let dnl_carry_abs_max_lsb = $dnl_max
let step_min_lsb = $step_min
let within_half_lsb = 1
if dnl_carry_abs_max_lsb > 0.5
  let within_half_lsb = 0
end
let monotonic = 1
if step_min_lsb <= 0
  let monotonic = 0
end
echo "dnl_carry_abs_max_lsb = $&dnl_carry_abs_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "monotonic = $&monotonic"
echo "within_half_lsb = $&within_half_lsb"
.endc
.end
