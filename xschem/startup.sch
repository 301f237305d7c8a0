v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=pb}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=nb}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=ncas}
T {typed out by xschem/startup.tcl} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MS L=8 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=sns}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {senses core current, 0.56 ua} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MK1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=sns}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=snk}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {weak sink, 0.06-0.4 ua} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MK2 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=snk}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=snk}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {diode halves the sink drive} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CS W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l13 lab=sns}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l14 lab=vss}
T {holds sns low on a ramp} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MI1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=nb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 lab=sns}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l18 lab=vdd}
T {injector, high vt for a clean off} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MI2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l19 lab=ncas}
C {devices/lab_pin.sym} 580 300 0 0 {name=l20 lab=sns}
C {devices/lab_pin.sym} 620 270 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 1 {name=l22 lab=vdd}
T {kicks ncas} 660 290 0 0 0.2 0.2 {}
