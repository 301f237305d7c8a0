v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat generator, K = 8 in weak inversion} -1000 -1000 0 0 0.6 0.6 {}
T {M1 and the eight M2 units work in weak inversion with their bulks on vss, so vr = UT ln 8 times the ratio of the
slope factor to the body factor (about 1.17 in the kit's models), 65 mV at 27 C, and each branch carries vr / Rs, 2 uA at tt.
Each mirror unit is two 13.2/8 lvt devices in series, in strong inversion. The kit's lengths stop at 8 um, and there the copy's
offset falls with length, not width, so the units are stacked. iptat is five units, 10 uA at tt and 27 C.} -1000 -920 0 0 0.3 0.3 {}
T {Rs is 42 short segments (1.41/0.52) and a body of seven pieces (1.41/8.59), 32 kOhm, with a third of it in the 49 heads. The kit's simulation card
gives the heads no temperature coefficient, so they dilute the body's +0.51e-3/K. Power-down: en low lifts pb to vdd (MEP),
and enb turns MEI off and holds nb, ncas, sns and inj at vss (MEN1, MEN2, MES, MEJ), so the injectors fire as soon as en rises.
MEO holds ao at vss, so MQO, whose gate follows pb to vdd, blocks the output units' leakage from iptat.} -1000 860 0 0 0.3 0.3 {}
T {MP1, MP2 over MP1L, MP2L: 13.2/8 lvt pairs,
2 uA, mirror error about 0.6 %} 60 -680 0 0 0.2 0.2 {}
T {8/1 lvt cascodes,
weak inversion} 60 -480 0 0 0.2 0.2 {}
T {0.35/100 hi-po: I RC = 0.2 V
keeps the stacks saturated} 460 -350 0 0 0.2 0.2 {}
T {16/1 cascodes: Vds of
the pair held alike} 60 -230 0 0 0.2 0.2 {}
T {240/2: inversion coefficient
about 0.05, vr near UT ln K} 40 -100 0 0 0.2 0.2 {}
T {M2_0 to M2_7: eight units of M1 (K = 8), each its own device} 440 -40 0 0 0.2 0.2 {}
T {RS0 to RS41: 1.41/0.52 hi-po, the shortest
whose drawn body (L - 0.16) meets the 0.35 um rule,
head-dominated, 16.7 kOhm} 1340 100 0 0 0.2 0.2 {}
T {RB0 to RB6: 1.41/8.59 hi-po, the body in seven pieces,
so that the layout can interleave them with the segments,
15.8 kOhm. The 49 heads and the total body length are as before} 1340 280 0 0 0.2 0.2 {}
T {0.42/8 lvt: ncas
replica, 0.15 uA} 1660 -680 0 0 0.2 0.2 {}
T {0.5/20 diode: holds the
pair 58-110 mV past Vdsat} 1660 -320 0 0 0.2 0.2 {}
T {MO1 to MO5 over MO1L to MO5L: five units as the mirror's, each its own pair, 1 : 5, 10 uA at tt} 1800 -680 0 0 0.2 0.2 {}
T {40/1 lvt cascode: five
times MQ2, so the units'
Vds match the mirror's} 2360 -430 0 0 0.2 0.2 {}
T {8/8 lvt sense: four times
the sink's drive at ff_rhigh} -860 -680 0 0 0.2 0.2 {}
T {0.5/20 weak sink,
gate on vdd} -860 -230 0 0 0.2 0.2 {}
T {0.5/20 diode: halves
the sink's drive} -860 -60 0 0 0.2 0.2 {}
T {10x10 mim: holds
sns low on a ramp} -800 -380 0 0 0.2 0.2 {}
T {1/0.5: sns low
while en is low} -600 -250 0 0 0.2 0.2 {}
T {1/1 injectors into
nb and ncas} -500 -420 0 0 0.2 0.2 {}
T {1/1: injector supply, off while
en is low; its source is the port
vinj, so a bench can read it} -500 -640 0 0 0.2 0.2 {}
T {1/0.5: holds inj at vss
while en is low} -180 -400 0 0 0.2 0.2 {}
T {1/0.5 pull-ups and
pull-downs for power-down} -220 -680 0 0 0.2 0.2 {}
N -1000 -700 3560 -700 {lab=vdd}
N -1000 760 3560 760 {lab=vss}
N -880 -630 -880 -700 {lab=vdd}
N -880 -600 -850 -600 {lab=vdd}
N -920 -600 -960 -600 {lab=pb}
N -960 -600 -960 -520 {lab=pb}
N -880 -570 -880 -230 {lab=sns}
N -920 -200 -960 -200 {lab=vdd}
N -880 -200 -850 -200 {lab=vss}
N -880 -170 -880 -80 {lab=snk}
N -920 -50 -940 -50 {lab=snk}
N -940 -50 -940 -120 {lab=snk}
N -940 -120 -880 -120 {lab=snk}
N -880 -50 -850 -50 {lab=vss}
N -880 -20 -880 760 {lab=vss}
N -750 -330 -750 -400 {lab=sns}
N -750 -270 -750 760 {lab=vss}
N -880 -400 -440 -400 {lab=sns}
N -530 -630 -530 -660 {lab=vinj}
N -530 -600 -500 -600 {lab=vdd}
N -570 -600 -610 -600 {lab=enb}
N -530 -570 -530 -480 {lab=inj}
N -530 -500 -210 -500 {lab=inj}
N -210 -500 -210 -460 {lab=inj}
N -380 -500 -380 -480 {lab=inj}
N -210 -430 -180 -430 {lab=vss}
N -250 -430 -280 -430 {lab=enb}
N -210 -400 -210 -380 {lab=vss}
N -530 -450 -500 -450 {lab=vdd}
N -570 -450 -590 -450 {lab=sns}
N -590 -450 -590 -400 {lab=sns}
N -380 -450 -350 -450 {lab=vdd}
N -420 -450 -440 -450 {lab=sns}
N -440 -450 -440 -400 {lab=sns}
N -530 -420 -530 -330 {lab=nb}
N -380 -420 -380 -160 {lab=ncas}
N -630 -300 -600 -300 {lab=vss}
N -670 -300 -700 -300 {lab=enb}
N -630 -330 -630 -400 {lab=sns}
N -630 -270 -630 760 {lab=vss}
N -130 -630 -130 -700 {lab=vdd}
N -130 -600 -100 -600 {lab=vdd}
N -170 -600 -210 -600 {lab=en}
N -130 -570 -130 -520 {lab=pb}
N -470 -50 -510 -50 {lab=enb}
N -430 -50 -400 -50 {lab=vss}
N -430 -20 -430 760 {lab=vss}
N -270 -50 -310 -50 {lab=enb}
N -230 -50 -200 -50 {lab=vss}
N -230 -20 -230 760 {lab=vss}
N -430 -80 -430 -160 {lab=ncas}
N -230 -80 -230 -120 {lab=nb}
N -960 -520 2320 -520 {lab=pb}
N 20 -630 20 -700 {lab=vdd}
N 20 -600 50 -600 {lab=vdd}
N -20 -600 -40 -600 {lab=pb}
N -40 -600 -40 -520 {lab=pb}
N 420 -630 420 -700 {lab=vdd}
N 420 -600 450 -600 {lab=vdd}
N 380 -600 360 -600 {lab=pb}
N 360 -600 360 -520 {lab=pb}
N 20 -570 20 -545 {lab=p1}
N 420 -570 420 -545 {lab=p2}
N 20 -450 50 -450 {lab=vdd}
N -20 -450 -40 -450 {lab=pcg}
N -40 -450 -40 -260 {lab=pcg}
N 420 -450 450 -450 {lab=vdd}
N 380 -450 360 -450 {lab=pcg}
N 360 -450 360 -260 {lab=pcg}
N 20 -420 20 -230 {lab=nb}
N -530 -330 20 -330 {lab=nb}
N -100 -330 -100 -120 {lab=nb}
N 420 -420 420 -360 {lab=pb}
N 420 -400 480 -400 {lab=pb}
N 480 -400 480 -520 {lab=pb}
N 400 -330 380 -330 {lab=vss}
N 420 -300 420 -230 {lab=pcg}
N -40 -260 420 -260 {lab=pcg}
N 420 -260 2240 -260 {lab=pcg}
N 20 -200 50 -200 {lab=vss}
N -20 -200 -40 -200 {lab=ncas}
N -40 -200 -40 -160 {lab=ncas}
N 420 -200 450 -200 {lab=vss}
N 380 -200 360 -200 {lab=ncas}
N 360 -200 360 -160 {lab=ncas}
N 20 -170 20 -80 {lab=n1}
N 420 -170 420 -140 {lab=n2}
N -430 -160 1540 -160 {lab=ncas}
N -230 -120 1360 -120 {lab=nb}
N 420 -140 1400 -140 {lab=n2}
N 420 20 1400 20 {lab=vr}
N 20 -50 50 -50 {lab=vss}
N -20 -50 -40 -50 {lab=nb}
N -40 -50 -40 -120 {lab=nb}
N 20 -20 20 760 {lab=vss}
N 420 -50 450 -50 {lab=vss}
N 380 -50 360 -50 {lab=nb}
N 360 -50 360 -120 {lab=nb}
N 420 -80 420 -140 {lab=n2}
N 420 -20 420 20 {lab=vr}
N 560 -50 590 -50 {lab=vss}
N 520 -50 500 -50 {lab=nb}
N 500 -50 500 -120 {lab=nb}
N 560 -80 560 -140 {lab=n2}
N 560 -20 560 20 {lab=vr}
N 700 -50 730 -50 {lab=vss}
N 660 -50 640 -50 {lab=nb}
N 640 -50 640 -120 {lab=nb}
N 700 -80 700 -140 {lab=n2}
N 700 -20 700 20 {lab=vr}
N 840 -50 870 -50 {lab=vss}
N 800 -50 780 -50 {lab=nb}
N 780 -50 780 -120 {lab=nb}
N 840 -80 840 -140 {lab=n2}
N 840 -20 840 20 {lab=vr}
N 980 -50 1010 -50 {lab=vss}
N 940 -50 920 -50 {lab=nb}
N 920 -50 920 -120 {lab=nb}
N 980 -80 980 -140 {lab=n2}
N 980 -20 980 20 {lab=vr}
N 1120 -50 1150 -50 {lab=vss}
N 1080 -50 1060 -50 {lab=nb}
N 1060 -50 1060 -120 {lab=nb}
N 1120 -80 1120 -140 {lab=n2}
N 1120 -20 1120 20 {lab=vr}
N 1260 -50 1290 -50 {lab=vss}
N 1220 -50 1200 -50 {lab=nb}
N 1200 -50 1200 -120 {lab=nb}
N 1260 -80 1260 -140 {lab=n2}
N 1260 -20 1260 20 {lab=vr}
N 1400 -50 1430 -50 {lab=vss}
N 1360 -50 1340 -50 {lab=nb}
N 1340 -50 1340 -120 {lab=nb}
N 1400 -80 1400 -140 {lab=n2}
N 1400 -20 1400 20 {lab=vr}
N 500 20 500 70 {lab=vr}
N 480 100 460 100 {lab=vss}
N 480 180 460 180 {lab=vss}
N 480 260 460 260 {lab=vss}
N 480 340 460 340 {lab=vss}
N 480 420 460 420 {lab=vss}
N 480 500 460 500 {lab=vss}
N 500 130 500 150 {lab=s0_0}
N 500 210 500 230 {lab=s0_1}
N 500 290 500 310 {lab=s0_2}
N 500 370 500 390 {lab=s0_3}
N 500 450 500 470 {lab=s0_4}
N 500 530 500 560 {lab=b0}
N 500 560 600 560 {lab=b0}
N 600 560 600 530 {lab=b0}
N 580 500 560 500 {lab=vss}
N 580 420 560 420 {lab=vss}
N 580 340 560 340 {lab=vss}
N 580 260 560 260 {lab=vss}
N 580 180 560 180 {lab=vss}
N 580 100 560 100 {lab=vss}
N 600 130 600 150 {lab=s1_0}
N 600 210 600 230 {lab=s1_1}
N 600 290 600 310 {lab=s1_2}
N 600 370 600 390 {lab=s1_3}
N 600 450 600 470 {lab=s1_4}
N 600 70 600 40 {lab=t1}
N 600 40 700 40 {lab=t1}
N 700 40 700 70 {lab=t1}
N 680 100 660 100 {lab=vss}
N 680 180 660 180 {lab=vss}
N 680 260 660 260 {lab=vss}
N 680 340 660 340 {lab=vss}
N 680 420 660 420 {lab=vss}
N 680 500 660 500 {lab=vss}
N 700 130 700 150 {lab=s2_0}
N 700 210 700 230 {lab=s2_1}
N 700 290 700 310 {lab=s2_2}
N 700 370 700 390 {lab=s2_3}
N 700 450 700 470 {lab=s2_4}
N 700 530 700 560 {lab=b2}
N 700 560 800 560 {lab=b2}
N 800 560 800 530 {lab=b2}
N 780 500 760 500 {lab=vss}
N 780 420 760 420 {lab=vss}
N 780 340 760 340 {lab=vss}
N 780 260 760 260 {lab=vss}
N 780 180 760 180 {lab=vss}
N 780 100 760 100 {lab=vss}
N 800 130 800 150 {lab=s3_0}
N 800 210 800 230 {lab=s3_1}
N 800 290 800 310 {lab=s3_2}
N 800 370 800 390 {lab=s3_3}
N 800 450 800 470 {lab=s3_4}
N 800 70 800 40 {lab=t3}
N 800 40 900 40 {lab=t3}
N 900 40 900 70 {lab=t3}
N 880 100 860 100 {lab=vss}
N 880 180 860 180 {lab=vss}
N 880 260 860 260 {lab=vss}
N 880 340 860 340 {lab=vss}
N 880 420 860 420 {lab=vss}
N 880 500 860 500 {lab=vss}
N 900 130 900 150 {lab=s4_0}
N 900 210 900 230 {lab=s4_1}
N 900 290 900 310 {lab=s4_2}
N 900 370 900 390 {lab=s4_3}
N 900 450 900 470 {lab=s4_4}
N 900 530 900 560 {lab=b4}
N 900 560 1000 560 {lab=b4}
N 1000 560 1000 530 {lab=b4}
N 980 500 960 500 {lab=vss}
N 980 420 960 420 {lab=vss}
N 980 340 960 340 {lab=vss}
N 980 260 960 260 {lab=vss}
N 980 180 960 180 {lab=vss}
N 980 100 960 100 {lab=vss}
N 1000 130 1000 150 {lab=s5_0}
N 1000 210 1000 230 {lab=s5_1}
N 1000 290 1000 310 {lab=s5_2}
N 1000 370 1000 390 {lab=s5_3}
N 1000 450 1000 470 {lab=s5_4}
N 1000 70 1000 40 {lab=t5}
N 1000 40 1100 40 {lab=t5}
N 1100 40 1100 70 {lab=t5}
N 1080 100 1060 100 {lab=vss}
N 1080 180 1060 180 {lab=vss}
N 1080 260 1060 260 {lab=vss}
N 1080 340 1060 340 {lab=vss}
N 1080 420 1060 420 {lab=vss}
N 1080 500 1060 500 {lab=vss}
N 1100 130 1100 150 {lab=s6_0}
N 1100 210 1100 230 {lab=s6_1}
N 1100 290 1100 310 {lab=s6_2}
N 1100 370 1100 390 {lab=s6_3}
N 1100 450 1100 470 {lab=s6_4}
N 1100 530 1100 560 {lab=b6}
N 1100 560 1200 560 {lab=b6}
N 1620 -630 1620 -700 {lab=vdd}
N 1620 -600 1650 -600 {lab=vdd}
N 1580 -600 1560 -600 {lab=pb}
N 1560 -600 1560 -520 {lab=pb}
N 1620 -570 1620 -330 {lab=ncas}
N 1620 -300 1650 -300 {lab=vss}
N 1580 -300 1560 -300 {lab=ncas}
N 1560 -300 1560 -360 {lab=ncas}
N 1560 -360 1620 -360 {lab=ncas}
N 1620 -270 1620 760 {lab=vss}
N 1540 -160 1540 -450 {lab=ncas}
N 1540 -450 1620 -450 {lab=ncas}
N 1820 -630 1820 -700 {lab=vdd}
N 1820 -600 1850 -600 {lab=vdd}
N 1780 -600 1760 -600 {lab=pb}
N 1760 -600 1760 -520 {lab=pb}
N 1820 -570 1820 -545 {lab=o1}
N 1960 -630 1960 -700 {lab=vdd}
N 1960 -600 1990 -600 {lab=vdd}
N 1920 -600 1900 -600 {lab=pb}
N 1900 -600 1900 -520 {lab=pb}
N 1960 -570 1960 -545 {lab=o2}
N 2100 -630 2100 -700 {lab=vdd}
N 2100 -600 2130 -600 {lab=vdd}
N 2060 -600 2040 -600 {lab=pb}
N 2040 -600 2040 -520 {lab=pb}
N 2100 -570 2100 -545 {lab=o3}
N 2240 -630 2240 -700 {lab=vdd}
N 2240 -600 2270 -600 {lab=vdd}
N 2200 -600 2180 -600 {lab=pb}
N 2180 -600 2180 -520 {lab=pb}
N 2240 -570 2240 -545 {lab=o4}
N 2380 -630 2380 -700 {lab=vdd}
N 2380 -600 2410 -600 {lab=vdd}
N 2340 -600 2320 -600 {lab=pb}
N 2320 -600 2320 -520 {lab=pb}
N 2380 -570 2380 -545 {lab=o5}
N 2320 -480 2520 -480 {lab=ao}
N 2320 -400 2350 -400 {lab=vdd}
N 2320 -480 2320 -430 {lab=ao}
N 2280 -400 2240 -400 {lab=pcg}
N 2240 -400 2240 -260 {lab=pcg}
N 2320 -370 2320 -300 {lab=iptat}
N 2320 -300 2500 -300 {lab=iptat}
N -1000 -780 -940 -780 {lab=en}
N -1000 -820 -940 -820 {lab=enb}
N -1000 -860 -940 -860 {lab=vinj}
N 2520 -450 2520 -480 {lab=ao}
N 2480 -420 2450 -420 {lab=enb}
N 2520 -420 2550 -420 {lab=vss}
N 2520 -390 2520 -340 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -600 0 0 {name=MS L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -850 -600 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 -200 0 0 {name=MK1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -960 -200 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -850 -200 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 -50 0 0 {name=MK2 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -850 -50 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 -300 0 0 {name=CS W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -550 -600 0 0 {name=MEI L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -500 -600 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -610 -600 0 0 {name=l6 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} -230 -430 0 0 {name=MEJ L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l8 lab=enb}
C {devices/lab_pin.sym} -210 -380 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -550 -450 0 0 {name=MI1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -500 -450 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -450 0 0 {name=MI2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -350 -450 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -650 -300 0 0 {name=MES L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -600 -300 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} -700 -300 0 0 {name=l13 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} -150 -600 0 0 {name=MEP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -600 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -210 -600 0 0 {name=l15 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} -450 -50 0 0 {name=MEN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -510 -50 0 0 {name=l16 lab=enb}
C {devices/lab_pin.sym} -400 -50 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 -50 0 0 {name=MEN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -310 -50 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} -200 -50 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MP1 L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 50 -600 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MP2 L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 450 -600 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=MQ1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 50 -450 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=MQ2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 450 -450 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 420 -330 0 0 {name=RC W=0.35 L=100 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MC1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 50 -200 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MC2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -200 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M1 L=2 W=240 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 50 -50 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M2_0 L=2 W=240 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -50 0 0 {name=M2_1 L=2 W=240 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 590 -50 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -50 0 0 {name=M2_2 L=2 W=240 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 -50 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -50 0 0 {name=M2_3 L=2 W=240 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -50 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -50 0 0 {name=M2_4 L=2 W=240 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1010 -50 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=M2_5 L=2 W=240 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -50 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -50 0 0 {name=M2_6 L=2 W=240 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1290 -50 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -50 0 0 {name=M2_7 L=2 W=240 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1430 -50 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=RS0 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 180 0 0 {name=RS1 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 180 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 260 0 0 {name=RS2 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 260 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 340 0 0 {name=RS3 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 340 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 420 0 0 {name=RS4 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 420 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=RS5 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 500 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RS6 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 500 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 420 0 0 {name=RS7 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 420 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 340 0 0 {name=RS8 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 340 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 260 0 0 {name=RS9 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 260 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 180 0 0 {name=RS10 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 180 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=RS11 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 100 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=RS12 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 180 0 0 {name=RS13 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 180 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 260 0 0 {name=RS14 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 260 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 340 0 0 {name=RS15 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 340 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 420 0 0 {name=RS16 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 420 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 500 0 0 {name=RS17 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 500 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RS18 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 500 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 420 0 0 {name=RS19 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 420 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 340 0 0 {name=RS20 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 340 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 260 0 0 {name=RS21 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 260 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 180 0 0 {name=RS22 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 180 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=RS23 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 100 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=RS24 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 180 0 0 {name=RS25 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 180 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 260 0 0 {name=RS26 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 260 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 340 0 0 {name=RS27 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 340 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 420 0 0 {name=RS28 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 420 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RS29 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 500 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=RS30 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 500 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 420 0 0 {name=RS31 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 420 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 340 0 0 {name=RS32 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 340 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 260 0 0 {name=RS33 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 260 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 180 0 0 {name=RS34 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 180 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RS35 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 100 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 100 0 0 {name=RS36 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 180 0 0 {name=RS37 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 260 0 0 {name=RS38 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 340 0 0 {name=RS39 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 340 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 420 0 0 {name=RS40 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 500 0 0 {name=RS41 W=1.41 L=0.52 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 590 0 0 {name=RB0 W=1.41 L=8.59 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 620 0 1 {name=lb0b lab=rb1}
C {devices/lab_pin.sym} 1180 590 0 0 {name=lb0w lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 590 0 0 {name=RB1 W=1.41 L=8.59 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 560 0 1 {name=lb1t lab=rb1}
C {devices/lab_pin.sym} 1300 620 0 1 {name=lb1b lab=rb2}
C {devices/lab_pin.sym} 1280 590 0 0 {name=lb1w lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 590 0 0 {name=RB2 W=1.41 L=8.59 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 560 0 1 {name=lb2t lab=rb2}
C {devices/lab_pin.sym} 1400 620 0 1 {name=lb2b lab=rb3}
C {devices/lab_pin.sym} 1380 590 0 0 {name=lb2w lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 590 0 0 {name=RB3 W=1.41 L=8.59 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 560 0 1 {name=lb3t lab=rb3}
C {devices/lab_pin.sym} 1500 620 0 1 {name=lb3b lab=rb4}
C {devices/lab_pin.sym} 1480 590 0 0 {name=lb3w lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 590 0 0 {name=RB4 W=1.41 L=8.59 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 560 0 1 {name=lb4t lab=rb4}
C {devices/lab_pin.sym} 1600 620 0 1 {name=lb4b lab=rb5}
C {devices/lab_pin.sym} 1580 590 0 0 {name=lb4w lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 590 0 0 {name=RB5 W=1.41 L=8.59 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 560 0 1 {name=lb5t lab=rb5}
C {devices/lab_pin.sym} 1700 620 0 1 {name=lb5b lab=rb6}
C {devices/lab_pin.sym} 1680 590 0 0 {name=lb5w lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 590 0 0 {name=RB6 W=1.41 L=8.59 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 560 0 1 {name=lb6t lab=rb6}
C {devices/lab_pin.sym} 1800 620 0 1 {name=lb6b lab=vss}
C {devices/lab_pin.sym} 1780 590 0 0 {name=lb6w lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MPC L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1650 -600 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MNC L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -300 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -600 0 0 {name=MO1 L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1850 -600 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -600 0 0 {name=MO2 L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1990 -600 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -600 0 0 {name=MO3 L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2130 -600 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -600 0 0 {name=MO4 L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2270 -600 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -600 0 0 {name=MO5 L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2410 -600 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -400 0 0 {name=MQO L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2350 -400 0 1 {name=l100 lab=vdd}
C {devices/lab_wire.sym} 1000 -520 0 0 {name=l101 lab=pb}
C {devices/lab_wire.sym} 1000 -260 0 0 {name=l102 lab=pcg}
C {devices/lab_wire.sym} 200 -120 0 0 {name=l103 lab=nb}
C {devices/lab_wire.sym} 200 -160 0 0 {name=l104 lab=ncas}
C {devices/lab_wire.sym} 1330 -140 0 0 {name=l105 lab=n2}
C {devices/lab_wire.sym} 20 -100 0 0 {name=l106 lab=n1}
C {devices/lab_wire.sym} 1200 20 0 0 {name=l107 lab=vr}
C {devices/lab_wire.sym} 20 -500 0 0 {name=l108 lab=a1}
C {devices/lab_wire.sym} 420 -500 0 0 {name=l109 lab=a2}
C {devices/lab_wire.sym} 2460 -480 0 0 {name=l110 lab=ao}
C {devices/lab_wire.sym} -700 -400 0 0 {name=l111 lab=sns}
C {devices/lab_wire.sym} -880 -140 0 0 {name=l112 lab=snk}
C {devices/lab_wire.sym} -450 -500 0 0 {name=l113 lab=inj}
C {devices/iopin.sym} -1000 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 760 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -1000 -780 0 1 {name=p3 lab=en}
C {devices/iopin.sym} -1000 -820 0 1 {name=p4 lab=enb}
C {devices/iopin.sym} 2500 -300 0 0 {name=p5 lab=iptat}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -420 0 0 {name=MEO L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2450 -420 0 0 {name=l114 lab=enb}
C {devices/lab_pin.sym} 2550 -420 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2520 -340 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} -530 -660 0 0 {name=l117 lab=vinj}
C {devices/iopin.sym} -1000 -860 0 1 {name=p6 lab=vinj}
C {devices/lab_pin.sym} 20 -545 0 1 {name=l200 lab=p1}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l201 lab=a1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MP1L L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l202 lab=p1}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l203 lab=pb}
N 20 -800 50 -800 {lab=vdd}
C {devices/lab_pin.sym} 50 -800 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l205 lab=a1}
C {devices/lab_pin.sym} 420 -545 0 1 {name=l206 lab=p2}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l207 lab=a2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MP2L L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l208 lab=p2}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l209 lab=pb}
N 420 -800 450 -800 {lab=vdd}
C {devices/lab_pin.sym} 450 -800 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l211 lab=a2}
C {devices/lab_pin.sym} 1820 -545 0 1 {name=l212 lab=o1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -800 0 0 {name=MO1L L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l213 lab=o1}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l214 lab=pb}
N 1820 -800 1850 -800 {lab=vdd}
C {devices/lab_pin.sym} 1850 -800 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l216 lab=ao}
C {devices/lab_pin.sym} 1960 -545 0 1 {name=l217 lab=o2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -800 0 0 {name=MO2L L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1960 -830 0 1 {name=l218 lab=o2}
C {devices/lab_pin.sym} 1920 -800 0 0 {name=l219 lab=pb}
N 1960 -800 1990 -800 {lab=vdd}
C {devices/lab_pin.sym} 1990 -800 0 1 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 1960 -770 0 1 {name=l221 lab=ao}
C {devices/lab_pin.sym} 2100 -545 0 1 {name=l222 lab=o3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -800 0 0 {name=MO3L L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -830 0 1 {name=l223 lab=o3}
C {devices/lab_pin.sym} 2060 -800 0 0 {name=l224 lab=pb}
N 2100 -800 2130 -800 {lab=vdd}
C {devices/lab_pin.sym} 2130 -800 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 2100 -770 0 1 {name=l226 lab=ao}
C {devices/lab_pin.sym} 2240 -545 0 1 {name=l227 lab=o4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -800 0 0 {name=MO4L L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2240 -830 0 1 {name=l228 lab=o4}
C {devices/lab_pin.sym} 2200 -800 0 0 {name=l229 lab=pb}
N 2240 -800 2270 -800 {lab=vdd}
C {devices/lab_pin.sym} 2270 -800 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 2240 -770 0 1 {name=l231 lab=ao}
C {devices/lab_pin.sym} 2380 -545 0 1 {name=l232 lab=o5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -800 0 0 {name=MO5L L=8 W=13.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 -830 0 1 {name=l233 lab=o5}
C {devices/lab_pin.sym} 2340 -800 0 0 {name=l234 lab=pb}
N 2380 -800 2410 -800 {lab=vdd}
C {devices/lab_pin.sym} 2410 -800 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2380 -770 0 1 {name=l236 lab=ao}
T {1/1: holds ao at vss
while en is low} 2560 -400 0 0 0.2 0.2 {}
T {drain-side halves of the mirror and output stacks, joined to their upper halves by label} -20 -900 0 0 0.2 0.2 {}
