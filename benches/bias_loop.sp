barrel-trim v-to-i loop gain of the bias generator, whole macro as its load
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/barrel_trim.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference taps
.include $ROOT/benches/reference.inc
vreference vref_source 0 dc {vref} ac 1
rreference vref_source vref {tap_resistance}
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

* The loop closes inside bias_gen, so no probe can be put in series from
* here. fb is the OTA's inverting input and vref its non-inverting one, so
* v(fb)/v(vref) = T/(1+T) and the loop gain is T = H/(1-H).
.control
set num_threads=1
save vref xdut.xbias.fb
ac dec 50 1 1g
let closed = v(xdut.xbias.fb) / v(vref)
let loop_gain = closed / (1 - closed)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac ugf_hz when loop_db=0 fall=1
meas ac ugf_phase find loop_phase at=$&ugf_hz
let pm_deg = 180 + ugf_phase
echo "pm_deg = $&pm_deg"
.endc
.end
