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
C {devices/iopin.sym} 2200 940 0 0 {name=p5 lab=aref}
C {devices/ipin.sym} -400 -10 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -400 20 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -400 50 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} -400 80 0 0 {name=p9 lab=b3}
N -400 -10 -340 -10 {lab=b0}
N -400 20 -340 20 {lab=b1}
N -400 50 -340 50 {lab=b2}
N -400 80 -340 80 {lab=b3}
N -400 -300 2100 -300 {lab=vdd}
N -400 300 2100 300 {lab=vss}
T {mirror unit into four nmos diodes, one copy into eight step diodes} -20 -380 0 0 0.3 0.3 {}
T {code drivers} 1340 -380 0 0 0.3 0.3 {}
T {binary step sources and steering switches} -20 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=MP1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -400 -220 -20 -220 {lab=pbias}
N -400 -100 -20 -100 {lab=pcas}
N 20 -300 20 -250 {lab=vdd}
N 20 -190 20 -130 {lab=pd1}
N 20 -220 150 -220 {lab=vdd}
N 150 -220 150 -300 {lab=vdd}
N 20 -100 150 -100 {lab=vdd}
N 150 -100 150 -220 {lab=vdd}
T {mirror unit, 1 ua} 165 -230 0 0 0.2 0.2 {}
T {lvt cascode unit} 165 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN[4:1] L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MN10 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MN9 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -70 20 130 {lab=nin}
N 20 130 20 190 {lab=nin}
C {devices/lab_wire.sym} 20 40 3 0 {name=l1 lab=nin}
N -20 220 -100 220 {lab=nin}
N -100 220 -100 130 {lab=nin}
N -100 130 20 130 {lab=nin}
N 20 130 300 130 {lab=nin}
N 300 130 300 220 {lab=nin}
N 300 220 380 220 {lab=nin}
N 300 130 700 130 {lab=nin}
N 700 130 700 220 {lab=nin}
N 700 220 780 220 {lab=nin}
N 20 250 20 300 {lab=vss}
N 20 220 150 220 {lab=vss}
N 150 220 150 300 {lab=vss}
N 420 250 420 300 {lab=vss}
N 420 220 550 220 {lab=vss}
N 550 220 550 300 {lab=vss}
N 820 250 820 300 {lab=vss}
N 820 220 950 220 {lab=vss}
N 950 220 950 300 {lab=vss}
N 420 190 420 160 {lab=aref}
N 420 160 480 160 {lab=aref}
C {devices/lab_pin.sym} 480 160 0 1 {name=l2 lab=aref}
T {four diode units,
250 na each, so a step
is 0.39 % of 8 ua} 165 205 0 0 0.2 0.2 {}
T {fixed pull of
8 steps, 250 na} 565 205 0 0 0.2 0.2 {}
T {one unit, 250 na
into the step diodes} 965 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -220 0 0 {name=MP[9:2] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 -300 820 -250 {lab=vdd}
N 820 -220 950 -220 {lab=vdd}
N 950 -220 950 -300 {lab=vdd}
N 820 -190 820 -150 {lab=pg}
N 820 -150 820 190 {lab=pg}
N 780 -220 740 -220 {lab=pg}
N 740 -220 740 -150 {lab=pg}
N 740 -150 820 -150 {lab=pg}
C {devices/lab_wire.sym} 820 40 3 0 {name=l3 lab=pg}
T {eight step diodes,
31.3 na each} 965 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -80 0 0 {name=MIP[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MIN[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 -300 1420 -110 {lab=vdd}
N 1420 110 1420 300 {lab=vss}
N 1420 -80 1530 -80 {lab=vdd}
N 1530 -80 1530 -300 {lab=vdd}
N 1420 80 1530 80 {lab=vss}
N 1530 80 1530 300 {lab=vss}
N 1380 -80 1360 -80 {lab=b3,b2,b1,b0}
N 1360 -80 1360 0 {lab=b3,b2,b1,b0}
N 1360 0 1360 80 {lab=b3,b2,b1,b0}
N 1360 80 1380 80 {lab=b3,b2,b1,b0}
N 1420 -50 1420 0 {lab=bn[3:0]}
N 1420 0 1420 50 {lab=bn[3:0]}
T {minimum size,
static code} 1545 -90 0 0 0.2 0.2 {}
T {minimum size} 1545 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -80 0 0 {name=MJP[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=MJN[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 -300 1820 -110 {lab=vdd}
N 1820 110 1820 300 {lab=vss}
N 1820 -80 1930 -80 {lab=vdd}
N 1930 -80 1930 -300 {lab=vdd}
N 1820 80 1930 80 {lab=vss}
N 1930 80 1930 300 {lab=vss}
N 1780 -80 1760 -80 {lab=bn[3:0]}
N 1760 -80 1760 0 {lab=bn[3:0]}
N 1760 0 1760 80 {lab=bn[3:0]}
N 1760 80 1780 80 {lab=bn[3:0]}
N 1820 -50 1820 0 {lab=bb[3:0]}
N 1820 0 1820 50 {lab=bb[3:0]}
T {minimum size,
static code} 1945 -90 0 0 0.2 0.2 {}
T {minimum size} 1945 70 0 0 0.2 0.2 {}
N 1360 0 1300 0 {lab=b3,b2,b1,b0}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l4 lab=b3,b2,b1,b0}
N 1420 0 1760 0 {lab=bn[3:0]}
C {devices/lab_wire.sym} 1600 0 0 0 {name=l5 lab=bn[3:0]}
N 1820 0 1960 0 {lab=bb[3:0]}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l6 lab=bb[3:0]}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MB1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 540 120 590 {lab=vdd}
N 120 620 230 620 {lab=vdd}
N 230 620 230 540 {lab=vdd}
N 40 620 80 620 {lab=pg}
C {devices/lab_pin.sym} 40 620 0 0 {name=l7 lab=pg}
T {copy of a step diode} 245 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 820 0 0 {name=MS0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 820 0 1 {name=MD0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 120 650 120 760 {lab=t0}
N 120 760 120 790 {lab=t0}
N 120 760 380 760 {lab=t0}
N 380 760 380 790 {lab=t0}
C {devices/lab_wire.sym} 250 760 0 0 {name=l8 lab=t0}
N 40 820 80 820 {lab=bn[0]}
C {devices/lab_pin.sym} 40 820 0 0 {name=l9 lab=bn[0]}
N 420 820 460 820 {lab=bb[0]}
C {devices/lab_pin.sym} 460 820 0 1 {name=l10 lab=bb[0]}
N 120 820 380 820 {lab=vdd}
C {devices/lab_wire.sym} 250 820 0 0 {name=l11 lab=vdd}
N 380 850 380 880 {lab=vss}
N 380 880 440 880 {lab=vss}
C {devices/lab_pin.sym} 440 880 0 1 {name=l12 lab=vss}
N 120 850 120 940 {lab=aref}
T {to aref, lvt for
a low on-voltage} 140 860 0 0 0.2 0.2 {}
T {dump to vss, same size} 250 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 620 0 0 {name=MB[3:2] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 680 540 680 590 {lab=vdd}
N 680 620 790 620 {lab=vdd}
N 790 620 790 540 {lab=vdd}
N 600 620 640 620 {lab=pg}
C {devices/lab_pin.sym} 600 620 0 0 {name=l13 lab=pg}
T {copies of a step diode} 805 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 820 0 0 {name=MS1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 820 0 1 {name=MD1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 650 680 760 {lab=t1}
N 680 760 680 790 {lab=t1}
N 680 760 940 760 {lab=t1}
N 940 760 940 790 {lab=t1}
C {devices/lab_wire.sym} 810 760 0 0 {name=l14 lab=t1}
N 600 820 640 820 {lab=bn[1]}
C {devices/lab_pin.sym} 600 820 0 0 {name=l15 lab=bn[1]}
N 980 820 1020 820 {lab=bb[1]}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l16 lab=bb[1]}
N 680 820 940 820 {lab=vdd}
C {devices/lab_wire.sym} 810 820 0 0 {name=l17 lab=vdd}
N 940 850 940 880 {lab=vss}
N 940 880 1000 880 {lab=vss}
C {devices/lab_pin.sym} 1000 880 0 1 {name=l18 lab=vss}
N 680 850 680 940 {lab=aref}
T {to aref, lvt for
a low on-voltage} 700 860 0 0 0.2 0.2 {}
T {dump to vss, same size} 810 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 620 0 0 {name=MB[7:4] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1240 540 1240 590 {lab=vdd}
N 1240 620 1350 620 {lab=vdd}
N 1350 620 1350 540 {lab=vdd}
N 1160 620 1200 620 {lab=pg}
C {devices/lab_pin.sym} 1160 620 0 0 {name=l19 lab=pg}
T {copies of a step diode} 1365 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 820 0 0 {name=MS2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 820 0 1 {name=MD2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1240 650 1240 760 {lab=t2}
N 1240 760 1240 790 {lab=t2}
N 1240 760 1500 760 {lab=t2}
N 1500 760 1500 790 {lab=t2}
C {devices/lab_wire.sym} 1370 760 0 0 {name=l20 lab=t2}
N 1160 820 1200 820 {lab=bn[2]}
C {devices/lab_pin.sym} 1160 820 0 0 {name=l21 lab=bn[2]}
N 1540 820 1580 820 {lab=bb[2]}
C {devices/lab_pin.sym} 1580 820 0 1 {name=l22 lab=bb[2]}
N 1240 820 1500 820 {lab=vdd}
C {devices/lab_wire.sym} 1370 820 0 0 {name=l23 lab=vdd}
N 1500 850 1500 880 {lab=vss}
N 1500 880 1560 880 {lab=vss}
C {devices/lab_pin.sym} 1560 880 0 1 {name=l24 lab=vss}
N 1240 850 1240 940 {lab=aref}
T {to aref, lvt for
a low on-voltage} 1260 860 0 0 0.2 0.2 {}
T {dump to vss, same size} 1370 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 620 0 0 {name=MB[15:8] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1800 540 1800 590 {lab=vdd}
N 1800 620 1910 620 {lab=vdd}
N 1910 620 1910 540 {lab=vdd}
N 1720 620 1760 620 {lab=pg}
C {devices/lab_pin.sym} 1720 620 0 0 {name=l25 lab=pg}
T {copies of a step diode} 1925 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 820 0 0 {name=MS3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 820 0 1 {name=MD3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1800 650 1800 760 {lab=t3}
N 1800 760 1800 790 {lab=t3}
N 1800 760 2060 760 {lab=t3}
N 2060 760 2060 790 {lab=t3}
C {devices/lab_wire.sym} 1930 760 0 0 {name=l26 lab=t3}
N 1720 820 1760 820 {lab=bn[3]}
C {devices/lab_pin.sym} 1720 820 0 0 {name=l27 lab=bn[3]}
N 2100 820 2140 820 {lab=bb[3]}
C {devices/lab_pin.sym} 2140 820 0 1 {name=l28 lab=bb[3]}
N 1800 820 2060 820 {lab=vdd}
C {devices/lab_wire.sym} 1930 820 0 0 {name=l29 lab=vdd}
N 2060 850 2060 880 {lab=vss}
N 2060 880 2120 880 {lab=vss}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l30 lab=vss}
N 1800 850 1800 940 {lab=aref}
T {to aref, lvt for
a low on-voltage} 1820 860 0 0 0.2 0.2 {}
T {dump to vss, same size} 1930 900 0 0 0.2 0.2 {}
N -100 540 2100 540 {lab=vdd}
C {devices/lab_pin.sym} -100 540 0 0 {name=l31 lab=vdd}
N 120 940 2200 940 {lab=aref}
