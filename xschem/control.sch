v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pin buffers} -600 -520 0 0 0.6 0.6 {}
T {Every pin buffer but en's is a gate on its pin and en, then an inverter, so a pin at any level draws no
current while en is low. The mixer pins have a NOR with enb, whose series pfet on enb is then off,
and the trim pins a NAND with en, whose series nfet on en is then off.
While en is low the mixer groups rest on (mix0g, mix1g high), with their sinks off, and the
string's switches rest off (trim0g .. trim3g low) with their dummies on. Both are harmless,
since the sinks and the string carry no current then.} -600 560 0 0 0.3 0.3 {}
T {C1 20x20 mim, 0.8 pF on vss: holds an open en
under 0.1 vdd while the supply ramps, against
the pfet gates on en that couple it up to 0.4 vdd,
so that enb rises and the keeper engages;
1 kohm from the driver charges it in under 1 ns} 380 120 0 0 0.2 0.2 {}
T {MP1 4/0.5, MN1 0.5/4: inverter skewed
high, so that enb rises with the supply
while an open en is coupled up to about
0.4 vdd by the pfet gates on it, and the
keeper then takes en low; tens of pA off} 60 -250 0 0 0.2 0.2 {}
T {MNK 0.5/4: keeper, on while enb is high,
so an open en stays low once it is low
and the IP reads as off; it meets no
current while en is driven high, and
under 20 uA for the inverter's delay
when en rises} 250 20 0 0 0.2 0.2 {}
T {MP2, MP2E, MN2, MN2E: NOR of mix0 and enb, 1/0.5,
since it drives only the bank's switch gates; its
series pfet on enb is off while en is low.
MP2I, MN2I: 1/0.5 inverter. While en is low the
group rests on (mix0g high, mix0b low): its sink is
off then, and its gate line stays near the level it
runs at, so imix wakes sooner at codes 01 to 11.
MP3 .. MN3I: as MP2 .. MN2I, for mix1} 500 -420 0 0 0.2 0.2 {}
T {MP4 8/0.35, MN4, MN4E 4/0.15: NAND of trim0 and
en. MP4E 1/0.5 acts only with en low, so it is small
to keep en's coupling to vdd low. MP4I 8/0.35, MN4I 2/0.15: inverter on trim0g,
the switch gate (0.15 pF), edges under 1 ns.
MN4T 4/0.15, MP4T 8/0.35: transmission gate, always
on, from the NAND to trim0b, the dummies' gates
(0.15 pF). It delays trim0b by about the inverter's
delay, so the dummies switch with the switch and
their charge cancels on the string rather than
arriving first. MP5 .. MP7T: as MP4 .. MP4T, for
trim1 .. trim3. The pfets are 0.35 long because a
0.15 pfet leaks about 150 nA at ff_hot.} 1300 -400 0 0 0.2 0.2 {}
N 20 -100 40 -100 {lab=vdd}
N 20 60 40 60 {lab=vss}
N 220 60 240 60 {lab=vss}
N 640 -220 660 -220 {lab=vdd}
N 640 -100 660 -100 {lab=vdd}
N 640 60 660 60 {lab=vss}
N 520 60 540 60 {lab=vss}
N 780 -100 800 -100 {lab=vdd}
N 780 60 800 60 {lab=vss}
N 1040 -220 1060 -220 {lab=vdd}
N 1040 -100 1060 -100 {lab=vdd}
N 1040 60 1060 60 {lab=vss}
N 920 60 940 60 {lab=vss}
N 1180 -100 1200 -100 {lab=vdd}
N 1180 60 1200 60 {lab=vss}
N 1320 -100 1340 -100 {lab=vdd}
N 1440 -100 1460 -100 {lab=vdd}
N 1440 60 1460 60 {lab=vss}
N 1440 180 1460 180 {lab=vss}
N 1580 -100 1600 -100 {lab=vdd}
N 1580 60 1600 60 {lab=vss}
N 1580 200 1600 200 {lab=vss}
N 1580 340 1600 340 {lab=vdd}
N 1720 -100 1740 -100 {lab=vdd}
N 1840 -100 1860 -100 {lab=vdd}
N 1840 60 1860 60 {lab=vss}
N 1840 180 1860 180 {lab=vss}
N 1980 -100 2000 -100 {lab=vdd}
N 1980 60 2000 60 {lab=vss}
N 1980 200 2000 200 {lab=vss}
N 1980 340 2000 340 {lab=vdd}
N 2120 -100 2140 -100 {lab=vdd}
N 2240 -100 2260 -100 {lab=vdd}
N 2240 60 2260 60 {lab=vss}
N 2240 180 2260 180 {lab=vss}
N 2380 -100 2400 -100 {lab=vdd}
N 2380 60 2400 60 {lab=vss}
N 2380 200 2400 200 {lab=vss}
N 2380 340 2400 340 {lab=vdd}
N 2520 -100 2540 -100 {lab=vdd}
N 2640 -100 2660 -100 {lab=vdd}
N 2640 60 2660 60 {lab=vss}
N 2640 180 2660 180 {lab=vss}
N 2780 -100 2800 -100 {lab=vdd}
N 2780 60 2800 60 {lab=vss}
N 2780 200 2800 200 {lab=vss}
N 2780 340 2800 340 {lab=vdd}
C {devices/iopin.sym} -600 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -360 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -320 0 1 {name=p3 lab=en}
C {devices/iopin.sym} -600 -280 0 1 {name=p4 lab=mix0}
C {devices/iopin.sym} -600 -240 0 1 {name=p5 lab=mix1}
C {devices/iopin.sym} -450 -200 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -450 -160 0 0 {name=p7 lab=mix0b}
C {devices/iopin.sym} -450 -120 0 0 {name=p8 lab=mix1b}
C {devices/iopin.sym} -600 -80 0 1 {name=p9 lab=trim0}
C {devices/iopin.sym} -600 -40 0 1 {name=p10 lab=trim1}
C {devices/iopin.sym} -600 0 0 1 {name=p11 lab=trim2}
C {devices/iopin.sym} -600 40 0 1 {name=p12 lab=trim3}
C {devices/iopin.sym} -450 80 0 0 {name=p13 lab=mix0g}
C {devices/iopin.sym} -450 120 0 0 {name=p14 lab=mix1g}
C {devices/iopin.sym} -450 160 0 0 {name=p15 lab=trim0g}
C {devices/iopin.sym} -450 200 0 0 {name=p16 lab=trim1g}
C {devices/iopin.sym} -450 240 0 0 {name=p17 lab=trim2g}
C {devices/iopin.sym} -450 280 0 0 {name=p18 lab=trim3g}
C {devices/iopin.sym} -450 320 0 0 {name=p19 lab=trim0b}
C {devices/iopin.sym} -450 360 0 0 {name=p20 lab=trim1b}
C {devices/iopin.sym} -450 400 0 0 {name=p21 lab=trim2b}
C {devices/iopin.sym} -450 440 0 0 {name=p22 lab=trim3b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNK L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 60 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -220 0 0 {name=MP2E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -100 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 60 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MN2E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -100 0 0 {name=MP2I L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 0 {name=MN2I L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -220 0 0 {name=MP3E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -100 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 60 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN3E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -100 0 0 {name=MP3I L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 60 0 0 {name=MN3I L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MP4E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -100 0 0 {name=MP4 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 60 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 180 0 0 {name=MN4E L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -100 0 0 {name=MP4I L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 60 0 0 {name=MN4I L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MN4T L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 340 0 0 {name=MP4T L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MP5E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -100 0 0 {name=MP5 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 60 0 0 {name=MN5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 180 0 0 {name=MN5E L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -100 0 0 {name=MP5I L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 60 0 0 {name=MN5I L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 200 0 0 {name=MN5T L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 340 0 0 {name=MP5T L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MP6E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -100 0 0 {name=MP6 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 60 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 180 0 0 {name=MN6E L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -100 0 0 {name=MP6I L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 60 0 0 {name=MN6I L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 200 0 0 {name=MN6T L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 340 0 0 {name=MP6T L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=MP7E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -100 0 0 {name=MP7 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 60 0 0 {name=MN7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 180 0 0 {name=MN7E L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -100 0 0 {name=MP7I L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 60 0 0 {name=MN7I L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 200 0 0 {name=MN7T L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 340 0 0 {name=MP7T L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 40 60 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 lab=en}
C {devices/lab_pin.sym} 180 60 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 220 90 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 240 60 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 340 30 0 1 {name=l13 lab=en}
C {devices/lab_pin.sym} 340 90 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 640 -190 0 1 {name=l15 lab=smix0}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l16 lab=enb}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l19 lab=mix0b}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l20 lab=mix0}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l21 lab=smix0}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 640 30 0 1 {name=l23 lab=mix0b}
C {devices/lab_pin.sym} 600 60 0 0 {name=l24 lab=mix0}
C {devices/lab_pin.sym} 640 90 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 660 60 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 520 30 0 1 {name=l27 lab=mix0b}
C {devices/lab_pin.sym} 480 60 0 0 {name=l28 lab=enb}
C {devices/lab_pin.sym} 520 90 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 540 60 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 780 -70 0 1 {name=l31 lab=mix0g}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l32 lab=mix0b}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 780 30 0 1 {name=l35 lab=mix0g}
C {devices/lab_pin.sym} 740 60 0 0 {name=l36 lab=mix0b}
C {devices/lab_pin.sym} 780 90 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 800 60 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1040 -190 0 1 {name=l39 lab=smix1}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=l40 lab=enb}
C {devices/lab_pin.sym} 1040 -250 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1060 -220 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1040 -70 0 1 {name=l43 lab=mix1b}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l44 lab=mix1}
C {devices/lab_pin.sym} 1040 -130 0 1 {name=l45 lab=smix1}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l47 lab=mix1b}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l48 lab=mix1}
C {devices/lab_pin.sym} 1040 90 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 920 30 0 1 {name=l51 lab=mix1b}
C {devices/lab_pin.sym} 880 60 0 0 {name=l52 lab=enb}
C {devices/lab_pin.sym} 920 90 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 940 60 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1180 -70 0 1 {name=l55 lab=mix1g}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l56 lab=mix1b}
C {devices/lab_pin.sym} 1180 -130 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l59 lab=mix1g}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l60 lab=mix1b}
C {devices/lab_pin.sym} 1180 90 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l63 lab=trim0n}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1340 -100 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1440 -70 0 1 {name=l67 lab=trim0n}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l68 lab=trim0}
C {devices/lab_pin.sym} 1440 -130 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l71 lab=trim0n}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l72 lab=trim0}
C {devices/lab_pin.sym} 1440 90 0 1 {name=l73 lab=strim0}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l75 lab=strim0}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l76 lab=en}
C {devices/lab_pin.sym} 1440 210 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l79 lab=trim0g}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l80 lab=trim0n}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1600 -100 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l83 lab=trim0g}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l84 lab=trim0n}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1600 60 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l87 lab=trim0b}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l89 lab=trim0n}
C {devices/lab_pin.sym} 1600 200 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l91 lab=trim0b}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1580 310 0 1 {name=l93 lab=trim0n}
C {devices/lab_pin.sym} 1600 340 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l95 lab=trim1n}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l96 lab=en}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1740 -100 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1840 -70 0 1 {name=l99 lab=trim1n}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l100 lab=trim1}
C {devices/lab_pin.sym} 1840 -130 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1860 -100 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l103 lab=trim1n}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l104 lab=trim1}
C {devices/lab_pin.sym} 1840 90 0 1 {name=l105 lab=strim1}
C {devices/lab_pin.sym} 1860 60 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1840 150 0 1 {name=l107 lab=strim1}
C {devices/lab_pin.sym} 1800 180 0 0 {name=l108 lab=en}
C {devices/lab_pin.sym} 1840 210 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1860 180 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1980 -70 0 1 {name=l111 lab=trim1g}
C {devices/lab_pin.sym} 1940 -100 0 0 {name=l112 lab=trim1n}
C {devices/lab_pin.sym} 1980 -130 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2000 -100 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l115 lab=trim1g}
C {devices/lab_pin.sym} 1940 60 0 0 {name=l116 lab=trim1n}
C {devices/lab_pin.sym} 1980 90 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1980 170 0 1 {name=l119 lab=trim1b}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l121 lab=trim1n}
C {devices/lab_pin.sym} 2000 200 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1980 370 0 1 {name=l123 lab=trim1b}
C {devices/lab_pin.sym} 1940 340 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1980 310 0 1 {name=l125 lab=trim1n}
C {devices/lab_pin.sym} 2000 340 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l127 lab=trim2n}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l128 lab=en}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2140 -100 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2240 -70 0 1 {name=l131 lab=trim2n}
C {devices/lab_pin.sym} 2200 -100 0 0 {name=l132 lab=trim2}
C {devices/lab_pin.sym} 2240 -130 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2260 -100 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l135 lab=trim2n}
C {devices/lab_pin.sym} 2200 60 0 0 {name=l136 lab=trim2}
C {devices/lab_pin.sym} 2240 90 0 1 {name=l137 lab=strim2}
C {devices/lab_pin.sym} 2260 60 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 2240 150 0 1 {name=l139 lab=strim2}
C {devices/lab_pin.sym} 2200 180 0 0 {name=l140 lab=en}
C {devices/lab_pin.sym} 2240 210 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2260 180 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2380 -70 0 1 {name=l143 lab=trim2g}
C {devices/lab_pin.sym} 2340 -100 0 0 {name=l144 lab=trim2n}
C {devices/lab_pin.sym} 2380 -130 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2400 -100 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2380 30 0 1 {name=l147 lab=trim2g}
C {devices/lab_pin.sym} 2340 60 0 0 {name=l148 lab=trim2n}
C {devices/lab_pin.sym} 2380 90 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2400 60 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 2380 170 0 1 {name=l151 lab=trim2b}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 2380 230 0 1 {name=l153 lab=trim2n}
C {devices/lab_pin.sym} 2400 200 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2380 370 0 1 {name=l155 lab=trim2b}
C {devices/lab_pin.sym} 2340 340 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 2380 310 0 1 {name=l157 lab=trim2n}
C {devices/lab_pin.sym} 2400 340 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l159 lab=trim3n}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l160 lab=en}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2540 -100 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2640 -70 0 1 {name=l163 lab=trim3n}
C {devices/lab_pin.sym} 2600 -100 0 0 {name=l164 lab=trim3}
C {devices/lab_pin.sym} 2640 -130 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2660 -100 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 2640 30 0 1 {name=l167 lab=trim3n}
C {devices/lab_pin.sym} 2600 60 0 0 {name=l168 lab=trim3}
C {devices/lab_pin.sym} 2640 90 0 1 {name=l169 lab=strim3}
C {devices/lab_pin.sym} 2660 60 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2640 150 0 1 {name=l171 lab=strim3}
C {devices/lab_pin.sym} 2600 180 0 0 {name=l172 lab=en}
C {devices/lab_pin.sym} 2640 210 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2660 180 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2780 -70 0 1 {name=l175 lab=trim3g}
C {devices/lab_pin.sym} 2740 -100 0 0 {name=l176 lab=trim3n}
C {devices/lab_pin.sym} 2780 -130 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2800 -100 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 2780 30 0 1 {name=l179 lab=trim3g}
C {devices/lab_pin.sym} 2740 60 0 0 {name=l180 lab=trim3n}
C {devices/lab_pin.sym} 2780 90 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 2800 60 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2780 170 0 1 {name=l183 lab=trim3b}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 2780 230 0 1 {name=l185 lab=trim3n}
C {devices/lab_pin.sym} 2800 200 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2780 370 0 1 {name=l187 lab=trim3b}
C {devices/lab_pin.sym} 2740 340 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 2780 310 0 1 {name=l189 lab=trim3n}
C {devices/lab_pin.sym} 2800 340 0 1 {name=l190 lab=vdd}
