buffer loop gain at codes 0 and 255 from the closed-loop response

vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
vvsum vsum_src 0 dc {vsum} ac 1

.include $ROOT/benches/blocks/standin_rb.inc

* t = h / (1 - h) with h = v(sum) / v(vsum), since sum is the inverting input
vss0 vss0 0 0
rvsum0 vsum_src vsum0 {tap_resistance}
cvsum0 vsum0 0 {tap_capacitance}
xdut0 vdd vss0 vsum0 sum0 out0 pbias pcas buffer
fsum0 0 sum0 vrb_sense 1
csum0 sum0 0 1p
rload0 out0 0 10k
cload0 out0 0 10p

vss255 vss255 0 0
rvsum255 vsum_src vsum255 {tap_resistance}
cvsum255 vsum255 0 {tap_capacitance}
xdut255 vdd vss255 vsum255 sum255 out255 pbias pcas buffer
fsum255 sum255 0 vrb_sense 1
csum255 sum255 0 1p
rload255 out255 0 10k
cload255 out255 0 10p

.control
set num_threads=1
ac dec 40 1 1g
let h0 = v(sum0) / v(vsum0)
let h255 = v(sum255) / v(vsum255)
let loop0 = h0 / (1 - h0)
let loop255 = h255 / (1 - h255)
let mag0 = db(loop0)
let mag255 = db(loop255)
let phase0 = 180 / pi * cph(loop0)
let phase255 = 180 / pi * cph(loop255)
meas ac ugf0 when mag0=0
meas ac ugf255 when mag255=0
meas ac phase_ugf0 find phase0 when mag0=0
meas ac phase_ugf255 find phase255 when mag255=0
let pm_code0_deg = 180 + phase_ugf0
let pm_code255_deg = 180 + phase_ugf255
let dc_gain_db = min(mag0[0], mag255[0])
echo "pm_code0_deg = $&pm_code0_deg"
echo "pm_code255_deg = $&pm_code255_deg"
echo "ugf_code0_hz = $&ugf0"
echo "ugf_code255_hz = $&ugf255"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
