v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 200 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=d}
C {devices/opin.sym} 1200 0 0 0 {name=p4 lab=on}
C {devices/opin.sym} 820 0 0 0 {name=p5 lab=off}
N -200 -200 1080 -200 {lab=vdd}
N -200 200 1080 200 {lab=vss}
T {input inverters} -40 -270 0 0 0.3 0.3 {}
T {off stage} 640 -270 0 0 0.3 0.3 {}
T {on stage} 1020 -270 0 0 0.3 0.3 {}
T {each stage rises fast and falls slowly, so a switch turns on before its partner turns off} -40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -200 20 -110 {lab=vdd}
N 20 -110 20 -80 {lab=vdd}
N 20 -50 20 0 {lab=db}
N 20 0 20 50 {lab=db}
N 20 80 20 110 {lab=vss}
N 20 110 20 200 {lab=vss}
N -120 0 -40 0 {lab=d}
N -40 -80 -40 0 {lab=d}
N -40 0 -40 80 {lab=d}
N -40 -80 -20 -80 {lab=d}
N -40 80 -20 80 {lab=d}
T {small input inverter} 130 -90 0 0 0.2 0.2 {}
T {minimum nmos} 130 70 0 0 0.2 0.2 {}
N 20 0 300 0 {lab=db}
C {devices/lab_wire.sym} 200 0 0 0 {name=l2 lab=db}
C {sky130_fd_pr/pfet_01v8.sym} 340 -80 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 80 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 -200 360 -110 {lab=vdd}
N 360 -110 360 -80 {lab=vdd}
N 360 -50 360 0 {lab=dp}
N 360 0 360 50 {lab=dp}
N 360 80 360 110 {lab=vss}
N 360 110 360 200 {lab=vss}
N 300 -80 300 0 {lab=db}
N 300 0 300 80 {lab=db}
N 300 -80 320 -80 {lab=db}
N 300 80 320 80 {lab=db}
T {small, drives the off stage} 470 -90 0 0 0.2 0.2 {}
T {minimum nmos} 470 70 0 0 0.2 0.2 {}
N 360 0 640 0 {lab=dp}
C {devices/lab_wire.sym} 540 0 0 0 {name=l3 lab=dp}
C {sky130_fd_pr/pfet_01v8.sym} 680 -80 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 80 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 -200 700 -110 {lab=vdd}
N 700 -110 700 -80 {lab=vdd}
N 700 -50 700 0 {lab=off}
N 700 0 700 50 {lab=off}
N 700 80 700 110 {lab=vss}
N 700 110 700 200 {lab=vss}
N 640 -80 640 0 {lab=dp}
N 640 0 640 80 {lab=dp}
N 640 -80 660 -80 {lab=dp}
N 640 80 660 80 {lab=dp}
N 700 0 820 0 {lab=off}
T {same as the on stage} 730 -160 0 0 0.2 0.2 {}
T {same as the on stage} 730 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 0 0 0 {name=l1 lab=db}
N 960 0 1020 0 {lab=db}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -80 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 80 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 -200 1080 -110 {lab=vdd}
N 1080 -110 1080 -80 {lab=vdd}
N 1080 -50 1080 0 {lab=on}
N 1080 0 1080 50 {lab=on}
N 1080 80 1080 110 {lab=vss}
N 1080 110 1080 200 {lab=vss}
N 1020 -80 1020 0 {lab=db}
N 1020 0 1020 80 {lab=db}
N 1020 -80 1040 -80 {lab=db}
N 1020 80 1040 80 {lab=db}
N 1080 0 1200 0 {lab=on}
T {strong pull-up, fast rise} 1110 -160 0 0 0.2 0.2 {}
T {weak pull-down, slow fall} 1110 140 0 0 0.2 0.2 {}
