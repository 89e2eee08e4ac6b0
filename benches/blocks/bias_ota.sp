bias generator ota gain inside its loop
vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
vref vref_src 0 dc {vref} ac 1
rref vref_src vref {tap_resistance}
cref vref 0 {tap_capacitance}
x1 vdd 0 vref pbias pcas bias_gen

* other blocks on pbias and pcas: 41 unit pairs (half-scale 10, array 9, trims 2, buffer 20)
vdrain drain 0 0.7
xload_main xl pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=164 nf=41 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xload_cas drain pcas xl vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=164 nf=41 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let vfb_mv_error = (v(x1.fb) - v(vref)) * 1000
let pbias = v(pbias)
let pcas = v(pcas)
echo "vfb_mv_error = $&vfb_mv_error"
echo "pbias = $&pbias"
echo "pcas = $&pcas"

* The drawn cell's devices have no names to probe, so the gain is read in the
* closed loop as pbias over the ota's input difference vref - fb at 1 Hz. It
* includes the tail and bias branches that follow pbias, as the loop's error does.
ac lin 1 1 1
let ota_gain_loop_db = db(mag(v(pbias) / (v(vref) - v(x1.fb))))
echo "ota_gain_loop_db = $&ota_gain_loop_db"
.endc
.end
