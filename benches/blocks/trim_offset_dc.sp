offset trim current into a held summing node over all 16 codes
vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
vref vref_src 0 {vref}
rref vref_src vref {tap_resistance}
cref vref 0 {tap_capacitance}
x1 vdd 0 vref pbias pcas bias_gen
x3 vdd 0 pbias pcas sum b0 b1 b2 b3 trim_offset
vsum sum 0 {vsum}

vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k

* half-scale (10), array (9), gain trim (1) and buffer bias (20) as 40 unit pairs
vdrain drain 0 0.7
xload_main xl pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=160 nf=40 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xload_cas drain pcas xl vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=160 nf=40 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
let stored = vector(2)
let isum = vector(16)
let drop = vector(16)
let code = 0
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
let stored[0] = v(vdd)
let stored[1] = iref
while code < 16
  let bit0 = stored[0] * (code - 2 * floor(code / 2))
  let bit1 = stored[0] * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = stored[0] * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = stored[0] * floor(code / 8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  op
  let isum[code] = i(vsum)

  * drop across each conducting switch to sum, a low bit steering its sources there
  let drops = vector(4)
  let drops[0] = (v(x3.y0) - v(sum)) * (1 - (code - 2 * floor(code / 2)))
  let drops[1] = (v(x3.y1) - v(sum)) * (1 - (floor(code / 2) - 2 * floor(code / 4)))
  let drops[2] = (v(x3.y2) - v(sum)) * (1 - (floor(code / 4) - 2 * floor(code / 8)))
  let drops[3] = (v(x3.y3) - v(sum)) * (1 - floor(code / 8))
  let drop[code] = vecmax(drops)
  let code = code + 1
end

* a step is the current removed by one code up, in half-units of i_ref / 255
let half_unit = stored[1] / 255
let steps = vector(15)
let code = 0
while code < 15
  let steps[code] = (isum[code] - isum[code + 1]) / half_unit
  let code = code + 1
end
let isum_o0_na = isum[0] * 1e9
let isum_o8_na = isum[8] * 1e9
let isum_o15_na = isum[15] * 1e9
let step_min_hu = vecmin(steps)
let step_max_hu = vecmax(steps)
let switch_vds_max_mv = vecmax(drop) * 1e3
let half_unit_na = half_unit * 1e9
echo "half_unit_na = $&half_unit_na"
echo "isum_o0_na = $&isum_o0_na"
echo "isum_o8_na = $&isum_o8_na"
echo "isum_o15_na = $&isum_o15_na"
echo "step_min_hu = $&step_min_hu"
echo "step_max_hu = $&step_max_hu"
echo "switch_vds_max_mv = $&switch_vds_max_mv"
.endc
.end
