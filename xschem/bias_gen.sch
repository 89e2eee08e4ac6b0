v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 -560 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -120 120 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -240 0 0 {name=p3 lab=vref}
C {devices/opin.sym} 2100 380 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} 2100 440 0 0 {name=p5 lab=pcas}
N -120 -560 2040 -560 {lab=vdd}
N -120 120 2040 120 {lab=vss}
T {folded cascode ota} 140 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -340 0 0 {name=MT L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 360 -560 360 -370 {lab=vdd}
N 360 -370 360 -340 {lab=vdd}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l1 lab=pbias}
T {tail unit, 1 ua} 470 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -240 0 0 {name=M2 L=14 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -240 0 1 {name=M1 L=14 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 360 -310 360 -290 {lab=tail}
N 240 -290 480 -290 {lab=tail}
C {devices/lab_wire.sym} 300 -290 0 0 {name=l2 lab=tail}
N 240 -290 240 -270 {lab=tail}
N 480 -290 480 -270 {lab=tail}
N 240 -240 480 -240 {lab=vdd}
C {devices/lab_wire.sym} 360 -240 0 0 {name=l3 lab=vdd}
N -120 -240 200 -240 {lab=vref}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l4 lab=fb}
T {lvt pair, area for offset} 262 -190 0 0 0.2 0.2 {}
N 480 -210 480 -150 {lab=n3}
N 480 -150 700 -150 {lab=n3}
C {devices/lab_wire.sym} 600 -150 0 0 {name=l5 lab=n3}
N 240 -210 240 -90 {lab=n4}
N 240 -90 1100 -90 {lab=n4}
C {devices/lab_wire.sym} 400 -90 0 0 {name=l6 lab=n4}
C {sky130_fd_pr/pfet_01v8.sym} 680 -420 0 0 {name=M7 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 700 -560 700 -450 {lab=vdd}
N 700 -450 700 -420 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -420 0 0 {name=M8 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1100 -560 1100 -450 {lab=vdd}
N 1100 -450 1100 -420 {lab=vdd}
N 700 -390 700 -360 {lab=nd}
N 660 -420 660 -360 {lab=nd}
N 660 -360 1060 -360 {lab=nd}
N 1060 -360 1060 -420 {lab=nd}
C {devices/lab_wire.sym} 880 -360 0 0 {name=l7 lab=nd}
T {unit density, nd tracks pbias} 830 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -240 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -240 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 -360 700 -270 {lab=nd}
N 1100 -390 1100 -330 {lab=pbias}
N 1100 -330 1100 -270 {lab=pbias}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l8 lab=ncb}
N 700 -240 800 -240 {lab=vss}
C {devices/lab_pin.sym} 800 -240 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l10 lab=ncb}
N 1100 -240 1200 -240 {lab=vss}
C {devices/lab_pin.sym} 1200 -240 0 1 {name=l11 lab=vss}
T {fold cascodes, small vdsat} 830 -225 0 0 0.2 0.2 {}
N 700 -210 700 -150 {lab=n3}
N 1100 -210 1100 -90 {lab=n4}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3 L=12 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 0 700 30 {lab=vss}
N 700 30 700 120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 L=12 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 0 1100 30 {lab=vss}
N 1100 30 1100 120 {lab=vss}
N 700 -150 700 -30 {lab=n3}
N 1100 -90 1100 -30 {lab=n4}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=nbn}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l13 lab=nbn}
T {fold sinks, area for offset} 810 -15 0 0 0.2 0.2 {}
N 1100 -330 1300 -330 {lab=pbias}
N 1300 -330 1380 -330 {lab=pbias}
N 1380 -330 1460 -330 {lab=pbias}
N 1460 -330 1460 -520 {lab=pbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -400 2 0 {name=CP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 1380 -370 1380 -330 {lab=pbias}
N 1380 -430 1380 -560 {lab=vdd}
T {about 5 pf,
sets loop pole} 1240 -470 0 0 0.2 0.2 {}
T {reference units and rb} 1560 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -420 0 0 {name=MR[9..0] L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1660 -560 1660 -450 {lab=vdd}
N 1660 -450 1660 -420 {lab=vdd}
N 1460 -520 1620 -520 {lab=pbias}
N 1620 -520 1620 -420 {lab=pbias}
C {devices/lab_wire.sym} 1540 -520 0 0 {name=l14 lab=pbias}
T {mirror units, i_ref/10 each} 1780 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -240 0 1 {name=MC[9..0] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1660 -390 1660 -270 {lab=xr}
C {devices/lab_wire.sym} 1660 -330 3 0 {name=l15 lab=xr}
N 1660 -240 1560 -240 {lab=vdd}
C {devices/lab_pin.sym} 1560 -240 0 0 {name=l16 lab=vdd}
T {lvt cascodes, low gate} 1760 -270 0 0 0.2 0.2 {}
N 1660 -210 1660 -150 {lab=fb}
C {devices/lab_pin.sym} 1660 -150 0 1 {name=l17 lab=fb}
C {sky130_fd_pr/res_high_po_2p85.sym} 1660 -20 0 0 {name=RB[1..16] L=26.16 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l18 lab=fb,r[1..15]}
C {devices/lab_pin.sym} 1660 10 0 0 {name=l19 lab=r[1..15],vss}
N 1640 -20 1540 -20 {lab=vss}
N 1540 -20 1540 120 {lab=vss}
T {sixteen in series from fb to vss,
same segment as rf} 1780 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -240 0 1 {name=l20 lab=pcas}
C {devices/lab_pin.sym} -120 340 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -120 1020 0 0 {name=l22 lab=vss}
N -120 340 2040 340 {lab=vdd}
N -120 1020 2040 1020 {lab=vss}
C {devices/lab_pin.sym} 800 380 0 0 {name=l23 lab=pbias}
N 800 380 2100 380 {lab=pbias}
C {devices/lab_pin.sym} 60 570 0 0 {name=l24 lab=pcas}
N 60 570 200 570 {lab=pcas}
N 200 570 320 570 {lab=pcas}
N 320 570 460 570 {lab=pcas}
N 460 570 500 570 {lab=pcas}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 2 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 200 530 200 570 {lab=pcas}
N 200 470 200 340 {lab=vdd}
T {0.8 pf to vdd, pcas follows
supply steps as pbias does} 30 400 0 0 0.2 0.2 {}
T {output mirrors} 400 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 480 0 0 {name=MCD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 340 500 450 {lab=vdd}
N 500 450 500 480 {lab=vdd}
N 460 480 460 570 {lab=pcas}
N 500 510 500 570 {lab=pcas}
T {narrow lvt diode
sets unit vsd} 630 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 1 {name=MCN L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 660 500 690 {lab=vss}
N 500 690 500 1020 {lab=vss}
N 500 570 500 630 {lab=pcas}
T {copy of mhn, 1 ua} 570 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 480 0 0 {name=MH1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 900 340 900 450 {lab=vdd}
N 900 450 900 480 {lab=vdd}
N 860 380 860 480 {lab=pbias}
T {unit copy, 1 ua} 1030 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 660 0 1 {name=MHN L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 660 900 690 {lab=vss}
N 900 690 900 1020 {lab=vss}
N 900 510 900 600 {lab=ncb}
N 900 600 900 630 {lab=ncb}
N 940 660 940 600 {lab=ncb}
N 940 600 900 600 {lab=ncb}
N 900 600 540 600 {lab=ncb}
N 540 600 540 660 {lab=ncb}
C {devices/lab_wire.sym} 700 600 0 0 {name=l25 lab=ncb}
T {narrow diode sets ncb} 970 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 480 0 0 {name=MH2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1300 340 1300 450 {lab=vdd}
N 1300 450 1300 480 {lab=vdd}
N 1260 380 1260 480 {lab=pbias}
T {unit copy, 1 ua} 1430 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=MNBC L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 660 1260 660 {lab=ncb}
N 1300 510 1300 630 {lab=nbn}
C {devices/lab_wire.sym} 1300 570 3 0 {name=l26 lab=nbn}
N 1300 660 1400 660 {lab=vss}
C {devices/lab_pin.sym} 1400 660 0 1 {name=l27 lab=vss}
T {twice m5 at
twice current} 1450 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=MNB L=12 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 900 1300 930 {lab=vss}
N 1300 930 1300 1020 {lab=vss}
N 1300 690 1300 870 {lab=nby}
C {devices/lab_wire.sym} 1300 780 3 0 {name=l28 lab=nby}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l29 lab=nbn}
T {replica of fold sink} 1430 885 0 0 0.2 0.2 {}
T {start-up} 1650 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MSU1 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1700 340 1700 450 {lab=vdd}
N 1700 450 1700 480 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=MSU2 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1700 510 1700 630 {lab=su}
C {devices/lab_wire.sym} 1700 570 3 0 {name=l30 lab=su}
N 1660 480 1660 660 {lab=vss}
N 1660 660 1620 660 {lab=vss}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l31 lab=vss}
N 1700 660 1800 660 {lab=vdd}
C {devices/lab_pin.sym} 1800 660 0 1 {name=l32 lab=vdd}
T {long weak
pull-ups} 1830 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=MSD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 900 1700 930 {lab=vss}
N 1700 930 1700 1020 {lab=vss}
N 1700 690 1700 750 {lab=st}
N 1700 750 1700 870 {lab=st}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l33 lab=ncb}
T {outruns pull-ups once biased} 1720 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 900 0 0 {name=MS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1960 900 1960 930 {lab=vss}
N 1960 930 1960 1020 {lab=vss}
N 1700 750 1920 750 {lab=st}
N 1920 750 1920 900 {lab=st}
C {devices/lab_wire.sym} 1800 750 0 0 {name=l34 lab=st}
N 1960 870 1960 380 {lab=pbias}
T {small, pulls
pbias low} 2090 885 0 0 0.2 0.2 {}
