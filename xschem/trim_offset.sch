v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -400 -100 0 0 {name=p4 lab=pcas}
C {devices/opin.sym} 2700 1020 0 0 {name=p5 lab=sum}
C {devices/ipin.sym} -400 -10 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -400 20 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -400 50 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} -400 80 0 0 {name=p9 lab=b3}
N -400 -10 -340 -10 {lab=b0}
N -400 20 -340 20 {lab=b1}
N -400 50 -340 50 {lab=b2}
N -400 80 -340 80 {lab=b3}
N -400 -300 1700 -300 {lab=vdd}
N -400 300 1700 300 {lab=vss}
T {mirror bank, 2/3 of a unit into 17 diodes} -20 -380 0 0 0.3 0.3 {}
T {code drivers} 940 -380 0 0 0.3 0.3 {}
T {binary sources, cascodes and steering switches} -20 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=MU L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MUC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -400 -220 -20 -220 {lab=pbias}
N -400 -100 -20 -100 {lab=pcas}
N 20 -300 20 -250 {lab=vdd}
N 20 -190 20 -130 {lab=xu}
N 20 -220 150 -220 {lab=vdd}
N 150 -220 150 -300 {lab=vdd}
N 20 -100 150 -100 {lab=vdd}
N 150 -100 150 -220 {lab=vdd}
T {mirror unit, 1 ua} 165 -230 0 0 0.2 0.2 {}
T {unit cascode} 165 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MND3,MND2,MND1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MNO2,MNO1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -70 20 130 {lab=nt}
N 20 130 20 190 {lab=nt}
C {devices/lab_wire.sym} 20 40 3 0 {name=l1 lab=nt}
N -20 220 -100 220 {lab=nt}
N -100 220 -100 130 {lab=nt}
N -100 130 20 130 {lab=nt}
N 20 130 300 130 {lab=nt}
N 300 130 300 220 {lab=nt}
N 300 220 380 220 {lab=nt}
N 20 250 20 300 {lab=vss}
N 20 220 150 220 {lab=vss}
N 150 220 150 300 {lab=vss}
N 420 250 420 300 {lab=vss}
N 420 220 550 220 {lab=vss}
N 550 220 550 300 {lab=vss}
T {three diodes,
1/3 ua each} 165 205 0 0 0.2 0.2 {}
T {two copies,
2/3 ua} 565 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -220 0 0 {name=MB[17:1] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -300 420 -250 {lab=vdd}
N 420 -220 550 -220 {lab=vdd}
N 550 -220 550 -300 {lab=vdd}
N 420 -190 420 -150 {lab=ptrim}
N 420 -150 420 190 {lab=ptrim}
N 380 -220 340 -220 {lab=ptrim}
N 340 -220 340 -150 {lab=ptrim}
N 340 -150 420 -150 {lab=ptrim}
C {devices/lab_wire.sym} 420 40 3 0 {name=l2 lab=ptrim}
T {17 diodes, 2/51 ua
= i_ref/255 each} 565 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MIP[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MIN[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -300 1020 -110 {lab=vdd}
N 1020 110 1020 300 {lab=vss}
N 1020 -80 1130 -80 {lab=vdd}
N 1130 -80 1130 -300 {lab=vdd}
N 1020 80 1130 80 {lab=vss}
N 1130 80 1130 300 {lab=vss}
N 980 -80 960 -80 {lab=b3,b2,b1,b0}
N 960 -80 960 0 {lab=b3,b2,b1,b0}
N 960 0 960 80 {lab=b3,b2,b1,b0}
N 960 80 980 80 {lab=b3,b2,b1,b0}
N 1020 -50 1020 0 {lab=bn[3:0]}
N 1020 0 1020 50 {lab=bn[3:0]}
T {minimum size,
static code} 1145 -90 0 0 0.2 0.2 {}
T {minimum size} 1145 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -80 0 0 {name=MBP[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MBN[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 -300 1420 -110 {lab=vdd}
N 1420 110 1420 300 {lab=vss}
N 1420 -80 1530 -80 {lab=vdd}
N 1530 -80 1530 -300 {lab=vdd}
N 1420 80 1530 80 {lab=vss}
N 1530 80 1530 300 {lab=vss}
N 1380 -80 1360 -80 {lab=bn[3:0]}
N 1360 -80 1360 0 {lab=bn[3:0]}
N 1360 0 1360 80 {lab=bn[3:0]}
N 1360 80 1380 80 {lab=bn[3:0]}
N 1420 -50 1420 0 {lab=bb[3:0]}
N 1420 0 1420 50 {lab=bb[3:0]}
T {minimum size,
static code} 1545 -90 0 0 0.2 0.2 {}
T {minimum size} 1545 70 0 0 0.2 0.2 {}
N 960 0 900 0 {lab=b3,b2,b1,b0}
C {devices/lab_pin.sym} 900 0 0 0 {name=l3 lab=b3,b2,b1,b0}
N 1020 0 1360 0 {lab=bn[3:0]}
C {devices/lab_wire.sym} 1200 0 0 0 {name=l4 lab=bn[3:0]}
N 1420 0 1560 0 {lab=bb[3:0]}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l5 lab=bb[3:0]}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MS0_1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 540 120 590 {lab=vdd}
N 120 620 230 620 {lab=vdd}
N 230 620 230 540 {lab=vdd}
N 40 620 80 620 {lab=ptrim}
C {devices/lab_pin.sym} 40 620 0 0 {name=l6 lab=ptrim}
T {copy of a bank diode} 245 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 740 0 0 {name=MC0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 40 740 80 740 {lab=pcas}
C {devices/lab_pin.sym} 40 740 0 0 {name=l7 lab=pcas}
N 120 740 230 740 {lab=vdd}
N 230 740 230 620 {lab=vdd}
T {1 finger, one per source} 245 730 0 0 0.2 0.2 {}
N 120 650 120 710 {lab=s0}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MON0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 1 {name=MOFF0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 770 120 840 {lab=y0}
N 120 840 120 870 {lab=y0}
N 120 840 380 840 {lab=y0}
N 380 840 380 870 {lab=y0}
C {devices/lab_wire.sym} 250 840 0 0 {name=l8 lab=y0}
N 40 900 80 900 {lab=bn[0]}
C {devices/lab_pin.sym} 40 900 0 0 {name=l9 lab=bn[0]}
N 420 900 460 900 {lab=bb[0]}
C {devices/lab_pin.sym} 460 900 0 1 {name=l10 lab=bb[0]}
N 120 900 380 900 {lab=vss}
C {devices/lab_wire.sym} 250 900 0 0 {name=l11 lab=vss}
N 380 930 380 960 {lab=vss}
N 380 960 440 960 {lab=vss}
C {devices/lab_pin.sym} 440 960 0 1 {name=l12 lab=vss}
N 120 930 120 1020 {lab=sum}
T {to sum, small
for low leakage} 140 940 0 0 0.2 0.2 {}
T {to vss, same size} 290 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 620 0 0 {name=MS1[2:1] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 680 540 680 590 {lab=vdd}
N 680 620 790 620 {lab=vdd}
N 790 620 790 540 {lab=vdd}
N 600 620 640 620 {lab=ptrim}
C {devices/lab_pin.sym} 600 620 0 0 {name=l13 lab=ptrim}
T {copies of a bank diode} 805 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 740 0 0 {name=MC1 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 600 740 640 740 {lab=pcas}
C {devices/lab_pin.sym} 600 740 0 0 {name=l14 lab=pcas}
N 680 740 790 740 {lab=vdd}
N 790 740 790 620 {lab=vdd}
T {2 fingers, one per source} 805 730 0 0 0.2 0.2 {}
N 680 650 680 710 {lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 660 900 0 0 {name=MON1 L=0.5 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 1 {name=MOFF1 L=0.5 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 680 770 680 840 {lab=y1}
N 680 840 680 870 {lab=y1}
N 680 840 940 840 {lab=y1}
N 940 840 940 870 {lab=y1}
C {devices/lab_wire.sym} 810 840 0 0 {name=l15 lab=y1}
N 600 900 640 900 {lab=bn[1]}
C {devices/lab_pin.sym} 600 900 0 0 {name=l16 lab=bn[1]}
N 980 900 1020 900 {lab=bb[1]}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l17 lab=bb[1]}
N 680 900 940 900 {lab=vss}
C {devices/lab_wire.sym} 810 900 0 0 {name=l18 lab=vss}
N 940 930 940 960 {lab=vss}
N 940 960 1000 960 {lab=vss}
C {devices/lab_pin.sym} 1000 960 0 1 {name=l19 lab=vss}
N 680 930 680 1020 {lab=sum}
T {to sum, 2 fingers, one per
source for headroom at 1.55 v} 700 940 0 0 0.2 0.2 {}
T {to vss, same size} 850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 620 0 0 {name=MS2[4:1] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1240 540 1240 590 {lab=vdd}
N 1240 620 1350 620 {lab=vdd}
N 1350 620 1350 540 {lab=vdd}
N 1160 620 1200 620 {lab=ptrim}
C {devices/lab_pin.sym} 1160 620 0 0 {name=l20 lab=ptrim}
T {copies of a bank diode} 1365 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 740 0 0 {name=MC2 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1160 740 1200 740 {lab=pcas}
C {devices/lab_pin.sym} 1160 740 0 0 {name=l21 lab=pcas}
N 1240 740 1350 740 {lab=vdd}
N 1350 740 1350 620 {lab=vdd}
T {4 fingers, one per source} 1365 730 0 0 0.2 0.2 {}
N 1240 650 1240 710 {lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 1220 900 0 0 {name=MON2 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 900 0 1 {name=MOFF2 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 770 1240 840 {lab=y2}
N 1240 840 1240 870 {lab=y2}
N 1240 840 1500 840 {lab=y2}
N 1500 840 1500 870 {lab=y2}
C {devices/lab_wire.sym} 1370 840 0 0 {name=l22 lab=y2}
N 1160 900 1200 900 {lab=bn[2]}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l23 lab=bn[2]}
N 1540 900 1580 900 {lab=bb[2]}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l24 lab=bb[2]}
N 1240 900 1500 900 {lab=vss}
C {devices/lab_wire.sym} 1370 900 0 0 {name=l25 lab=vss}
N 1500 930 1500 960 {lab=vss}
N 1500 960 1560 960 {lab=vss}
C {devices/lab_pin.sym} 1560 960 0 1 {name=l26 lab=vss}
N 1240 930 1240 1020 {lab=sum}
T {to sum, 4 fingers, one per
source for headroom at 1.55 v} 1260 940 0 0 0.2 0.2 {}
T {to vss, same size} 1410 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 620 0 0 {name=MS3_1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1800 540 1800 590 {lab=vdd}
N 1800 620 1910 620 {lab=vdd}
N 1910 620 1910 540 {lab=vdd}
N 1720 620 1760 620 {lab=ptrim}
C {devices/lab_pin.sym} 1720 620 0 0 {name=l27 lab=ptrim}
T {copy of a bank diode,
drawn apart for the benches} 1925 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2230 620 0 0 {name=MS3[8:2] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2250 540 2250 590 {lab=vdd}
N 2250 620 2360 620 {lab=vdd}
N 2360 620 2360 540 {lab=vdd}
N 2170 620 2210 620 {lab=ptrim}
C {devices/lab_pin.sym} 2170 620 0 0 {name=l28 lab=ptrim}
T {copies of a bank diode} 2375 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2230 740 0 0 {name=MC3 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2170 740 2210 740 {lab=pcas}
C {devices/lab_pin.sym} 2170 740 0 0 {name=l29 lab=pcas}
N 2250 740 2360 740 {lab=vdd}
N 2360 740 2360 620 {lab=vdd}
T {8 fingers, one per source} 2375 730 0 0 0.2 0.2 {}
N 1800 650 1800 680 {lab=s3}
N 1800 680 2250 680 {lab=s3}
N 2250 650 2250 680 {lab=s3}
N 2250 680 2250 710 {lab=s3}
C {devices/lab_wire.sym} 2030 680 0 0 {name=l30 lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 2230 900 0 0 {name=MON3 L=0.5 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2530 900 0 1 {name=MOFF3 L=0.5 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2250 770 2250 840 {lab=y3}
N 2250 840 2250 870 {lab=y3}
N 2250 840 2510 840 {lab=y3}
N 2510 840 2510 870 {lab=y3}
C {devices/lab_wire.sym} 2380 840 0 0 {name=l31 lab=y3}
N 2170 900 2210 900 {lab=bn[3]}
C {devices/lab_pin.sym} 2170 900 0 0 {name=l32 lab=bn[3]}
N 2550 900 2590 900 {lab=bb[3]}
C {devices/lab_pin.sym} 2590 900 0 1 {name=l33 lab=bb[3]}
N 2250 900 2510 900 {lab=vss}
C {devices/lab_wire.sym} 2380 900 0 0 {name=l34 lab=vss}
N 2510 930 2510 960 {lab=vss}
N 2510 960 2570 960 {lab=vss}
C {devices/lab_pin.sym} 2570 960 0 1 {name=l35 lab=vss}
N 2250 930 2250 1020 {lab=sum}
T {to sum, 8 fingers, one per
source for headroom at 1.55 v} 2270 940 0 0 0.2 0.2 {}
T {to vss, same size} 2420 980 0 0 0.2 0.2 {}
N -100 540 2500 540 {lab=vdd}
C {devices/lab_pin.sym} -100 540 0 0 {name=l36 lab=vdd}
N 120 1020 2700 1020 {lab=sum}
