dac_unit current and output resistance over the summing node range
vsup vdd 0 {vdd}

.include $ROOT/benches/blocks/standin_units.inc
xbias vdd 0 pbias pcas aref ng ncas array_bias

* unit switched on, gates driven through 1 kOhm
vonsrc ondrive 0 {vdd}
roff off 0 1k
ron ondrive on 1k
vsm sum_held 0 dc {vsum} ac 1
vsense sum sum_held 0
xdut vdd 0 sum ng ncas on off dac_unit

.control
set num_threads=1
op
let iu = -i(vsense)
alter vsm dc = 0.45
op
let iu_low = -i(vsense)
alter vsm dc = 0.95
op
let iu_high = -i(vsense)
alter vsm dc = 0.7
ac lin 1 1 1
let rout = 1 / abs(real(i(vsense)))
let iu_na = op1.iu * 1e9
let iu_change_pct = 100 * abs(op3.iu_high - op2.iu_low) / op1.iu
let rout_mohm = rout / 1e6
echo "iu_na = $&iu_na"
echo "iu_change_pct = $&iu_change_pct"
echo "rout_mohm = $&rout_mohm"
.endc
.end
