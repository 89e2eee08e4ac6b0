bit_driver edges into 128 switch gates

vsup vdd 0 {vdd}

.include $ROOT/benches/blocks/standin_units.inc
xbias vdd 0 pbias pcas aref ng ncas array_bias

* code pin through 1 kOhm with 10 ns edges
vd dsrc 0 pulse(0 {vdd} 100n 10n 10n 490n 1u)
rd dsrc d 1k

xdut vdd 0 d on off bit_driver

* load: 128 units steering into sum, each with its tile's wire loads
vsm sum 0 {vsum}
xl1 vdd sum ng ncas on off load16
xl2 vdd sum ng ncas on off load16
xl3 vdd sum ng ncas on off load16
xl4 vdd sum ng ncas on off load16
xl5 vdd sum ng ncas on off load16
xl6 vdd sum ng ncas on off load16
xl7 vdd sum ng ncas on off load16
xl8 vdd sum ng ncas on off load16
.subckt load16 vdd sum ng ncas on off
xu1 vdd 0 sum ng ncas on off dac_unit
xu2 vdd 0 sum ng ncas on off dac_unit
xu3 vdd 0 sum ng ncas on off dac_unit
xu4 vdd 0 sum ng ncas on off dac_unit
xu5 vdd 0 sum ng ncas on off dac_unit
xu6 vdd 0 sum ng ncas on off dac_unit
xu7 vdd 0 sum ng ncas on off dac_unit
xu8 vdd 0 sum ng ncas on off dac_unit
xu9 vdd 0 sum ng ncas on off dac_unit
xu10 vdd 0 sum ng ncas on off dac_unit
xu11 vdd 0 sum ng ncas on off dac_unit
xu12 vdd 0 sum ng ncas on off dac_unit
xu13 vdd 0 sum ng ncas on off dac_unit
xu14 vdd 0 sum ng ncas on off dac_unit
xu15 vdd 0 sum ng ncas on off dac_unit
xu16 vdd 0 sum ng ncas on off dac_unit
.ends

.control
set num_threads=1
save v(vdd) v(d) v(on) v(off) v(xl1.xu1.tail) v(ng)
tran 0.5n 1.1u
let vlow = 0.1 * v(vdd)[0]
let vhigh = 0.9 * v(vdd)[0]
set vlow = "$&vlow"
set vhigh = "$&vhigh"
meas tran t_rise trig v(on) val=$vlow rise=1 targ v(on) val=$vhigh rise=1
meas tran t_fall trig v(on) val=$vhigh fall=1 targ v(on) val=$vlow fall=1
meas tran t_cross1 when v(on)=v(off) cross=1
meas tran t_cross2 when v(on)=v(off) cross=2
meas tran v_cross1 find v(on) at=$&t_cross1
meas tran v_cross2 find v(on) at=$&t_cross2
meas tran tail_min min v(xl1.xu1.tail) from=50n
let t_rise_ns = t_rise * 1e9
let t_fall_ns = t_fall * 1e9
let cross_v = min(v_cross1, v_cross2)
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "cross_v = $&cross_v"
echo "tail_min_v = $&tail_min"
.endc
.end
