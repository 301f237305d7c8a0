v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pin inverters} -300 -340 0 0 0.6 0.6 {}
T {Each pin is a static CMOS level, so the inverters carry no current once it settles.
Long channels keep the off device's leakage under a nanoampere at ff_hot.} -300 280 0 0 0.3 0.3 {}
T {1/2 pfet_01v8: long L,
high vt, tens of pA off} 60 -170 0 0 0.2 0.2 {}
T {1/2 nfet_01v8: long L,
as MP1} 60 110 0 0 0.2 0.2 {}
T {MP2, MN2: as MP1, MN1} 520 -170 0 0 0.2 0.2 {}
T {MP3, MN3: as MP1, MN1} 980 -170 0 0 0.2 0.2 {}
N -300 -200 1060 -200 {lab=vdd}
N -300 200 1060 200 {lab=vss}
N 20 -130 20 -200 {lab=vdd}
N 20 -100 80 -100 {lab=vdd}
N 80 -100 80 -200 {lab=vdd}
N 20 -70 20 -20 {lab=enb}
N 20 -20 20 30 {lab=enb}
N 20 -20 200 -20 {lab=enb}
N 20 90 20 200 {lab=vss}
N 20 60 80 60 {lab=vss}
N 80 60 80 200 {lab=vss}
N -20 -100 -20 -20 {lab=en}
N -20 -20 -20 60 {lab=en}
N -180 -20 -20 -20 {lab=en}
N 480 -130 480 -200 {lab=vdd}
N 480 -100 540 -100 {lab=vdd}
N 540 -100 540 -200 {lab=vdd}
N 480 -70 480 -20 {lab=mix0b}
N 480 -20 480 30 {lab=mix0b}
N 480 -20 660 -20 {lab=mix0b}
N 480 90 480 200 {lab=vss}
N 480 60 540 60 {lab=vss}
N 540 60 540 200 {lab=vss}
N 440 -100 440 -20 {lab=mix0}
N 440 -20 440 60 {lab=mix0}
N 280 -20 440 -20 {lab=mix0}
N 940 -130 940 -200 {lab=vdd}
N 940 -100 1000 -100 {lab=vdd}
N 1000 -100 1000 -200 {lab=vdd}
N 940 -70 940 -20 {lab=mix1b}
N 940 -20 940 30 {lab=mix1b}
N 940 -20 1120 -20 {lab=mix1b}
N 940 90 940 200 {lab=vss}
N 940 60 1000 60 {lab=vss}
N 1000 60 1000 200 {lab=vss}
N 900 -100 900 -20 {lab=mix1}
N 900 -20 900 60 {lab=mix1}
N 740 -20 900 -20 {lab=mix1}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 200 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -180 -20 0 1 {name=p3 lab=en}
C {devices/iopin.sym} 280 -20 0 1 {name=p4 lab=mix0}
C {devices/iopin.sym} 740 -20 0 1 {name=p5 lab=mix1}
C {devices/iopin.sym} 200 -20 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} 660 -20 0 0 {name=p7 lab=mix0b}
C {devices/iopin.sym} 1120 -20 0 0 {name=p8 lab=mix1b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -100 0 0 {name=MP2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=MN2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -100 0 0 {name=MP3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 0 {name=MN3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
