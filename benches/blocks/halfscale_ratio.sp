half-scale copy ratio into a held summing node
vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
vref vref_src 0 {vref}
rref vref_src vref {tap_resistance}
cref vref 0 {tap_capacitance}
x1 vdd 0 vref pbias pcas bias_gen
xdut vdd 0 pbias pcas sum halfscale_source

vsum sum_held 0 {vsum}
vsense sum sum_held 0

* I_ref from a copy of bias_gen's ten reference unit pairs, drains held at fb
.include $ROOT/benches/blocks/reference_unit.inc
xref pbias pcas ref_drain vdd reference_unit units=10
vref_sense ref_drain ref_level 0
eref ref_level 0 x1.fb 0 1

* offset trim (1), array (9) and buffer bias (20) as 30 unit pairs
vdrain drain 0 0.7
xload_main xl pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=120 nf=30 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xload_cas drain pcas xl vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=30 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let iref = i(vref_sense)
let ihalf = i(vsense)
let iref_ua = iref * 1e6
let ihalf_ua = ihalf * 1e6
let copy_ratio = ihalf / iref / (248 / 255)
echo "iref_ua = $&iref_ua"
echo "ihalf_ua = $&ihalf_ua"
echo "copy_ratio = $&copy_ratio"
.endc
.end
