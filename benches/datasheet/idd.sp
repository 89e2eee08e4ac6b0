barrel-trim supply current against code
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

* codes 0, 16 ... 240 and 255: 10 us at code 0, then 3 us a code with 20 ns edges
vbit0 bit0 0 pwl(0 0 55u 0 55.02u {vdd})
vbit1 bit1 0 pwl(0 0 55u 0 55.02u {vdd})
vbit2 bit2 0 pwl(0 0 55u 0 55.02u {vdd})
vbit3 bit3 0 pwl(0 0 55u 0 55.02u {vdd})
vbit4 bit4 0 pwl(0 0 10u 0 10.02u {vdd} 13u {vdd} 13.02u 0 16u 0 16.02u {vdd} 19u {vdd} 19.02u 0 22u 0 22.02u {vdd} 25u {vdd} 25.02u 0 28u 0 28.02u {vdd} 31u {vdd} 31.02u 0 34u 0 34.02u {vdd} 37u {vdd} 37.02u 0 40u 0 40.02u {vdd} 43u {vdd} 43.02u 0 46u 0 46.02u {vdd} 49u {vdd} 49.02u 0 52u 0 52.02u {vdd})
vbit5 bit5 0 pwl(0 0 13u 0 13.02u {vdd} 19u {vdd} 19.02u 0 25u 0 25.02u {vdd} 31u {vdd} 31.02u 0 37u 0 37.02u {vdd} 43u {vdd} 43.02u 0 49u 0 49.02u {vdd})
vbit6 bit6 0 pwl(0 0 19u 0 19.02u {vdd} 31u {vdd} 31.02u 0 43u 0 43.02u {vdd})
vbit7 bit7 0 pwl(0 0 31u 0 31.02u {vdd})
vhigh high 0 {vdd}
vlow low 0 0
rcode0 bit0 code0 1k
rcode1 bit1 code1 1k
rcode2 bit2 code2 1k
rcode3 bit3 code3 1k
rcode4 bit4 code4 1k
rcode5 bit5 code5 1k
rcode6 bit6 code6 1k
rcode7 bit7 code7 1k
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
save out i(vsupply)
tran 10n 58u

* each code read over the last 1 us of its hold
compose codes values 0 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 255
let current_ua = codes * 0
let output_v = codes * 0
let index = 0
while index < length(codes)
  let read_end = 10u + index * 3u - 0.05u
  let read_start = read_end - 1u
  meas tran idd_avg avg i(vsupply) from=$&read_start to=$&read_end
  meas tran out_avg avg v(out) from=$&read_start to=$&read_end
  let current_ua[index] = -idd_avg * 1e6
  let output_v[index] = out_avg
  let index = index + 1
end

let idd_min = vecmin(current_ua)
let idd_max = vecmax(current_ua)
let idd_0 = current_ua[0]
let idd_128 = current_ua[8]
let idd_255 = current_ua[16]
echo "idd_min_ua = $&idd_min"
echo "idd_max_ua = $&idd_max"
echo "idd_code0_ua = $&idd_0"
echo "idd_code128_ua = $&idd_128"
echo "idd_code255_ua = $&idd_255"

setscale codes
wrdata idd_code.txt current_ua output_v
.endc
.end
