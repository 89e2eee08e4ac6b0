dac_unit output current and output resistance

vsup vdd 0 {vdd}

.include $ROOT/benches/blocks/standin_units.inc

xbias vdd 0 pbias pcas aref ng ncas array_bias

* unit switched on, gates driven through 1 kOhm
vonsrc ondrive 0 {vdd}
roff off 0 1k
ron ondrive on 1k
vsm sum 0 dc {vsum} ac 1
xdut vdd 0 sum ng ncas on off dac_unit

.control
set num_threads=1
op
let iu0 = -i(vsm)
alter vsm dc = 0.45
op
let iu1 = -i(vsm)
alter vsm dc = 0.7
ac lin 1 1 1
let rout = 1 / abs(real(i(vsm)))
let iu_na = op1.iu0 * 1e9
let iu_drop_pct = 100 * (op1.iu0 - op2.iu1) / op1.iu0
let rout_mohm = rout / 1e6
echo "iu_na = $&iu_na"
echo "iu_drop_pct = $&iu_drop_pct"
echo "rout_mohm = $&rout_mohm"
.endc
.end
