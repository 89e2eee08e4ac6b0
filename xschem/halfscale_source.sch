v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 200 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -100 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -300 40 0 0 {name=p4 lab=pcas}
C {devices/opin.sym} 1200 120 0 0 {name=p5 lab=sum}
T {nine whole units and a 37/51 leg, 248/255 of i_ref} 0 -300 0 0 0.3 0.3 {}
N -300 -240 1140 -240 {lab=vdd}
N -300 200 -200 200 {lab=vss}
T {no device on vss} -180 192 0 0 0.2 0.2 {}
N -300 -100 -20 -100 {lab=pbias}
N -300 40 -20 40 {lab=pcas}
N -160 -100 -160 -170 {lab=pbias}
N -160 -170 740 -170 {lab=pbias}
N 340 -170 340 -100 {lab=pbias}
N 340 -100 380 -100 {lab=pbias}
N 740 -170 740 -100 {lab=pbias}
N 740 -100 780 -100 {lab=pbias}
N -120 40 -120 -30 {lab=pcas}
N -120 -30 740 -30 {lab=pcas}
N 340 -30 340 40 {lab=pcas}
N 340 40 380 40 {lab=pcas}
N 740 -30 740 40 {lab=pcas}
N 740 40 780 40 {lab=pcas}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP0 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 40 0 0 {name=MC0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -240 20 -130 {lab=vdd}
N 20 -70 20 10 {lab=x0}
C {devices/lab_wire.sym} 20 -50 3 0 {name=l1 lab=x0}
N 20 70 20 120 {lab=sum}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP[8:1] L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 40 0 0 {name=MC[8:1] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -240 420 -130 {lab=vdd}
N 420 -70 420 10 {lab=x[8:1]}
C {devices/lab_wire.sym} 420 -50 3 0 {name=l2 lab=x[8:1]}
N 420 70 420 120 {lab=sum}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPF L=4 W=2.51 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 40 0 0 {name=MCF L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -240 820 -130 {lab=vdd}
N 820 -70 820 10 {lab=xf}
C {devices/lab_wire.sym} 820 -50 3 0 {name=l3 lab=xf}
N 820 70 820 120 {lab=sum}
N 20 120 1200 120 {lab=sum}
N 20 -100 150 -100 {lab=vdd}
N 20 40 150 40 {lab=vdd}
N 150 40 150 -240 {lab=vdd}
N 420 -100 550 -100 {lab=vdd}
N 420 40 550 40 {lab=vdd}
N 550 40 550 -240 {lab=vdd}
N 820 -100 950 -100 {lab=vdd}
N 820 40 950 40 {lab=vdd}
N 950 40 950 -240 {lab=vdd}
T {mirror unit, i_ref/10
drawn apart as the
benches probe unit 0} 165 -120 0 0 0.2 0.2 {}
T {mirror units, i_ref/10} 565 -110 0 0 0.2 0.2 {}
T {w = 2.51 gives 0.7255 ua
at tt, same vsd as a unit} 965 -120 0 0 0.2 0.2 {}
T {unit cascode} 165 30 0 0 0.2 0.2 {}
T {unit cascodes} 565 30 0 0 0.2 0.2 {}
T {unit cascode} 965 30 0 0 0.2 0.2 {}
