* Bias stand-in of the array-side block benches: an ideal 10 uA into ten
* cascoded mirror units gives pbias, and 1 uA into an lvt diode (W = 1,
* L = 4) gives pcas, as bias_gen makes them.
* Included by array_bias_op, bit_driver_tran, dac_unit_dc and trim_gain_dc.
* bias stand-in: ten cascoded units as a low-voltage diode at pbias, pcas from an lvt diode
iref pbias 0 10u
ipcas pcas 0 1u
xs1 pbias pcas vdd standin_unit
xs2 pbias pcas vdd standin_unit
xs3 pbias pcas vdd standin_unit
xs4 pbias pcas vdd standin_unit
xs5 pbias pcas vdd standin_unit
xs6 pbias pcas vdd standin_unit
xs7 pbias pcas vdd standin_unit
xs8 pbias pcas vdd standin_unit
xs9 pbias pcas vdd standin_unit
xs10 pbias pcas vdd standin_unit
xp1 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.subckt standin_unit pbias pcas vdd
xm1 p pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xm2 pbias pcas p vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends
