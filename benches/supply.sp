barrel-trim supply current at code 255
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

* code 255 and both trims at 8, from CMOS levels through 1 kOhm
vhigh high 0 {vdd}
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

.control
set num_threads=1
save out i(vsupply)
tran 10n 20u
meas tran idd_avg avg i(vsupply) from=15u to=20u
meas tran vout avg v(out) from=15u to=20u
let idd_ua = -idd_avg * 1e6
let vout_v = vout
echo "idd_ua = $&idd_ua"
echo "vout_code255_v = $&vout_v"
.endc
.end
