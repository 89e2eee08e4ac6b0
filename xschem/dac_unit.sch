v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 280 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 620 -240 0 0 {name=p3 lab=sum}
C {devices/ipin.sym} -240 -20 0 0 {name=p4 lab=ng}
C {devices/ipin.sym} -240 -80 0 0 {name=p5 lab=ncas}
C {devices/ipin.sym} -240 -200 0 0 {name=p6 lab=on}
C {devices/ipin.sym} -240 -150 0 0 {name=p7 lab=off}
N -240 -300 580 -300 {lab=vdd}
N -240 280 580 280 {lab=vss}
T {differential switch} 160 -280 0 0 0.3 0.3 {}
T {every device carries mult = units, the copies
that one bit steers: the kit scales each draw
by 1/sqrt(l w mult), as for separate copies} 420 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=\"'units'\" ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 1 {name=M3 L=0.15 W=0.42 nf=1 mult=\"'units'\" ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -300 120 -180 {lab=vdd}
N 380 -240 380 -180 {lab=sum}
N 380 -240 620 -240 {lab=sum}
N -240 -150 80 -150 {lab=off}
N 420 -150 460 -150 {lab=on}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l1 lab=on}
N -240 -200 -180 -200 {lab=on}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l2 lab=on}
N 120 -120 120 -100 {lab=tail}
N 120 -100 380 -100 {lab=tail}
N 380 -120 380 -100 {lab=tail}
N 250 -100 250 -50 {lab=tail}
C {devices/lab_wire.sym} 320 -100 0 0 {name=l3 lab=tail}
N 120 -150 380 -150 {lab=vss}
C {devices/lab_wire.sym} 270 -150 0 0 {name=l4 lab=vss}
T {same as the on switch} -60 -190 0 0 0.2 0.2 {}
T {minimum size, light gate load} 480 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 -20 0 0 {name=M2 L=1 W=0.5 nf=1 mult=\"'units'\" ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 230 90 0 0 {name=M1 L=20 W=1 nf=1 mult=\"'units'\" ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 230 190 0 0 {name=M1B L=20 W=1 nf=1 mult=\"'units'\" ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -240 -80 -100 -80 {lab=ncas}
N -100 -80 -100 -20 {lab=ncas}
N -100 -20 210 -20 {lab=ncas}
N -240 -20 -160 -20 {lab=ng}
N -160 -20 -160 90 {lab=ng}
N -160 90 210 90 {lab=ng}
N 250 10 250 60 {lab=src}
C {devices/lab_wire.sym} 250 40 3 0 {name=l5 lab=src}
N 250 120 250 160 {lab=mid}
C {devices/lab_wire.sym} 250 140 3 0 {name=l6 lab=mid}
N 250 220 250 280 {lab=vss}
N 250 190 380 190 {lab=vss}
N -160 90 -160 190 {lab=ng}
N -160 190 210 190 {lab=ng}
N 250 -20 380 -20 {lab=vss}
N 250 90 380 90 {lab=vss}
N 380 -20 380 280 {lab=vss}
T {cascode and sink} 420 -50 0 0 0.3 0.3 {}
T {weak inversion keeps vdsat low} 420 -10 0 0 0.2 0.2 {}
T {sink in two halves, 40 um2 of gate:
0.86 % sigma measured, the msb carry
at 0.12 lsb sigma} 420 110 0 0 0.2 0.2 {}
