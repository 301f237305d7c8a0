v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up injector} -200 -460 0 0 0.6 0.6 {}
T {While the core is dead, pb sits near vdd, MS is off and the weak sink holds sns low,
so MI1 and MI2 pull nb and ncas up. Once the core runs, MS pulls sns to vdd and both
injectors end fully off (under 20 nA at every corner).
While en is low MEN opens the injectors' supply, so they stay off against the nb and ncas
that the core holds at vss, and MEA empties sns, so they fire at full drive as soon as en rises.
The weak sink alone leaves sns near 0.5 V at ss_cold, where the injectors would barely conduct.} -200 300 0 0 0.3 0.3 {}
T {sense 1.5 uA
MS : core mirror = 6.4 : 64} 30 -110 0 0 0.25 0.25 {}
T {6.4/12.8 lvt: a pb copy at the mirror's L,
so it sees current, not a voltage} 110 -210 0 0 0.2 0.2 {}
T {0.5/20, gate on vdd: weak sink,
0.06 to 0.4 uA over corners} 110 20 0 0 0.2 0.2 {}
T {0.5/20 diode: halves the
sink's drive} 110 150 0 0 0.2 0.2 {}
T {10x10 mim, 0.2 pF:
holds sns low on a ramp} 340 80 0 0 0.2 0.2 {}
T {2.5/1 pfet_01v8: high vt for a clean off,
2.5 times 1/1 for nb's gate area} 610 -200 0 0 0.2 0.2 {}
T {1/1: kicks ncas, high vt
as MI1} 950 -200 0 0 0.2 0.2 {}
T {4/0.5 pfet_01v8: injectors' supply,
open while en is low} 790 -350 0 0 0.2 0.2 {}
T {1/1 nfet_01v8: empties sns
while en is low} 460 190 0 0 0.2 0.2 {}
T {injection <= 20 nA once started} 540 90 0 0 0.25 0.25 {}
N -200 -240 440 -240 {lab=vdd}
N 440 -240 440 -380 {lab=vdd}
N 440 -380 760 -380 {lab=vdd}
N 700 -340 700 -380 {lab=vdd}
N 700 -310 760 -310 {lab=vdd}
N 760 -310 760 -380 {lab=vdd}
N 700 -280 700 -240 {lab=inj}
N 520 -240 940 -240 {lab=inj}
N 20 -190 20 -240 {lab=vdd}
N 20 -160 100 -160 {lab=vdd}
N 100 -160 100 -240 {lab=vdd}
N -200 -160 -20 -160 {lab=pb}
N 20 -130 20 -60 {lab=sns}
N 20 -60 20 10 {lab=sns}
N 20 -60 320 -60 {lab=sns}
N 320 -60 320 10 {lab=sns}
N 320 -60 440 -60 {lab=sns}
N 440 -60 440 -160 {lab=sns}
N 440 -160 480 -160 {lab=sns}
N 440 -60 780 -60 {lab=sns}
N 780 -60 780 -160 {lab=sns}
N 780 -160 820 -160 {lab=sns}
N -20 40 -80 40 {lab=vdd}
N 20 70 20 100 {lab=snk}
N 20 100 20 130 {lab=snk}
N 20 100 -40 100 {lab=snk}
N -40 100 -40 160 {lab=snk}
N -40 160 -20 160 {lab=snk}
N 20 190 20 240 {lab=vss}
N -200 240 320 240 {lab=vss}
N 20 40 100 40 {lab=vss}
N 100 40 100 160 {lab=vss}
N 20 160 100 160 {lab=vss}
N 100 160 100 240 {lab=vss}
N 320 70 320 240 {lab=vss}
N 400 130 400 -60 {lab=sns}
N 320 240 440 240 {lab=vss}
N 400 190 400 240 {lab=vss}
N 400 160 440 160 {lab=vss}
N 440 160 440 240 {lab=vss}
N 520 -190 520 -240 {lab=inj}
N 520 -160 600 -160 {lab=inj}
N 600 -160 600 -240 {lab=inj}
N 520 -130 520 40 {lab=nb}
N 520 40 1000 40 {lab=nb}
N 860 -190 860 -240 {lab=inj}
N 860 -160 940 -160 {lab=inj}
N 940 -160 940 -240 {lab=inj}
N 860 -130 860 -20 {lab=ncas}
N 860 -20 1000 -20 {lab=ncas}
C {devices/iopin.sym} -200 -240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 240 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -160 0 1 {name=p3 lab=pb}
C {devices/iopin.sym} 1000 40 0 0 {name=p4 lab=nb}
C {devices/iopin.sym} 1000 -20 0 0 {name=p5 lab=ncas}
C {devices/iopin.sym} -200 -300 0 1 {name=p7 lab=enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=MS L=12.8 W=6.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MK1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MK2 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 40 0 0 {name=CS W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=MI1 L=1 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -160 0 0 {name=MI2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 40 0 0 {name=l1 lab=vdd}
C {devices/lab_wire.sym} 240 -60 0 0 {name=l2 lab=sns}
C {devices/lab_wire.sym} 0 100 0 0 {name=l3 lab=snk}
C {sky130_fd_pr/pfet_01v8.sym} 680 -310 0 0 {name=MEN L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -310 0 0 {name=l4 lab=enb}
C {devices/lab_wire.sym} 800 -240 0 0 {name=l5 lab=inj}
C {sky130_fd_pr/nfet_01v8.sym} 380 160 0 0 {name=MEA L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 160 0 0 {name=l6 lab=enb}
