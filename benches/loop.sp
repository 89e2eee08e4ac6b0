barrel-trim buffer loop gain at codes 0 and 255
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/barrel_trim.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference taps
.include $ROOT/benches/reference.inc
vreference vref_tap 0 {vref}
rreference vref_tap vref {tap_resistance}
creference vref 0 {tap_capacitance}
vsumlevel vsum_tap 0 dc {vsum} ac 1
rsumlevel vsum_tap vsum {tap_resistance}
csumlevel vsum 0 {tap_capacitance}

vcodes codes 0 0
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

* Rf closes the loop inside the buffer cell, so no probe can be put in series
* from here. sum is the amplifier's inverting input and vsum its non-inverting
* one, so v(sum)/v(vsum) = T/(1+T) and the loop gain is T = H/(1-H).
.control
set num_threads=1
save vdd vsum xdut.sum out
op
let supply = v(vdd)
set supply_level = "$&supply"

ac dec 40 1k 1g
let closed = v(xdut.sum) / v(vsum)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_code0 when loop_db=0 fall=1
meas ac phase_code0 find loop_phase at=$&ugf_code0
meas ac gain_code0 find loop_db at=1k
let pm_code0 = 180 + phase_code0
echo "pm_code0_deg = $&pm_code0"
echo "ugf_code0_hz = $&ugf_code0"
echo "loop_gain_code0_db = $&gain_code0"

alter vcodes dc = $supply_level
op
ac dec 40 1k 1g
let closed = v(xdut.sum) / v(vsum)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_code255 when loop_db=0 fall=1
meas ac phase_code255 find loop_phase at=$&ugf_code255
meas ac gain_code255 find loop_db at=1k
let pm_code255 = 180 + phase_code255

echo "pm_code255_deg = $&pm_code255"
echo "ugf_code255_hz = $&ugf_code255"
echo "loop_gain_code255_db = $&gain_code255"
.endc
.end
