bias generator reference current against vref over rb
vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
vref vref_src 0 {vref}
rref vref_src vref {tap_resistance}
cref vref 0 {tap_capacitance}
x1 vdd 0 vref pbias pcas bias_gen

* other blocks on pbias and pcas: 41 unit pairs (half-scale 10, array 9, trims 2, buffer 20)
vdrain drain 0 0.7
xload_main xl pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=164 nf=41 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xload_cas drain pcas xl vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=164 nf=41 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* one reference unit pair, its drain held at 0.7 V
.include $ROOT/benches/blocks/reference_unit.inc
xcopy pbias pcas copy vdd reference_unit
vcopy copy copy_hold 0
vhold copy_hold 0 0.7

* rb of the schematic at the corner, 16 segments at vref
vrb rb_top 0 {vref}
vrb_sense rb_top rb0 0
xrb1 rb0 rb1 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb2 rb1 rb2 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb3 rb2 rb3 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb4 rb3 rb4 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb5 rb4 rb5 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb6 rb5 rb6 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb7 rb6 rb7 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb8 rb7 rb8 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb9 rb8 rb9 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb10 rb9 rb10 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb11 rb10 rb11 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb12 rb11 rb12 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb13 rb12 rb13 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb14 rb13 rb14 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb15 rb14 rb15 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1
xrb16 rb15 0 0 sky130_fd_pr__res_high_po_2p85 L=26.16 mult=1 m=1

.control
set num_threads=1
set numdgt=7
save vcopy#branch vrb_sense#branch v(rb_top) v(pbias) v(pcas)
op
let iref_ua = 10 * vcopy#branch * 1e6
let rb_kohm = v(rb_top) / vrb_sense#branch / 1000
let iref_ratio = 10 * vcopy#branch / vrb_sense#branch
let pbias = v(pbias)
let pcas = v(pcas)
echo "iref_ua = $&iref_ua"
echo "rb_kohm = $&rb_kohm"
echo "iref_ratio = $&iref_ratio"
echo "pbias = $&pbias"
echo "pcas = $&pcas"
.endc
.end
