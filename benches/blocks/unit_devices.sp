barrel-trim unit devices, gate voltage at the unit currents
vsupply vdd 0 {vdd}
vpgate pgate 0 0
vpdrain pdrain 0 {vdd - 0.9}
xpunit pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
* the unit sink as dac_unit holds it (two series halves of W = 1, L = 20),
* its cascode gate at the level array_bias makes and its switch on into 0.7 V
vngate ngate 0 0
vncas ncas 0 0.9
vsum sum 0 0.7
von on 0 {vdd}
voff off 0 0
xunit vdd 0 sum ngate ncas on off dac_unit

.control
set num_threads=1
save vdd i(vpdrain) i(vsum)
dc vpgate 0 1.5 0.002
let ip = i(vpdrain)
meas dc pgate_at_unit when ip=1u
let supply = v(vdd)
let vsg_unit_v = supply[0] - pgate_at_unit
echo "vsg_unit_v = $&vsg_unit_v"

dc vngate 0.3 1.0 0.001
let in = -i(vsum)
meas dc vgs_lsb_v when in=78.43n
echo "vgs_lsb_v = $&vgs_lsb_v"
.endc
.end
