* Bias stand-in of the buffer benches: the current of vref across 16 Rb
* segments, copied into ten diode-connected mirror units, gives pbias and
* follows the sheet resistance as bias_gen does; pcas comes from an lvt diode
* carrying one unit's current, as bias_gen makes it.
* Included by buffer_op, buffer_ac and buffer_step.
* reference current vref/rb, copied into ten diode-connected mirror units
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
fref pbias 0 vrb_sense 1
xbu0 bu0 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc0 pbias pcas bu0 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbu1 bu1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc1 pbias pcas bu1 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbu2 bu2 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc2 pbias pcas bu2 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbu3 bu3 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc3 pbias pcas bu3 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbu4 bu4 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc4 pbias pcas bu4 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbu5 bu5 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc5 pbias pcas bu5 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbu6 bu6 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc6 pbias pcas bu6 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbu7 bu7 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc7 pbias pcas bu7 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbu8 bu8 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc8 pbias pcas bu8 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbu9 bu9 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc9 pbias pcas bu9 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
fpcas pcas 0 vrb_sense 0.1
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
