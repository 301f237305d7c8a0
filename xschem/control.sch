v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pin buffers} -600 -520 0 0 0.6 0.6 {}
T {Every pin buffer but en's is a gate on its pin and en, then inverters, so a pin at any level draws no
current while en is low. The mixer pins have a NOR with enb, whose series pfet on enb is then off,
and the trim pins a NAND with en, whose series nfet on en is then off.
While en is low the mixer groups rest on (mix0g, mix1g high), with their sinks off, and the
string's switches rest off (trim0g .. trim3g low) with their dummies on. Both are harmless,
since the sinks and the string carry no current then.} -600 560 0 0 0.3 0.3 {}
T {C1 20x20 mim, 0.8 pF on vss: holds an open en
under 0.1 vdd while the supply ramps, against
the pfet gates on en that couple it up to 0.4 vdd,
so that enb rises and the keeper engages;
1 kohm from the driver charges it in about 1 ns} 380 120 0 0 0.2 0.2 {}
T {MP1 4/0.5, MN1 0.5/4: inverter skewed
high, so that enb rises with the supply
while an open en is coupled up to about
0.4 vdd by the pfet gates on it, and the
keeper then takes en low} 60 -250 0 0 0.2 0.2 {}
T {MNK 0.5/4: keeper, on while enb is high,
so an open en stays low once it is low
and the IP reads as off; it meets no
current while en is driven high, and
draws from the en driver only for
the inverter's delay when en rises} 250 20 0 0 0.2 0.2 {}
T {MP2, MP2E, MN2, MN2E: NOR of mix0 and enb, 1/0.5,
since it drives only the bank's switch gates; its
series pfet on enb is off while en is low.
MP2I, MN2I: 1/0.5 inverter. While en is low the
group rests on (mix0g high, mix0b low): its sink is
off then, and its gate line stays near the level it
runs at, so imix wakes sooner at codes 01 to 11.
MP3 .. MN3I: as MP2 .. MN2I, for mix1} 500 -420 0 0 0.2 0.2 {}
T {MP4 8/0.35, MN4, MN4E 4/0.15: NAND of trim0 and en, out on
trim0n. MP4E 1/0.5 acts only with en low, so it is small to keep
en's coupling to vdd low.
MN4T 4/0.15, MP4T 8/0.35: transmission gate, always on, then
MP4I 24/0.35, MN4I 2/0.15: inverter on trim0g, the switch gate.
MP4C 12/0.35, MN4C 1/0.15: inverter, then MP4D 24/0.35,
MN4D 2/0.15: inverter on trim0b, the dummies' gates.
The two last inverters are alike and each drives 0.15 pF with
equal rise and fall (about 0.4 ns at ss_cold), and the gate
matches the first inverter's delay, so the dummies switch with
the switch and their charge cancels on the string in time as
well as in total. MP5 .. MN7D: as MP4 .. MN4D, for trim1 .. trim3.
The pfets are 0.35 long because a 0.15 pfet leaks about
150 nA at ff_hot.} 1300 -480 0 0 0.2 0.2 {}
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
N 1580 200 1600 200 {lab=vss}
N 1580 340 1600 340 {lab=vdd}
N 1720 -100 1740 -100 {lab=vdd}
N 1720 60 1740 60 {lab=vss}
N 1580 -100 1600 -100 {lab=vdd}
N 1580 60 1600 60 {lab=vss}
N 1720 200 1740 200 {lab=vdd}
N 1720 340 1740 340 {lab=vss}
N 1880 -100 1900 -100 {lab=vdd}
N 2000 -100 2020 -100 {lab=vdd}
N 2000 60 2020 60 {lab=vss}
N 2000 180 2020 180 {lab=vss}
N 2140 200 2160 200 {lab=vss}
N 2140 340 2160 340 {lab=vdd}
N 2280 -100 2300 -100 {lab=vdd}
N 2280 60 2300 60 {lab=vss}
N 2140 -100 2160 -100 {lab=vdd}
N 2140 60 2160 60 {lab=vss}
N 2280 200 2300 200 {lab=vdd}
N 2280 340 2300 340 {lab=vss}
N 2440 -100 2460 -100 {lab=vdd}
N 2560 -100 2580 -100 {lab=vdd}
N 2560 60 2580 60 {lab=vss}
N 2560 180 2580 180 {lab=vss}
N 2700 200 2720 200 {lab=vss}
N 2700 340 2720 340 {lab=vdd}
N 2840 -100 2860 -100 {lab=vdd}
N 2840 60 2860 60 {lab=vss}
N 2700 -100 2720 -100 {lab=vdd}
N 2700 60 2720 60 {lab=vss}
N 2840 200 2860 200 {lab=vdd}
N 2840 340 2860 340 {lab=vss}
N 3000 -100 3020 -100 {lab=vdd}
N 3120 -100 3140 -100 {lab=vdd}
N 3120 60 3140 60 {lab=vss}
N 3120 180 3140 180 {lab=vss}
N 3260 200 3280 200 {lab=vss}
N 3260 340 3280 340 {lab=vdd}
N 3400 -100 3420 -100 {lab=vdd}
N 3400 60 3420 60 {lab=vss}
N 3260 -100 3280 -100 {lab=vdd}
N 3260 60 3280 60 {lab=vss}
N 3400 200 3420 200 {lab=vdd}
N 3400 340 3420 340 {lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MN4T L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 340 0 0 {name=MP4T L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MP4I L=0.35 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=MN4I L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -100 0 0 {name=MP4C L=0.35 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 60 0 0 {name=MN4C L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MP4D L=0.35 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 340 0 0 {name=MN4D L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -100 0 0 {name=MP5E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -100 0 0 {name=MP5 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 60 0 0 {name=MN5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 180 0 0 {name=MN5E L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 200 0 0 {name=MN5T L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 340 0 0 {name=MP5T L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -100 0 0 {name=MP5I L=0.35 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 60 0 0 {name=MN5I L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -100 0 0 {name=MP5C L=0.35 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 60 0 0 {name=MN5C L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 200 0 0 {name=MP5D L=0.35 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 340 0 0 {name=MN5D L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -100 0 0 {name=MP6E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -100 0 0 {name=MP6 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 60 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 180 0 0 {name=MN6E L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 200 0 0 {name=MN6T L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2680 340 0 0 {name=MP6T L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -100 0 0 {name=MP6I L=0.35 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 60 0 0 {name=MN6I L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -100 0 0 {name=MP6C L=0.35 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 60 0 0 {name=MN6C L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2820 200 0 0 {name=MP6D L=0.35 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 340 0 0 {name=MN6D L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -100 0 0 {name=MP7E L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -100 0 0 {name=MP7 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 60 0 0 {name=MN7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 180 0 0 {name=MN7E L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 200 0 0 {name=MN7T L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 340 0 0 {name=MP7T L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -100 0 0 {name=MP7I L=0.35 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 60 0 0 {name=MN7I L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -100 0 0 {name=MP7C L=0.35 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 60 0 0 {name=MN7C L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3380 200 0 0 {name=MP7D L=0.35 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 340 0 0 {name=MN7D L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {devices/lab_pin.sym} 1580 170 0 1 {name=l79 lab=strim0t}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l81 lab=trim0n}
C {devices/lab_pin.sym} 1600 200 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l83 lab=strim0t}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1580 310 0 1 {name=l85 lab=trim0n}
C {devices/lab_pin.sym} 1600 340 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l87 lab=trim0g}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l88 lab=strim0t}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1740 -100 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l91 lab=trim0g}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l92 lab=strim0t}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1740 60 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l95 lab=strim0p}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l96 lab=trim0n}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1600 -100 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l99 lab=strim0p}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l100 lab=trim0n}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1600 60 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l103 lab=trim0b}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l104 lab=strim0p}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l107 lab=trim0b}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l108 lab=strim0p}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1740 340 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1880 -70 0 1 {name=l111 lab=trim1n}
C {devices/lab_pin.sym} 1840 -100 0 0 {name=l112 lab=en}
C {devices/lab_pin.sym} 1880 -130 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1900 -100 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l115 lab=trim1n}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l116 lab=trim1}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l119 lab=trim1n}
C {devices/lab_pin.sym} 1960 60 0 0 {name=l120 lab=trim1}
C {devices/lab_pin.sym} 2000 90 0 1 {name=l121 lab=strim1}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2000 150 0 1 {name=l123 lab=strim1}
C {devices/lab_pin.sym} 1960 180 0 0 {name=l124 lab=en}
C {devices/lab_pin.sym} 2000 210 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2140 170 0 1 {name=l127 lab=strim1t}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l129 lab=trim1n}
C {devices/lab_pin.sym} 2160 200 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2140 370 0 1 {name=l131 lab=strim1t}
C {devices/lab_pin.sym} 2100 340 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2140 310 0 1 {name=l133 lab=trim1n}
C {devices/lab_pin.sym} 2160 340 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l135 lab=trim1g}
C {devices/lab_pin.sym} 2240 -100 0 0 {name=l136 lab=strim1t}
C {devices/lab_pin.sym} 2280 -130 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2300 -100 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l139 lab=trim1g}
C {devices/lab_pin.sym} 2240 60 0 0 {name=l140 lab=strim1t}
C {devices/lab_pin.sym} 2280 90 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2300 60 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2140 -70 0 1 {name=l143 lab=strim1p}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l144 lab=trim1n}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l147 lab=strim1p}
C {devices/lab_pin.sym} 2100 60 0 0 {name=l148 lab=trim1n}
C {devices/lab_pin.sym} 2140 90 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2160 60 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 2280 230 0 1 {name=l151 lab=trim1b}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l152 lab=strim1p}
C {devices/lab_pin.sym} 2280 170 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 2280 310 0 1 {name=l155 lab=trim1b}
C {devices/lab_pin.sym} 2240 340 0 0 {name=l156 lab=strim1p}
C {devices/lab_pin.sym} 2280 370 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2300 340 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2440 -70 0 1 {name=l159 lab=trim2n}
C {devices/lab_pin.sym} 2400 -100 0 0 {name=l160 lab=en}
C {devices/lab_pin.sym} 2440 -130 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2460 -100 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2560 -70 0 1 {name=l163 lab=trim2n}
C {devices/lab_pin.sym} 2520 -100 0 0 {name=l164 lab=trim2}
C {devices/lab_pin.sym} 2560 -130 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2580 -100 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 2560 30 0 1 {name=l167 lab=trim2n}
C {devices/lab_pin.sym} 2520 60 0 0 {name=l168 lab=trim2}
C {devices/lab_pin.sym} 2560 90 0 1 {name=l169 lab=strim2}
C {devices/lab_pin.sym} 2580 60 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2560 150 0 1 {name=l171 lab=strim2}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l172 lab=en}
C {devices/lab_pin.sym} 2560 210 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2580 180 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2700 170 0 1 {name=l175 lab=strim2t}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 2700 230 0 1 {name=l177 lab=trim2n}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 2700 370 0 1 {name=l179 lab=strim2t}
C {devices/lab_pin.sym} 2660 340 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 2700 310 0 1 {name=l181 lab=trim2n}
C {devices/lab_pin.sym} 2720 340 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 2840 -70 0 1 {name=l183 lab=trim2g}
C {devices/lab_pin.sym} 2800 -100 0 0 {name=l184 lab=strim2t}
C {devices/lab_pin.sym} 2840 -130 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2860 -100 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 2840 30 0 1 {name=l187 lab=trim2g}
C {devices/lab_pin.sym} 2800 60 0 0 {name=l188 lab=strim2t}
C {devices/lab_pin.sym} 2840 90 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 2860 60 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 2700 -70 0 1 {name=l191 lab=strim2p}
C {devices/lab_pin.sym} 2660 -100 0 0 {name=l192 lab=trim2n}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l195 lab=strim2p}
C {devices/lab_pin.sym} 2660 60 0 0 {name=l196 lab=trim2n}
C {devices/lab_pin.sym} 2700 90 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2840 230 0 1 {name=l199 lab=trim2b}
C {devices/lab_pin.sym} 2800 200 0 0 {name=l200 lab=strim2p}
C {devices/lab_pin.sym} 2840 170 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2860 200 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 2840 310 0 1 {name=l203 lab=trim2b}
C {devices/lab_pin.sym} 2800 340 0 0 {name=l204 lab=strim2p}
C {devices/lab_pin.sym} 2840 370 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 2860 340 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 3000 -70 0 1 {name=l207 lab=trim3n}
C {devices/lab_pin.sym} 2960 -100 0 0 {name=l208 lab=en}
C {devices/lab_pin.sym} 3000 -130 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l211 lab=trim3n}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l212 lab=trim3}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 3140 -100 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l215 lab=trim3n}
C {devices/lab_pin.sym} 3080 60 0 0 {name=l216 lab=trim3}
C {devices/lab_pin.sym} 3120 90 0 1 {name=l217 lab=strim3}
C {devices/lab_pin.sym} 3140 60 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l219 lab=strim3}
C {devices/lab_pin.sym} 3080 180 0 0 {name=l220 lab=en}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 3140 180 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 3260 170 0 1 {name=l223 lab=strim3t}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 3260 230 0 1 {name=l225 lab=trim3n}
C {devices/lab_pin.sym} 3280 200 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 3260 370 0 1 {name=l227 lab=strim3t}
C {devices/lab_pin.sym} 3220 340 0 0 {name=l228 lab=vss}
C {devices/lab_pin.sym} 3260 310 0 1 {name=l229 lab=trim3n}
C {devices/lab_pin.sym} 3280 340 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 3400 -70 0 1 {name=l231 lab=trim3g}
C {devices/lab_pin.sym} 3360 -100 0 0 {name=l232 lab=strim3t}
C {devices/lab_pin.sym} 3400 -130 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 3400 30 0 1 {name=l235 lab=trim3g}
C {devices/lab_pin.sym} 3360 60 0 0 {name=l236 lab=strim3t}
C {devices/lab_pin.sym} 3400 90 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 3420 60 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 3260 -70 0 1 {name=l239 lab=strim3p}
C {devices/lab_pin.sym} 3220 -100 0 0 {name=l240 lab=trim3n}
C {devices/lab_pin.sym} 3260 -130 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 3280 -100 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 3260 30 0 1 {name=l243 lab=strim3p}
C {devices/lab_pin.sym} 3220 60 0 0 {name=l244 lab=trim3n}
C {devices/lab_pin.sym} 3260 90 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 3280 60 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 3400 230 0 1 {name=l247 lab=trim3b}
C {devices/lab_pin.sym} 3360 200 0 0 {name=l248 lab=strim3p}
C {devices/lab_pin.sym} 3400 170 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 3400 310 0 1 {name=l251 lab=trim3b}
C {devices/lab_pin.sym} 3360 340 0 0 {name=l252 lab=strim3p}
C {devices/lab_pin.sym} 3400 370 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 3420 340 0 1 {name=l254 lab=vss}
