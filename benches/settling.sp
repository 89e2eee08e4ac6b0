barrel-trim full-scale settling, code 0 to 255 and back
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/barrel_trim.spice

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

* All code pins switch together, 10 ns edges through 1 kOhm. Each code is held
* 10 us, so that a slow tail from the array's gate lines is over before the
* final value is read.
vcodes codes 0 pulse(0 {vdd} 1u 10n 10n 10u 40u)
vhigh high 0 {vdd}
vlow low 0 0
rcode0 codes code0 1k
rcode1 codes code1 1k
rcode2 codes code2 1k
rcode3 codes code3 1k
rcode4 codes code4 1k
rcode5 codes code5 1k
rcode6 codes code6 1k
rcode7 codes code7 1k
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

.control
set num_threads=1
save out xdut.sum xdut.xarray.ng
tran 2n 21u
let tolerance = 1.0 / 255 / 2

* rise: edge at 1 us, final value taken at 10.9 us
meas tran high_final avg v(out) from=10.8u to=10.95u
let rise_upper = high_final + tolerance
let rise_lower = high_final - tolerance
let rise_over = 0
meas tran rise_over when v(out)=$&rise_upper cross=last from=1u to=10.95u
meas tran rise_under when v(out)=$&rise_lower cross=last from=1u to=10.95u
let rise_end = rise_under
if rise_over > rise_end
  let rise_end = rise_over
end
let rise_us = (rise_end - 1.005u) * 1e6

* fall: edge at 11.015 us, final value taken at 20.9 us
meas tran low_final avg v(out) from=20.8u to=20.95u
let fall_upper = low_final + tolerance
let fall_lower = low_final - tolerance
let fall_under = 0
meas tran fall_under when v(out)=$&fall_lower cross=last from=11.01u to=20.95u
meas tran fall_over when v(out)=$&fall_upper cross=last from=11.01u to=20.95u
let fall_end = fall_over
if fall_under > fall_end
  let fall_end = fall_under
end
let fall_us = (fall_end - 11.015u) * 1e6

* summing node and sink gate line
meas tran sum_min min v(xdut.sum) from=0.9u to=20.95u
meas tran ng_start find v(xdut.xarray.ng) at=0.9u
meas tran ng_max max v(xdut.xarray.ng) from=0.9u to=20.95u
meas tran ng_min min v(xdut.xarray.ng) from=0.9u to=20.95u
let ng_up = ng_max - ng_start
let ng_down = ng_start - ng_min
let ng_excursion_mv = ng_up * 1000
if ng_down > ng_up
  let ng_excursion_mv = ng_down * 1000
end

echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "sum_min_v = $&sum_min"
echo "ng_excursion_mv = $&ng_excursion_mv"
echo "out_high_v = $&high_final"
echo "out_low_v = $&low_final"
.endc
.end
