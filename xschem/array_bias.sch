v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -480 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 280 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -440 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -200 -260 0 0 {name=p4 lab=pcas}
C {devices/iopin.sym} 1560 60 0 0 {name=p5 lab=aref}
C {devices/opin.sym} 1560 120 0 0 {name=p6 lab=ng}
C {devices/opin.sym} 1560 -80 0 0 {name=p7 lab=ncas}
N -200 -480 1500 -480 {lab=vdd}
N -200 280 1500 280 {lab=vss}
N -200 -440 60 -440 {lab=pbias}
N 60 -440 860 -440 {lab=pbias}
N -200 -260 60 -260 {lab=pcas}
N 60 -260 860 -260 {lab=pcas}
T {pmos copy of i_ref} -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -360 0 0 {name=MP1 L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -160 0 0 {name=MC1 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 100 -480 100 -390 {lab=vdd}
N 100 -390 100 -360 {lab=vdd}
N 60 -440 60 -360 {lab=pbias}
N 60 -260 60 -160 {lab=pcas}
N 100 -330 100 -190 {lab=pd1}
C {devices/lab_wire.sym} 100 -295 0 0 {name=l1 lab=pd1}
N 100 -160 230 -160 {lab=vdd}
N 230 -160 230 -480 {lab=vdd}
N 100 -130 100 -80 {lab=aref}
T {eight mirror units of 1 ua
in one instance (mult = 8),
to narrow the gain
spread before trim} 245 -370 0 0 0.2 0.2 {}
T {lvt cascode units, mult = 8} 245 -170 0 0 0.2 0.2 {}
T {array gate line} 380 -520 0 0 0.3 0.3 {}
N 100 -80 300 -80 {lab=aref}
N 300 -80 500 -80 {lab=aref}
N 500 -80 500 -10 {lab=aref}
C {devices/lab_wire.sym} 200 -80 0 0 {name=l2 lab=aref}
C {sky130_fd_pr/nfet_01v8.sym} 480 20 0 0 {name=MN2 L=1 W=0.5 nf=1 mult=102 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=MN1 L=20 W=1 nf=1 mult=102 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 230 0 0 {name=MNB1 L=20 W=1 nf=1 mult=102 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 20 0 0 {name=l3 lab=ncas}
N 500 20 630 20 {lab=vss}
N 630 20 630 280 {lab=vss}
N 500 50 500 130 {lab=ns1}
C {devices/lab_wire.sym} 500 90 0 0 {name=l4 lab=ns1}
N 500 190 500 200 {lab=nb1}
C {devices/lab_wire.sym} 500 195 0 0 {name=l9 lab=nb1}
N 500 260 500 280 {lab=vss}
N 500 160 540 160 {lab=vss}
N 500 230 540 230 {lab=vss}
N 540 160 540 280 {lab=vss}
N 440 160 440 230 {lab=ng}
N 440 230 460 230 {lab=ng}
T {copies of unit cascode,
mult = 102} 645 10 0 0 0.2 0.2 {}
T {copies of the unit sink,
both halves, 102 pairs
(mult = 102 each)} 645 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -20 0 0 {name=R1 L=26.16 model=res_high_po_2p85 spiceprefix=X mult=1}
N 300 -80 300 -50 {lab=aref}
N 300 10 300 160 {lab=ng}
N 300 160 360 160 {lab=ng}
N 360 160 460 160 {lab=ng}
C {devices/lab_wire.sym} 420 160 0 0 {name=l5 lab=ng}
N 280 -20 240 -20 {lab=vss}
N 240 -20 240 280 {lab=vss}
T {one rb segment,
no dc current} 120 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 220 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
N 360 190 360 160 {lab=ng}
N 360 250 360 280 {lab=vss}
T {3.2 pf holds ng
on code steps} 110 190 0 0 0.2 0.2 {}
T {cascode bias} 840 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -360 0 0 {name=MP9 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -160 0 0 {name=MC9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 900 -480 900 -390 {lab=vdd}
N 900 -390 900 -360 {lab=vdd}
N 860 -440 860 -360 {lab=pbias}
N 860 -260 860 -160 {lab=pcas}
N 900 -330 900 -190 {lab=pd9}
C {devices/lab_wire.sym} 900 -295 0 0 {name=l6 lab=pd9}
N 900 -160 1030 -160 {lab=vdd}
N 1030 -160 1030 -480 {lab=vdd}
N 900 -130 900 -80 {lab=ncas}
T {mirror unit, 1 ua} 1045 -370 0 0 0.2 0.2 {}
T {lvt cascode unit} 1045 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 20 0 0 {name=MR2 L=1 W=0.5 nf=1 mult=13 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=MR1 L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -80 900 -10 {lab=ncas}
N 860 20 860 -80 {lab=ncas}
N 860 -80 900 -80 {lab=ncas}
N 860 20 860 160 {lab=ncas}
N 900 50 900 130 {lab=rep}
C {devices/lab_wire.sym} 900 90 0 0 {name=l7 lab=rep}
N 900 20 1060 20 {lab=vss}
N 1060 20 1060 280 {lab=vss}
N 900 160 900 190 {lab=vss}
N 900 190 900 280 {lab=vss}
T {cascode copies,
13 carry 1 ua (mult = 13)} 1075 10 0 0 0.2 0.2 {}
T {triode, sets sink vds
near 0.27 v} 1075 150 0 0 0.2 0.2 {}
N 900 -80 1340 -80 {lab=ncas}
N 1340 -80 1560 -80 {lab=ncas}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -20 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1340 -50 1340 -80 {lab=ncas}
N 1340 10 1340 280 {lab=vss}
T {1.8 pf holds ncas} 1355 30 0 0 0.2 0.2 {}
