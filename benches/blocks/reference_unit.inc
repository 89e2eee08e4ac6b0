* One of bias_gen's reference unit pairs written as Magic extracts the drawn
* units, without nrd or nrs, since those alone move a unit's current by about
* 0.08 %. units copies in parallel keep their separate mismatch draws.
.subckt reference_unit pbias pcas drain vdd units=1
xunit source pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=0 sb=0 sd=0 mult='units' m='units'
xcascode drain pcas source vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=0 sb=0 sd=0 mult='units' m='units'
.ends
