v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded-cascode OTA} -1400 -800 0 0 0.6 0.6 {}
T {The pair's 5 uA a side folds into the 6.7 uA sinks, so each cascode branch carries 1.7 uA.
The only load at out is the pass gate with Cf in vtoi, so Cf sets the loop's dominant pole.
The sinks and the n cascodes take their gates from replicas of their own kind (M13 with R3, M15 with R4),
so f1 and f2 follow the sink drop: 0.36 V at tt, 0.35 to 0.39 V over corners.} -1400 560 0 0 0.3 0.3 {}
T {tail 10 uA} 450 -412 0 0 0.3 0.3 {}
T {M3 : core mirror = 26.7 : 40} 530 -500 0 0 0.25 0.25 {}
T {5 uA} 250 -200 0 0 0.3 0.3 {}
T {5 uA} 580 -200 0 0 0.3 0.3 {}
T {1.7 uA} 140 -225 0 0 0.3 0.3 {}
T {1.7 uA} 830 -228 0 0 0.3 0.3 {}
T {6.7 uA} 100 30 0 0 0.3 0.3 {}
T {6.7 uA} 830 40 0 0 0.3 0.3 {}
T {mirror M10 : M11 = 1 : 1} 600 -465 0 0 0.25 0.25 {}
T {M4, M5 : M13 = 4 : 1} -920 20 0 0 0.25 0.25 {}
T {1.7 uA} -1110 -410 0 0 0.3 0.3 {}
T {0.5 uA} -770 -410 0 0 0.3 0.3 {}
T {0.5 uA} -370 -410 0 0 0.3 0.3 {}
T {26.7/8 lvt: 10 uA tail (2.7 pb units),
the pair's white noise against supply current} 530 -545 0 0 0.2 0.2 {}
T {M1, M2: 300/3 lvt, nf = 15
w/l 100, weak inversion; 900 um2
for 1/f; L = 3 for low gds with
0.2 V of vds at ff, 1.62 V, 85 C} 332 -235 0 0 0.2 0.2 {}
T {2.5/5 lvt load: vov 0.3 V for
low gm, 12.5 um2 keeps the
mirror pole near 10 MHz} 140 -545 0 0 0.2 0.2 {}
T {load mirror, as M10} 950 -450 0 0 0.2 0.2 {}
T {20/2 lvt p cascode} -250 -335 0 0 0.2 0.2 {}
T {p cascode, as M8} 950 -310 0 0 0.2 0.2 {}
T {20/3 lvt n cascode, weak inversion,
L = 3 for gm/gds: DC gain hot} -245 -197 0 0 0.2 0.2 {}
T {n cascode, as M6} 950 -170 0 0 0.2 0.2 {}
T {40/5 lvt sink: R1 takes its noise;
W = 40 for vdsat 0.09 V (100 mV spare
hot), short L keeps cgd off f1} 130 -40 0 0 0.2 0.2 {}
T {folding sink, as M4} 950 -10 0 0 0.2 0.2 {}
T {1.41/110 hi-po: a 0.17 V drop, whose
4kT/R is under the sink's channel noise} 100 100 0 0 0.2 0.2 {}
T {degeneration, as R1} 900 100 0 0 0.2 0.2 {}
T {4.33/8 lvt: pb copy} -1110 -490 0 0 0.2 0.2 {}
T {10/5 lvt diode: replica
of a sink at 1/4} -1110 -265 0 0 0.2 0.2 {}
T {1.41/440 hi-po: 4x R1} -1110 -190 0 0 0.2 0.2 {}
T {1.33/8 lvt: pb copy at a quarter,
so Iq stays under 100 uA hot} -770 -490 0 0 0.2 0.2 {}
T {0.7/4.5 lvt diode: its vgs plus
the R4 drop sets f1, f2 near 0.38 V} -770 -265 0 0 0.2 0.2 {}
T {0.35/370: at a quarter of the
current, tracks the sink drop} -770 -190 0 0 0.2 0.2 {}
T {0.42/8 lvt diode: w/l 1/19 at 0.5 uA
keeps M8 and M10 saturated at ff and ss} -370 -495 0 0 0.2 0.2 {}
T {1.4/8: nb copy at a quarter} -370 -262 0 0 0.2 0.2 {}
N -1400 -560 880 -560 {lab=vdd}
N -1400 500 800 500 {lab=vss}
N -1200 -450 -1200 -560 {lab=vdd}
N -1200 -420 -1120 -420 {lab=vdd}
N -1120 -420 -1120 -560 {lab=vdd}
N -1240 -420 -1240 -370 {lab=pb}
N -1200 -390 -1200 -340 {lab=vbn}
N -1200 -340 -1200 -310 {lab=vbn}
N -1240 -280 -1260 -280 {lab=vbn}
N -1260 -280 -1260 -340 {lab=vbn}
N -1260 -340 -1200 -340 {lab=vbn}
N -1200 -280 -1120 -280 {lab=vss}
N -1200 -250 -1200 -210 {lab=s3}
N -1200 -150 -1200 -120 {lab=vss}
N -1220 -180 -1260 -180 {lab=vss}
N -1200 -340 -980 -340 {lab=vbn}
N -860 -450 -860 -560 {lab=vdd}
N -860 -420 -780 -420 {lab=vdd}
N -780 -420 -780 -560 {lab=vdd}
N -900 -420 -900 -370 {lab=pb}
N -860 -390 -860 -340 {lab=vcn}
N -860 -340 -860 -310 {lab=vcn}
N -900 -280 -920 -280 {lab=vcn}
N -920 -280 -920 -340 {lab=vcn}
N -920 -340 -860 -340 {lab=vcn}
N -860 -280 -780 -280 {lab=vss}
N -860 -250 -860 -210 {lab=s4}
N -860 -150 -860 -120 {lab=vss}
N -880 -180 -920 -180 {lab=vss}
N -860 -340 -640 -340 {lab=vcn}
N -1400 -370 -900 -370 {lab=pb}
N -980 -340 -980 0 {lab=vbn}
N -980 0 -40 0 {lab=vbn}
N -640 -340 -640 -160 {lab=vcn}
N -640 -160 -40 -160 {lab=vcn}
N -460 -450 -460 -560 {lab=vdd}
N -460 -420 -380 -420 {lab=vdd}
N -380 -420 -380 -560 {lab=vdd}
N -500 -420 -520 -420 {lab=vcp}
N -520 -420 -520 -340 {lab=vcp}
N -520 -340 -460 -340 {lab=vcp}
N -460 -390 -460 -300 {lab=vcp}
N -460 -300 -460 -270 {lab=vcp}
N -460 -300 -40 -300 {lab=vcp}
N -460 -240 -380 -240 {lab=vss}
N -460 -210 -460 -190 {lab=vss}
N 0 -450 0 -560 {lab=vdd}
N 0 -420 -80 -420 {lab=vdd}
N -80 -420 -80 -560 {lab=vdd}
N 0 -390 0 -330 {lab=ml}
N 0 -300 80 -300 {lab=vdd}
N 0 -270 0 -240 {lab=mg}
N 0 -240 0 -190 {lab=mg}
N 0 -240 130 -240 {lab=mg}
N 130 -240 130 -420 {lab=mg}
N 40 -420 130 -420 {lab=mg}
N 130 -420 760 -420 {lab=mg}
N 0 -160 80 -160 {lab=vss}
N 0 -130 0 -90 {lab=f1}
N 0 -90 0 -30 {lab=f1}
N 0 0 80 0 {lab=vss}
N 0 30 0 90 {lab=s1}
N 0 150 0 500 {lab=vss}
N -20 120 -60 120 {lab=vss}
N -60 120 -60 500 {lab=vss}
N 440 -520 440 -560 {lab=vdd}
N 440 -490 520 -490 {lab=vdd}
N 520 -490 520 -560 {lab=vdd}
N 400 -490 360 -490 {lab=pb}
N 440 -460 440 -360 {lab=tail}
N 320 -330 320 -360 {lab=tail}
N 560 -330 560 -360 {lab=tail}
N 320 -360 560 -360 {lab=tail}
N 320 -300 560 -300 {lab=vdd}
N 320 -270 320 -90 {lab=f1}
N 320 -90 0 -90 {lab=f1}
N 560 -270 560 -90 {lab=f2}
N 560 -90 800 -90 {lab=f2}
N 800 -450 800 -560 {lab=vdd}
N 800 -420 880 -420 {lab=vdd}
N 880 -420 880 -560 {lab=vdd}
N 800 -390 800 -330 {lab=mr}
N 840 -300 880 -300 {lab=vcp}
N 800 -300 720 -300 {lab=vdd}
N 800 -270 800 -240 {lab=out}
N 800 -240 800 -190 {lab=out}
N 800 -240 1000 -240 {lab=out}
N 840 -160 880 -160 {lab=vcn}
N 800 -160 720 -160 {lab=vss}
N 800 -130 800 -90 {lab=f2}
N 800 -90 800 -30 {lab=f2}
N 840 0 880 0 {lab=vbn}
N 800 0 720 0 {lab=vss}
N 800 30 800 90 {lab=s2}
N 800 150 800 500 {lab=vss}
N 780 120 740 120 {lab=vss}
N 740 120 740 500 {lab=vss}
C {devices/iopin.sym} -1400 -560 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 500 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 280 -300 0 1 {name=p3 lab=inp}
C {devices/iopin.sym} 600 -300 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 1000 -240 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -1400 -370 0 1 {name=p6 lab=pb}
C {devices/iopin.sym} -500 -240 0 1 {name=p7 lab=nb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M1 L=3 W=300 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -300 0 1 {name=M2 L=3 W=300 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -490 0 0 {name=M3 L=8 W=26.667 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 0 0 0 {name=M4 L=5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 0 0 1 {name=M5 L=5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -160 0 0 {name=M6 L=3 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -160 0 1 {name=M7 L=3 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -300 0 0 {name=M8 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -300 0 1 {name=M9 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -420 0 1 {name=M10 L=5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -420 0 0 {name=M11 L=5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1220 -420 0 0 {name=M12 L=8 W=4.333 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1220 -280 0 0 {name=M13 L=5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -420 0 0 {name=M14 L=8 W=1.333 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -880 -280 0 0 {name=M15 L=4.5 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -480 -240 0 0 {name=M16 L=8 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -420 0 0 {name=M17 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R1 W=1.41 L=110 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 800 120 0 0 {name=R2 W=1.41 L=110 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1200 -180 0 0 {name=R3 W=1.41 L=440 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -860 -180 0 0 {name=R4 W=0.35 L=370 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -280 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -1200 -120 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -1260 -180 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -780 -280 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} -860 -120 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -920 -180 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -380 -240 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -460 -190 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 80 -160 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 80 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 360 -490 0 0 {name=l12 lab=pb}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l13 lab=vcp}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 880 -160 0 1 {name=l15 lab=vcn}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 880 0 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 720 0 0 0 {name=l18 lab=vss}
C {devices/lab_wire.sym} 440 -300 0 0 {name=l19 lab=vdd}
C {devices/lab_wire.sym} -1060 -340 0 0 {name=l20 lab=vbn}
C {devices/lab_wire.sym} -720 -340 0 0 {name=l21 lab=vcn}
C {devices/lab_wire.sym} -200 -300 0 0 {name=l22 lab=vcp}
C {devices/lab_wire.sym} 520 -360 0 0 {name=l23 lab=tail}
C {devices/lab_wire.sym} 0 -360 0 0 {name=l24 lab=ml}
C {devices/lab_wire.sym} 800 -360 0 0 {name=l25 lab=mr}
C {devices/lab_wire.sym} 100 -240 0 0 {name=l26 lab=mg}
C {devices/lab_wire.sym} 250 -90 0 0 {name=l27 lab=f1}
C {devices/lab_wire.sym} 700 -90 0 0 {name=l28 lab=f2}
C {devices/lab_wire.sym} 0 60 0 0 {name=l29 lab=s1}
C {devices/lab_wire.sym} 800 60 0 0 {name=l30 lab=s2}
C {devices/lab_wire.sym} -1200 -230 0 0 {name=l31 lab=s3}
C {devices/lab_wire.sym} -860 -230 0 0 {name=l32 lab=s4}
