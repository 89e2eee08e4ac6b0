bias generator operating point, start-up and ota gain
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/reference.inc
vref vref_src 0 dc {vref} ac 1
rref vref_src vref {tap_resistance}
cref vref 0 {tap_capacitance}
x1 vdd 0 vref pbias pcas bias_gen

* other blocks on pbias and pcas: 41 unit pairs (half-scale 10, array 9, trims 2, buffer 20)
vddl vddl 0 dc {vdd} pwl(0 0 10u {vdd})
vdrain drain 0 0.7
xload_main xl pbias vddl vddl sky130_fd_pr__pfet_01v8 L=4 W=164 nf=41 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xload_cas drain pcas xl vddl sky130_fd_pr__pfet_01v8_lvt L=1 W=164 nf=41 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* operating point
op
let iref = 0
let iref = iref + @m.x1.xmc0.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc3.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc4.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc5.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc6.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc7.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc8.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc9.msky130_fd_pr__pfet_01v8_lvt[id]
let iref_ua = iref * 1e6
let vfb_mv_error = (v(x1.fb) - v(vref)) * 1000
let pbias = v(pbias)
let pcas = v(pcas)
echo "iref_ua = $&iref_ua"
echo "vfb_mv_error = $&vfb_mv_error"
echo "pbias = $&pbias"
echo "pcas = $&pcas"

* vsd - vdsat of every current source and cascode
let h_mr0 = abs(@m.x1.xmr0.msky130_fd_pr__pfet_01v8[vds]) - @m.x1.xmr0.msky130_fd_pr__pfet_01v8[vdsat]
let h_mc0 = abs(@m.x1.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.x1.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_mt = abs(@m.x1.xmt.msky130_fd_pr__pfet_01v8[vds]) - @m.x1.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let h_mh1 = abs(@m.x1.xmh1.msky130_fd_pr__pfet_01v8[vds]) - @m.x1.xmh1.msky130_fd_pr__pfet_01v8[vdsat]
let h_mh2 = abs(@m.x1.xmh2.msky130_fd_pr__pfet_01v8[vds]) - @m.x1.xmh2.msky130_fd_pr__pfet_01v8[vdsat]
let h_m3 = abs(@m.x1.xm3.msky130_fd_pr__nfet_01v8[vds]) - @m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let h_m4 = abs(@m.x1.xm4.msky130_fd_pr__nfet_01v8[vds]) - @m.x1.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let h_m5 = abs(@m.x1.xm5.msky130_fd_pr__nfet_01v8[vds]) - @m.x1.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let h_m6 = abs(@m.x1.xm6.msky130_fd_pr__nfet_01v8[vds]) - @m.x1.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let h_m7 = abs(@m.x1.xm7.msky130_fd_pr__pfet_01v8[vds]) - @m.x1.xm7.msky130_fd_pr__pfet_01v8[vdsat]
let h_m8 = abs(@m.x1.xm8.msky130_fd_pr__pfet_01v8[vds]) - @m.x1.xm8.msky130_fd_pr__pfet_01v8[vdsat]
let h_mnb = abs(@m.x1.xmnb.msky130_fd_pr__nfet_01v8[vds]) - @m.x1.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
let h_mnbc = abs(@m.x1.xmnbc.msky130_fd_pr__nfet_01v8[vds]) - @m.x1.xmnbc.msky130_fd_pr__nfet_01v8[vdsat]
let h_mcn = abs(@m.x1.xmcn.msky130_fd_pr__nfet_01v8[vds]) - @m.x1.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
compose margins values $&h_mr0 $&h_mc0 $&h_mt $&h_mh1 $&h_mh2 $&h_m3 $&h_m4 $&h_m5 $&h_m6 $&h_m7 $&h_m8 $&h_mnb $&h_mnbc $&h_mcn
let headroom_mv = vecmin(margins) * 1000
echo "headroom_mv = $&headroom_mv"

* ota gain with its bias currents held, from the small-signal parameters at the operating point
let gm_in = @m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
let g_in = @m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[gds]
let g_sink = @m.x1.xm4.msky130_fd_pr__nfet_01v8[gds]
let gm_cas = @m.x1.xm6.msky130_fd_pr__nfet_01v8[gm] + @m.x1.xm6.msky130_fd_pr__nfet_01v8[gmbs]
let g_cas = @m.x1.xm6.msky130_fd_pr__nfet_01v8[gds]
let g_load = @m.x1.xm8.msky130_fd_pr__pfet_01v8[gds]
let r_fold = 1 / (g_sink + g_in)
let r_down = 1 / g_cas + r_fold * (1 + gm_cas / g_cas)
let r_out = 1 / (1 / r_down + g_load)
let ota_gain_db = db(gm_in * r_out)
echo "ota_gain_db = $&ota_gain_db"

* the same ota inside the loop, pbias over (vref - fb) at 1 Hz with the unit currents following vref
ac lin 1 1 1
let loop_gain = mag(v(pbias) / (v(vref) - v(x1.fb)))
let ota_gain_loop_db = db(loop_gain)
echo "ota_gain_loop_db = $&ota_gain_loop_db"

* Start-up from a 10 us supply ramp, time from the ramp's start until fb stays
* within 5 mV of its own final level. The final level, not vref, is the
* reference, since the OTA's offset alone can exceed 5 mV in a mismatch sample.
save v(x1.fb) v(vref) i(vdd) @m.x1.xms.msky130_fd_pr__nfet_01v8[id]
tran 50n 100u
let last = length(time) - 1
let outside = abs(v(x1.fb) - v(x1.fb)[last]) gt 0.005
let startup_us = vecmax(time * outside) * 1e6
let idd_ua = -i(vdd)[last] * 1e6
let startup_off_na = @m.x1.xms.msky130_fd_pr__nfet_01v8[id][last] * 1e9
echo "startup_us = $&startup_us"
echo "idd_ua = $&idd_ua"
echo "startup_off_na = $&startup_off_na"
.endc
.end
