v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -240 40 0 0 {name=p3 lab=vsum}
C {devices/iopin.sym} 1780 -300 0 1 {name=p4 lab=sum}
C {devices/opin.sym} 2200 0 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -240 -500 0 0 {name=p6 lab=pbias}
C {devices/ipin.sym} -240 -280 0 0 {name=p7 lab=pcas}
N -240 -600 2720 -600 {}
N -240 300 2720 300 {}
T {bias} -40 -690 0 0 0.3 0.3 {}
T {input pair, cascodes and mirror load} 380 -690 0 0 0.3 0.3 {}
T {miller compensation} 1000 -690 0 0 0.3 0.3 {}
T {output stage} 1340 -690 0 0 0.3 0.3 {}
T {feedback} 1660 -690 0 0 0.3 0.3 {}
T {clamp on sum} 2140 -690 0 0 0.3 0.3 {}
N -240 -500 -20 -500 {}
N -240 -280 -20 -280 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M10,M11 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -600 20 -530 {}
N 20 -530 20 -500 {}
N 20 -470 20 -310 {}
C {devices/lab_wire.sym} 20 -462 3 0 {name=l1 lab=nbias_u0,nbias_u1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -280 0 0 {name=M12,M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -280 150 -280 {}
N 150 -280 150 -600 {}
N 20 -250 20 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 140 0 1 {name=M8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 60 140 60 80 {}
N 20 80 650 80 {}
C {devices/lab_wire.sym} 300 80 0 0 {name=l2 lab=nbias}
N 20 170 20 140 {}
N 20 170 20 300 {}
T {bias units, 1 ua each} 165 -510 0 0 0.2 0.2 {}
T {unit cascodes} 165 -290 0 0 0.2 0.2 {}
T {2 ua diode, one finger
of the tail and the sink} 100 150 0 0 0.2 0.2 {}
N -240 40 -180 40 {}
C {devices/lab_pin.sym} -180 40 0 1 {name=l3 lab=vsum}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -500 0 1 {name=M3 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=M4 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 560 -600 560 -530 {}
N 560 -530 560 -500 {}
N 560 -470 560 -270 {}
N 820 -600 820 -530 {}
N 820 -530 820 -500 {}
N 820 -470 820 -270 {}
N 600 -500 780 -500 {}
N 690 -500 690 -440 {}
N 690 -440 560 -440 {}
C {devices/lab_wire.sym} 560 -360 3 0 {name=l4 lab=n2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -240 0 1 {name=M1C L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -240 0 0 {name=M2C L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 600 -240 780 -240 {}
C {devices/lab_wire.sym} 690 -240 0 0 {name=l5 lab=nclamp}
N 560 -240 480 -240 {}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l6 lab=vss}
N 820 -240 870 -240 {}
C {devices/lab_pin.sym} 870 -240 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -100 0 0 {name=M1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -100 0 1 {name=M2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 560 -210 560 -130 {}
N 820 -210 820 -130 {}
C {devices/lab_wire.sym} 560 -190 3 0 {name=l8 lab=x1}
C {devices/lab_wire.sym} 820 -190 3 0 {name=l9 lab=x2}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l10 lab=sum}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l11 lab=vsum}
N 560 -100 820 -100 {}
C {devices/lab_wire.sym} 690 -100 0 0 {name=l12 lab=vss}
N 560 -70 560 -40 {}
N 560 -40 820 -40 {}
N 820 -40 820 -70 {}
N 690 -40 690 50 {}
C {devices/lab_wire.sym} 760 -40 0 0 {name=l13 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 670 80 0 0 {name=M5 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 690 110 690 80 {}
N 690 110 690 300 {}
T {mirror load, lvt like m6
long for gain and offset,
two 8 um fingers, drawn abba} 460 -520 0 1 0.2 0.2 {}
T {matches m3} 940 -510 0 0 0.2 0.2 {}
T {cascode, gain of m1
alone is 100} 430 -260 0 1 0.2 0.2 {}
T {matches m1c} 920 -250 0 0 0.2 0.2 {}
T {weak inversion
6 ua each, gm 130 us} 470 -120 0 1 0.2 0.2 {}
T {matches m1} 920 -110 0 0 0.2 0.2 {}
T {12 ua tail
six diode fingers} 810 60 0 0 0.2 0.2 {}
N 820 -380 1320 -380 {}
N 1320 -380 1320 -500 {}
N 1320 -500 1360 -500 {}
C {devices/lab_wire.sym} 960 -380 0 0 {name=l14 lab=n1}
T {first stage output} 880 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -300 0 0 {name=R1 L=26.16 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -200 0 0 {name=R2 L=26.16 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -70 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 1060 -380 1060 -330 {}
N 1060 -270 1060 -230 {}
N 1060 -170 1060 -100 {}
N 1060 -40 1060 0 {}
C {devices/lab_wire.sym} 1060 -270 3 0 {name=l15 lab=nz}
C {devices/lab_wire.sym} 1060 -160 3 0 {name=l16 lab=ncomp}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l18 lab=vss}
T {rz, two rf segments
over 3.6/gm6} 1180 -320 0 0 0.2 0.2 {}
T {second rz segment} 1180 -210 0 0 0.2 0.2 {}
T {cc 5 pf
half the load} 1180 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -500 0 0 {name=M6 L=1 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 80 0 0 {name=M7 L=1 W=100 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 -600 1400 -530 {}
N 1400 -530 1400 -500 {}
N 1400 -470 1400 50 {}
N 1400 110 1400 80 {}
N 1400 110 1400 300 {}
C {devices/lab_pin.sym} 1360 80 0 0 {name=l19 lab=nbias}
T {gm 600 us at 60 ua
vsg 0.85 v at 180 ua} 1530 -520 0 0 0.2 0.2 {}
T {50 ua sink
25 diode fingers} 1530 60 0 0 0.2 0.2 {}
N 1060 0 1400 0 {}
N 1400 0 2200 0 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 -160 0 0 {name=R[25:10] L=26.16 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1700 -190 1700 -230 {}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l20 lab=rf[15:1],sum}
N 1700 -130 1700 -90 {}
C {devices/lab_pin.sym} 1700 -90 0 1 {name=l21 lab=out,rf[15:1]}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l22 lab=vss}
T {rf, 16 segments
each the same as rb} 1630 -180 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -140 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
N 1780 -300 2160 -300 {}
N 1900 -300 1900 -170 {}
N 1900 -110 1900 0 {}
T {cf 2 pf
rf cf near 100 ns} 1915 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 -380 0 1 {name=M25 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2160 -600 2160 -410 {}
N 2160 -350 2160 -300 {}
N 2160 -380 2060 -380 {}
C {devices/lab_pin.sym} 2060 -380 0 0 {name=l24 lab=vss}
T {four replicas of m24
8 ua at 0.46 v} 2140 -490 0 1 0.2 0.2 {}
N 2200 -380 2340 -380 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -290 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 2240 -380 2240 -320 {}
N 2240 -260 2240 -230 {}
C {devices/lab_pin.sym} 2240 -230 0 0 {name=l25 lab=vss}
T {holds the clamp gate
on a fast edge} 2180 -205 0 0 0.2 0.2 {}
N 2300 -380 2300 -440 {}
N 2300 -440 2380 -440 {}
C {devices/lab_wire.sym} 2310 -440 0 0 {name=l26 lab=nclamp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 -380 0 0 {name=M24 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -520 0 0 {name=M20,M21 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2380 -600 2380 -550 {}
N 2380 -550 2380 -520 {}
N 2380 -490 2380 -410 {}
C {devices/lab_pin.sym} 2340 -520 0 0 {name=l27 lab=pbias}
N 2380 -380 2480 -380 {}
C {devices/lab_pin.sym} 2480 -380 0 1 {name=l28 lab=vss}
T {replica of m25
at 2 ua} 2520 -390 0 0 0.2 0.2 {}
T {units without cascode
(no room)} 2500 -530 0 0 0.2 0.2 {}
N 2380 -350 2380 -310 {}
C {devices/lab_pin.sym} 2380 -310 0 1 {name=l29 lab=clamp_ref}
C {sky130_fd_pr/res_high_po_0p69.sym} 2380 -200 0 0 {name=R[34:30] L=96 model=res_high_po_0p69 spiceprefix=X mult=1}
N 2380 -230 2380 -260 {}
C {devices/lab_pin.sym} 2380 -260 0 1 {name=l30 lab=rr[4:1],clamp_ref}
N 2380 -170 2380 -130 {}
C {devices/lab_pin.sym} 2380 -130 0 1 {name=l31 lab=vss,rr[4:1]}
C {devices/lab_pin.sym} 2360 -200 0 0 {name=l32 lab=vss}
T {4.6 rb in five segments
0.46 v at 2 ua} 2400 -110 0 0 0.2 0.2 {}
