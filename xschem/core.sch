v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta-multiplier core, K = 16} -600 -900 0 0 0.6 0.6 {}
T {vr = I2 Rs sets every current of the IP. M2 is 16 units of M1, so the loop settles where both branches
carry I = 2 (1 - 1/sqrt(K))^2 / (un Cox (W/L)1 Rs^2) in strong inversion, 15 uA at tt with vr about 0.126 V.
The cascode gate pcg sits I RC below pb, the MC cascodes take their gate from the ncas replica on the right,
and M1's diode connection is taken through MC1 (nb is MC1's drain).} -600 260 0 0 0.3 0.3 {}
T {MP1a-d and MP2a-d: mirror 1 : 1, four 16/12.8 lvt units a side (3.75 uA each),
819 um2 a side for 1/f at the inversion level of 10/8 (W and L both 1.6 times),
each unit a separate device with its own mismatch. L = 12.8 lies in the card's 8-20 um bin for W >= 7} -420 -740 0 0 0.25 0.25 {}
T {mirror 1 : 1} 330 -610 0 0 0.4 0.4 {}
T {15 uA} -180 -310 0 0 0.4 0.4 {}
T {15 uA} 1100 -300 0 0 0.4 0.4 {}
T {40/0.5 lvt cascode: keeps vr
flat over supply} -430 -460 0 0 0.2 0.2 {}
T {40/0.5 lvt cascode, as MQ1} 920 -440 0 0 0.2 0.2 {}
T {1/26 hi-po: I RC = 0.13 V
keeps the mains saturated} 900 -340 0 0 0.2 0.2 {}
T {40/1 cascode: M1's diode
is taken through it} -430 -200 0 0 0.2 0.2 {}
T {40/1 cascode, as MC1} 930 -190 0 0 0.2 0.2 {}
T {67.2/12.8: inversion coefficient about 2.5 as at 42/8, 860 um2 for 1/f} 30 50 0 0 0.2 0.2 {}
T {K = 16} 300 -20 0 0 0.4 0.4 {}
T {M2_0 to M2_15: 16 units of M1 (K = 16), 0.94 uA each, each its own device
so that mismatch is drawn per unit as in the layout} 1400 -190 0 0 0.2 0.2 {}
T {RS0 to RS3: four 1/5.25 hi-po units in series, 8.35 kOhm as one 1/24.5 with its single head:
vr = 0.126 V at 15 uA; the layout matches them side by side between dummies} 2850 180 0 0 0.2 0.2 {}
T {8.64/12.8 lvt: 2 uA copy
for the ncas replica} 3350 -590 0 0 0.2 0.2 {}
T {MPC : core mirror = 8.64 : 64, at its L} 3270 -500 0 0 0.25 0.25 {}
T {5.33/1: MC1's current density,
sets ncas} 3350 -410 0 0 0.2 0.2 {}
T {0.35/150 hi-po: tracks Rs,
M2's vds about 1.4 vr} 3350 -290 0 0 0.2 0.2 {}
T {2.24/12.8, M1's density and L:
0.5 uA sink for pcas} -590 -20 0 0 0.2 0.2 {}
T {0.5 uA to the bank's pcas diode
MIC : M1 = 2.24 : 67.2} -590 60 0 0 0.25 0.25 {}
T {2 uA} 3270 -330 0 0 0.4 0.4 {}
T {power-down: while en is low MPD holds pb at vdd and MDN, MDC hold nb and ncas at vss,
so the core, the OTA and the pcas sink carry no current} -600 -1000 0 0 0.25 0.25 {}
T {1/1 pfet_01v8: high vt,
pA off at ff_hot} -600 -700 0 0 0.2 0.2 {}
T {1/1 nfet_01v8,
pA off} -760 -290 0 0 0.2 0.2 {}
T {1/1 nfet_01v8, as MDN} 3560 -450 0 0 0.2 0.2 {}
N -500 -590 -500 -640 {lab=vdd}
N -500 -530 -500 -510 {lab=pb}
N -500 -560 -460 -560 {lab=vdd}
N -460 -560 -460 -640 {lab=vdd}
N -520 -330 -520 -350 {lab=nb}
N -520 -270 -520 150 {lab=vss}
N -520 -300 -480 -300 {lab=vss}
N -480 -300 -480 150 {lab=vss}
N 3420 -470 3500 -470 {lab=ncas}
N 3500 -470 3500 -440 {lab=ncas}
N 3500 -380 3500 150 {lab=vss}
N 3330 150 3540 150 {lab=vss}
N 3500 -410 3540 -410 {lab=vss}
N 3540 -410 3540 150 {lab=vss}
N -600 -640 3330 -640 {lab=vdd}
N -600 150 3330 150 {lab=vss}
N -380 -590 -380 -640 {lab=vdd}
N -380 -560 -300 -560 {lab=vdd}
N -300 -560 -300 -640 {lab=vdd}
N -420 -560 -420 -510 {lab=pb}
N -380 -530 -380 -490 {lab=a1}
N -220 -590 -220 -640 {lab=vdd}
N -220 -560 -140 -560 {lab=vdd}
N -140 -560 -140 -640 {lab=vdd}
N -260 -560 -260 -510 {lab=pb}
N -220 -530 -220 -490 {lab=a1}
N -60 -590 -60 -640 {lab=vdd}
N -60 -560 20 -560 {lab=vdd}
N 20 -560 20 -640 {lab=vdd}
N -100 -560 -100 -510 {lab=pb}
N -60 -530 -60 -490 {lab=a1}
N 100 -590 100 -640 {lab=vdd}
N 100 -560 180 -560 {lab=vdd}
N 180 -560 180 -640 {lab=vdd}
N 60 -560 60 -510 {lab=pb}
N 100 -530 100 -490 {lab=a1}
N 740 -590 740 -640 {lab=vdd}
N 740 -560 820 -560 {lab=vdd}
N 820 -560 820 -640 {lab=vdd}
N 700 -560 700 -510 {lab=pb}
N 740 -530 740 -490 {lab=a2}
N 900 -590 900 -640 {lab=vdd}
N 900 -560 980 -560 {lab=vdd}
N 980 -560 980 -640 {lab=vdd}
N 860 -560 860 -510 {lab=pb}
N 900 -530 900 -490 {lab=a2}
N 1060 -590 1060 -640 {lab=vdd}
N 1060 -560 1140 -560 {lab=vdd}
N 1140 -560 1140 -640 {lab=vdd}
N 1020 -560 1020 -510 {lab=pb}
N 1060 -530 1060 -490 {lab=a2}
N 1220 -590 1220 -640 {lab=vdd}
N 1220 -560 1300 -560 {lab=vdd}
N 1300 -560 1300 -640 {lab=vdd}
N 1180 -560 1180 -510 {lab=pb}
N 1220 -530 1220 -490 {lab=a2}
N -380 -490 100 -490 {lab=a1}
N 740 -490 1220 -490 {lab=a2}
N -600 -510 3210 -510 {lab=pb}
N 0 -490 0 -450 {lab=a1}
N 800 -490 800 -450 {lab=a2}
N 40 -420 760 -420 {lab=pcg}
N 0 -420 -80 -420 {lab=vdd}
N 800 -420 880 -420 {lab=vdd}
N 0 -390 0 -350 {lab=nb}
N 0 -350 0 -200 {lab=nb}
N -600 -350 0 -350 {lab=nb}
N 0 -350 140 -350 {lab=nb}
N 140 -350 140 -95 {lab=nb}
N -40 -170 -80 -170 {lab=ncas}
N 0 -170 80 -170 {lab=vss}
N 0 -140 0 -70 {lab=n1}
N 40 -40 60 -40 {lab=nb}
N 60 -40 60 -95 {lab=nb}
N 0 -40 -80 -40 {lab=vss}
N -80 -40 -80 150 {lab=vss}
N 0 -10 0 150 {lab=vss}
N -260 -40 -220 -40 {lab=nb}
N -220 -40 -220 -350 {lab=nb}
N -300 -10 -300 150 {lab=vss}
N -300 -40 -380 -40 {lab=vss}
N -380 -40 -380 150 {lab=vss}
N -300 -70 -300 -120 {lab=pcas}
N -300 -120 -600 -120 {lab=pcas}
N 800 -390 800 -350 {lab=pb}
N 800 -350 800 -320 {lab=pb}
N 800 -350 1320 -350 {lab=pb}
N 1320 -350 1320 -510 {lab=pb}
N 780 -290 740 -290 {lab=vss}
N 800 -260 800 -230 {lab=pcg}
N 800 -230 800 -200 {lab=pcg}
N 800 -230 660 -230 {lab=pcg}
N 660 -230 660 -420 {lab=pcg}
N 760 -170 720 -170 {lab=ncas}
N 800 -170 880 -170 {lab=vss}
N 800 -140 800 -120 {lab=n2}
N 800 -120 2750 -120 {lab=n2}
N 60 -95 2710 -95 {lab=nb}
N 800 20 3100 20 {lab=vr}
N 800 -70 800 -120 {lab=n2}
N 760 -40 760 -95 {lab=nb}
N 800 -10 800 20 {lab=vr}
N 800 -40 870 -40 {lab=vss}
N 870 -40 870 150 {lab=vss}
N 930 -70 930 -120 {lab=n2}
N 890 -40 890 -95 {lab=nb}
N 930 -10 930 20 {lab=vr}
N 930 -40 1000 -40 {lab=vss}
N 1000 -40 1000 150 {lab=vss}
N 1060 -70 1060 -120 {lab=n2}
N 1020 -40 1020 -95 {lab=nb}
N 1060 -10 1060 20 {lab=vr}
N 1060 -40 1130 -40 {lab=vss}
N 1130 -40 1130 150 {lab=vss}
N 1190 -70 1190 -120 {lab=n2}
N 1150 -40 1150 -95 {lab=nb}
N 1190 -10 1190 20 {lab=vr}
N 1190 -40 1260 -40 {lab=vss}
N 1260 -40 1260 150 {lab=vss}
N 1320 -70 1320 -120 {lab=n2}
N 1280 -40 1280 -95 {lab=nb}
N 1320 -10 1320 20 {lab=vr}
N 1320 -40 1390 -40 {lab=vss}
N 1390 -40 1390 150 {lab=vss}
N 1450 -70 1450 -120 {lab=n2}
N 1410 -40 1410 -95 {lab=nb}
N 1450 -10 1450 20 {lab=vr}
N 1450 -40 1520 -40 {lab=vss}
N 1520 -40 1520 150 {lab=vss}
N 1580 -70 1580 -120 {lab=n2}
N 1540 -40 1540 -95 {lab=nb}
N 1580 -10 1580 20 {lab=vr}
N 1580 -40 1650 -40 {lab=vss}
N 1650 -40 1650 150 {lab=vss}
N 1710 -70 1710 -120 {lab=n2}
N 1670 -40 1670 -95 {lab=nb}
N 1710 -10 1710 20 {lab=vr}
N 1710 -40 1780 -40 {lab=vss}
N 1780 -40 1780 150 {lab=vss}
N 1840 -70 1840 -120 {lab=n2}
N 1800 -40 1800 -95 {lab=nb}
N 1840 -10 1840 20 {lab=vr}
N 1840 -40 1910 -40 {lab=vss}
N 1910 -40 1910 150 {lab=vss}
N 1970 -70 1970 -120 {lab=n2}
N 1930 -40 1930 -95 {lab=nb}
N 1970 -10 1970 20 {lab=vr}
N 1970 -40 2040 -40 {lab=vss}
N 2040 -40 2040 150 {lab=vss}
N 2100 -70 2100 -120 {lab=n2}
N 2060 -40 2060 -95 {lab=nb}
N 2100 -10 2100 20 {lab=vr}
N 2100 -40 2170 -40 {lab=vss}
N 2170 -40 2170 150 {lab=vss}
N 2230 -70 2230 -120 {lab=n2}
N 2190 -40 2190 -95 {lab=nb}
N 2230 -10 2230 20 {lab=vr}
N 2230 -40 2300 -40 {lab=vss}
N 2300 -40 2300 150 {lab=vss}
N 2360 -70 2360 -120 {lab=n2}
N 2320 -40 2320 -95 {lab=nb}
N 2360 -10 2360 20 {lab=vr}
N 2360 -40 2430 -40 {lab=vss}
N 2430 -40 2430 150 {lab=vss}
N 2490 -70 2490 -120 {lab=n2}
N 2450 -40 2450 -95 {lab=nb}
N 2490 -10 2490 20 {lab=vr}
N 2490 -40 2560 -40 {lab=vss}
N 2560 -40 2560 150 {lab=vss}
N 2620 -70 2620 -120 {lab=n2}
N 2580 -40 2580 -95 {lab=nb}
N 2620 -10 2620 20 {lab=vr}
N 2620 -40 2690 -40 {lab=vss}
N 2690 -40 2690 150 {lab=vss}
N 2750 -70 2750 -120 {lab=n2}
N 2710 -40 2710 -95 {lab=nb}
N 2750 -10 2750 20 {lab=vr}
N 2750 -40 2820 -40 {lab=vss}
N 2820 -40 2820 150 {lab=vss}
N 3250 -590 3250 -640 {lab=vdd}
N 3250 -560 3330 -560 {lab=vdd}
N 3330 -560 3330 -640 {lab=vdd}
N 3210 -560 3210 -510 {lab=pb}
N 3250 -530 3250 -470 {lab=ncas}
N 3250 -470 3250 -410 {lab=ncas}
N 3250 -470 3420 -470 {lab=ncas}
N 3210 -380 3190 -380 {lab=ncas}
N 3190 -380 3190 -440 {lab=ncas}
N 3190 -440 3250 -440 {lab=ncas}
N 3250 -380 3330 -380 {lab=vss}
N 3330 -380 3330 150 {lab=vss}
N 3250 -350 3250 -300 {lab=x}
N 3250 -240 3250 150 {lab=vss}
N 3230 -270 3200 -270 {lab=vss}
N 3200 -270 3200 150 {lab=vss}
C {devices/iopin.sym} -600 -640 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 150 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 3100 20 0 0 {name=p3 lab=vr}
C {devices/iopin.sym} -600 -510 0 1 {name=p4 lab=pb}
C {devices/iopin.sym} -600 -350 0 1 {name=p5 lab=nb}
C {devices/iopin.sym} 3420 -470 0 0 {name=p6 lab=ncas}
C {devices/iopin.sym} -600 -120 0 1 {name=p7 lab=pcas}
C {devices/iopin.sym} -600 -800 0 1 {name=p8 lab=en}
C {devices/iopin.sym} -600 -760 0 1 {name=p9 lab=enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -560 0 0 {name=MP1a L=12.8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -560 0 0 {name=MP1b L=12.8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -560 0 0 {name=MP1c L=12.8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -560 0 0 {name=MP1d L=12.8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -560 0 0 {name=MP2a L=12.8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -560 0 0 {name=MP2b L=12.8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -560 0 0 {name=MP2c L=12.8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -560 0 0 {name=MP2d L=12.8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -420 0 1 {name=MQ1 L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -420 0 0 {name=MQ2 L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 800 -290 0 0 {name=RC W=1 L=26 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -170 0 0 {name=MC1 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -170 0 0 {name=MC2 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 -40 0 1 {name=M1 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -40 0 0 {name=M2_0 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 910 -40 0 0 {name=M2_1 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -40 0 0 {name=M2_2 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1170 -40 0 0 {name=M2_3 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=M2_4 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1430 -40 0 0 {name=M2_5 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -40 0 0 {name=M2_6 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1690 -40 0 0 {name=M2_7 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -40 0 0 {name=M2_8 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -40 0 0 {name=M2_9 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -40 0 0 {name=M2_10 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2210 -40 0 0 {name=M2_11 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -40 0 0 {name=M2_12 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2470 -40 0 0 {name=M2_13 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -40 0 0 {name=M2_14 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -40 0 0 {name=M2_15 L=12.8 W=67.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2900 330 0 0 {name=RS0 W=1 L=5.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 300 0 1 {name=lr0t lab=vr}
C {devices/lab_pin.sym} 2900 360 0 1 {name=lr0b lab=rs1}
C {devices/lab_pin.sym} 2880 330 0 0 {name=lr0w lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 330 0 0 {name=RS1 W=1 L=5.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 300 0 1 {name=lr1t lab=rs1}
C {devices/lab_pin.sym} 3000 360 0 1 {name=lr1b lab=rs2}
C {devices/lab_pin.sym} 2980 330 0 0 {name=lr1w lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 330 0 0 {name=RS2 W=1 L=5.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 300 0 1 {name=lr2t lab=rs2}
C {devices/lab_pin.sym} 3100 360 0 1 {name=lr2b lab=rs3}
C {devices/lab_pin.sym} 3080 330 0 0 {name=lr2w lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 330 0 0 {name=RS3 W=1 L=5.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 300 0 1 {name=lr3t lab=rs3}
C {devices/lab_pin.sym} 3200 360 0 1 {name=lr3b lab=vss}
C {devices/lab_pin.sym} 3180 330 0 0 {name=lr3w lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 -560 0 0 {name=MPC L=12.8 W=8.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3230 -380 0 0 {name=MNC L=1 W=5.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3250 -270 0 0 {name=RX W=0.35 L=150 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 -40 0 1 {name=MIC L=12.8 W=2.24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -420 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 880 -420 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l3 lab=ncas}
C {devices/lab_pin.sym} 80 -170 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 740 -290 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l6 lab=ncas}
C {devices/lab_pin.sym} 880 -170 0 1 {name=l7 lab=vss}
C {devices/lab_wire.sym} 60 -490 0 0 {name=l8 lab=a1}
C {devices/lab_wire.sym} 1180 -490 0 0 {name=l9 lab=a2}
C {devices/lab_wire.sym} 400 -420 0 0 {name=l10 lab=pcg}
C {devices/lab_wire.sym} 0 -100 0 0 {name=l11 lab=n1}
C {devices/lab_wire.sym} 2700 -120 0 0 {name=l12 lab=n2}
C {devices/lab_wire.sym} 3250 -320 0 0 {name=l13 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} -520 -560 0 0 {name=MPD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -540 -300 0 0 {name=MDN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3480 -410 0 0 {name=MDC L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 -560 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} -560 -300 0 0 {name=l15 lab=enb}
C {devices/lab_pin.sym} 3460 -410 0 0 {name=l16 lab=enb}
