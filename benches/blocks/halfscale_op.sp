half-scale source and offset trim at o = 8 into a held summing node
vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
vref vref_src 0 {vref}
rref vref_src vref {tap_resistance}
cref vref 0 {tap_capacitance}
x1 vdd 0 vref pbias pcas bias_gen
x2 vdd 0 pbias pcas sum_half halfscale_source
x3 vdd 0 pbias pcas sum_trim b0 b1 b2 b3 trim_offset

* the buffer holds sum; separate sources split the two blocks' currents
vsum_half sum_half 0 {vsum}
vsum_trim sum_trim 0 {vsum}

* o = 8
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 {vdd}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k

* array (9) and buffer bias (20) as 29 unit pairs
vdrain drain 0 0.7
xload_main xl pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=116 nf=29 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xload_cas drain pcas xl vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=116 nf=29 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let iref = @m.x1.xmc0.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc3.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc4.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc5.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc6.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc7.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc8.msky130_fd_pr__pfet_01v8_lvt[id]
let iref = iref + @m.x1.xmc9.msky130_fd_pr__pfet_01v8_lvt[id]
let ihalf_ua = i(vsum_half) * 1e6
let isum_o8_ua = (i(vsum_half) + i(vsum_trim)) * 1e6
let error_o8_hu = (i(vsum_half) + i(vsum_trim) - iref) / (iref / 255)
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
echo "ihalf_ua = $&ihalf_ua"
echo "isum_o8_ua = $&isum_o8_ua"
echo "error_o8_hu = $&error_o8_hu"

* vsd - vdsat of the sources and cascodes above sum
let h_x2_mp0 = abs(@m.x2.xmp0.msky130_fd_pr__pfet_01v8[vds]) - @m.x2.xmp0.msky130_fd_pr__pfet_01v8[vdsat]
let h_x2_mc0 = abs(@m.x2.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.x2.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_x2_mpf = abs(@m.x2.xmpf.msky130_fd_pr__pfet_01v8[vds]) - @m.x2.xmpf.msky130_fd_pr__pfet_01v8[vdsat]
let h_x2_mcf = abs(@m.x2.xmcf.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.x2.xmcf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_x3_mu = abs(@m.x3.xmu.msky130_fd_pr__pfet_01v8[vds]) - @m.x3.xmu.msky130_fd_pr__pfet_01v8[vdsat]
let h_x3_muc = abs(@m.x3.xmuc.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.x3.xmuc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_x3_mnd1 = abs(@m.x3.xmnd1.msky130_fd_pr__nfet_01v8[vds]) - @m.x3.xmnd1.msky130_fd_pr__nfet_01v8[vdsat]
let h_x3_mno1 = abs(@m.x3.xmno1.msky130_fd_pr__nfet_01v8[vds]) - @m.x3.xmno1.msky130_fd_pr__nfet_01v8[vdsat]
let h_x3_ms0_1 = abs(@m.x3.xms0_1.msky130_fd_pr__pfet_01v8[vds]) - @m.x3.xms0_1.msky130_fd_pr__pfet_01v8[vdsat]
let h_x3_mc0 = abs(@m.x3.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.x3.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_x3_ms3_1 = abs(@m.x3.xms3_1.msky130_fd_pr__pfet_01v8[vds]) - @m.x3.xms3_1.msky130_fd_pr__pfet_01v8[vdsat]
let h_x3_mc3 = abs(@m.x3.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.x3.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
compose margins values $&h_x2_mp0 $&h_x2_mc0 $&h_x2_mpf $&h_x2_mcf $&h_x3_mu $&h_x3_muc $&h_x3_mnd1 $&h_x3_mno1 $&h_x3_ms0_1 $&h_x3_mc0 $&h_x3_ms3_1 $&h_x3_mc3
let headroom_mv = vecmin(margins) * 1000
echo "headroom_mv = $&headroom_mv"
.endc
.end
