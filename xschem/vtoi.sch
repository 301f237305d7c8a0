v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {V-to-I converter and trim string} -1450 -330 0 0 0.6 0.6 {}
T {The OTA drives gate until fb equals vr, so iref = vr / R(code), about 20 uA once trimmed.
The string is a base of about 5 kohm and bits of about 2, 1, 0.5 and 0.25 kohm, each shorted by its switch
while its trim pin is high, so a higher code gives more current. The switches' gates come from the
pin buffers in control (trim0 .. trim3 here are control's trim0g .. trim3g), the dummies' from their complements.
Cf (C1 to C8) with Rz in series is the OTA's only load: Cf sets the dominant pole and Rz adds the zero.
While en is low MDG holds gate at vss, so the pass device is off and Cf is empty when en rises.} -1450 420 0 0 0.3 0.3 {}
T {iref = vr / R(code)} 60 -210 0 0 0.3 0.3 {}
T {fb = vr} 60 -30 0 0 0.3 0.3 {}
T {200/0.25, nf = 20: pass device in weak
inversion, vdsat 55 mV at 26 uA and 85 C;
its threshold lifts gate into the OTA's
high-gain range (not lvt)} 130 -130 0 0 0.2 0.2 {}
T {1.41/9.5 hi-po: Rz 2.5 kohm,
gm·Rz·beta 0.23-0.28, so Cf alone
sets the UGF and the zero sits 3-4x above} -185 -40 0 0 0.2 0.2 {}
T {1/1 nfet_01v8: empties Cf
while en is low, pA off} -1370 -20 0 0 0.2 0.2 {}
T {C1 to C8: 30x30 mim units of 1.8 pF, Cf = 14.5 pF, bottom plates on vss} -1320 215 0 0 0.2 0.2 {}
T {R2 to R6: 2.85/7.25 hi-po units of about 1 kohm,
the base, and every string resistor is this unit} 110 220 0 0 0.2 0.2 {}
T {R7, R8: bit 3, 2 kohm} 110 575 0 0 0.2 0.2 {}
T {R9: bit 2, 1 kohm} 110 760 0 0 0.2 0.2 {}
T {R10 || R11:
bit 1, 500 ohm} 260 850 0 0 0.2 0.2 {}
T {R12 to R15 in parallel: bit 0, 250 ohm} 0 1050 0 0 0.2 0.2 {}
T {80/0.15, nf = 8: bit 3 switch,
ron about 10 ohm} 330 580 0 0 0.2 0.2 {}
T {bit 2 switch, as M2} 420 760 0 0 0.2 0.2 {}
T {bit 1 switch, as M2} 420 860 0 0 0.2 0.2 {}
T {bit 0 switch, as M2: the bits sit at the vss end
of the string, so switch sources stay under 70 mV} 380 1050 0 0 0.2 0.2 {}
N -1450 -60 -200 -60 {lab=gate}
N -1400 -30 -1400 -60 {lab=gate}
N -1400 30 -1400 190 {lab=vss}
N -1400 0 -1360 0 {lab=vss}
N -1360 0 -1360 190 {lab=vss}
N -200 -60 -40 -60 {lab=gate}
N -200 -60 -200 -10 {lab=gate}
N -200 50 -200 100 {lab=rz}
N -200 100 -360 100 {lab=rz}
N -200 190 -360 190 {lab=vss}
N -360 100 -520 100 {lab=rz}
N -360 190 -520 190 {lab=vss}
N -520 100 -680 100 {lab=rz}
N -520 190 -680 190 {lab=vss}
N -680 100 -840 100 {lab=rz}
N -680 190 -840 190 {lab=vss}
N -840 100 -1000 100 {lab=rz}
N -840 190 -1000 190 {lab=vss}
N -1000 100 -1160 100 {lab=rz}
N -1000 190 -1160 190 {lab=vss}
N -1160 100 -1320 100 {lab=rz}
N -1160 190 -1320 190 {lab=vss}
N -200 160 -200 190 {lab=vss}
N -360 160 -360 190 {lab=vss}
N -520 160 -520 190 {lab=vss}
N -680 160 -680 190 {lab=vss}
N -840 160 -840 190 {lab=vss}
N -1000 160 -1000 190 {lab=vss}
N -1160 160 -1160 190 {lab=vss}
N -1320 160 -1320 190 {lab=vss}
N -220 20 -240 20 {lab=vss}
N -1450 190 -1320 190 {lab=vss}
N -200 190 -40 190 {lab=vss}
N 0 -90 0 -160 {lab=iref}
N 0 -160 400 -160 {lab=iref}
N 0 -60 80 -60 {lab=vss}
N 0 -30 0 0 {lab=fb}
N 0 0 0 30 {lab=fb}
N 0 0 400 0 {lab=fb}
N -20 60 -40 60 {lab=vss}
N -20 160 -40 160 {lab=vss}
N -20 260 -40 260 {lab=vss}
N -20 360 -40 360 {lab=vss}
N -20 460 -40 460 {lab=vss}
N -20 560 -40 560 {lab=vss}
N -20 660 -40 660 {lab=vss}
N -20 760 -40 760 {lab=vss}
N -20 860 -40 860 {lab=vss}
N -20 960 -40 960 {lab=vss}
N -40 60 -40 1030 {lab=vss}
N 0 90 0 130 {lab=b1}
N 0 190 0 230 {lab=b2}
N 0 290 0 330 {lab=b3}
N 0 390 0 430 {lab=b4}
N 0 490 0 510 {lab=n3}
N 0 510 0 530 {lab=n3}
N 0 510 740 510 {lab=n3}
N 0 590 0 630 {lab=m3}
N 0 690 0 710 {lab=n2}
N 0 710 0 730 {lab=n2}
N 0 710 740 710 {lab=n2}
N 0 790 0 830 {lab=n1}
N 0 830 160 830 {lab=n1}
N 160 830 740 830 {lab=n1}
N 0 890 0 930 {lab=n0}
N 160 890 160 930 {lab=n0}
N 0 930 160 930 {lab=n0}
N 160 930 320 930 {lab=n0}
N 320 930 480 930 {lab=n0}
N 480 930 740 930 {lab=n0}
N 140 860 120 860 {lab=vss}
N 0 990 0 1030 {lab=vss}
N 160 990 160 1030 {lab=vss}
N 320 990 320 1030 {lab=vss}
N 480 990 480 1030 {lab=vss}
N 140 960 120 960 {lab=vss}
N 120 960 120 1030 {lab=vss}
N 300 960 280 960 {lab=vss}
N 280 960 280 1030 {lab=vss}
N 460 960 440 960 {lab=vss}
N 440 960 440 1030 {lab=vss}
N -40 1030 740 1030 {lab=vss}
N 740 510 740 580 {lab=n3}
N 740 640 740 710 {lab=n2}
N 740 710 740 730 {lab=n2}
N 740 790 740 830 {lab=n1}
N 740 890 740 930 {lab=n0}
N 740 990 740 1030 {lab=vss}
N 740 610 660 610 {lab=vss}
N 740 760 660 760 {lab=vss}
N 740 860 660 860 {lab=vss}
N 740 960 660 960 {lab=vss}
C {devices/iopin.sym} -1450 190 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -1450 -60 0 1 {name=p3 lab=gate}
C {devices/iopin.sym} 400 0 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} 400 -160 0 0 {name=p5 lab=iref}
C {devices/iopin.sym} 780 960 0 0 {name=p6 lab=trim0}
C {devices/iopin.sym} 780 860 0 0 {name=p7 lab=trim1}
C {devices/iopin.sym} 780 760 0 0 {name=p8 lab=trim2}
C {devices/iopin.sym} 780 610 0 0 {name=p9 lab=trim3}
C {devices/iopin.sym} -1450 -160 0 1 {name=p10 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} -20 -60 0 0 {name=M1 L=0.25 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -200 20 0 0 {name=R1 W=1.41 L=9.5 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 130 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 130 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 130 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -680 130 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 130 0 0 {name=C5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 130 0 0 {name=C6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1160 130 0 0 {name=C7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1320 130 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 60 0 0 {name=R2 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R3 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R4 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R5 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 460 0 0 {name=R6 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R7 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R8 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 610 0 1 {name=M2 L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 760 0 0 {name=R9 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 760 0 1 {name=M3 L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 860 0 0 {name=R10 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 160 860 0 0 {name=R11 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 860 0 1 {name=M4 L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R12 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 160 960 0 0 {name=R13 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 320 960 0 0 {name=R14 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 480 960 0 0 {name=R15 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 960 0 1 {name=M5 L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 20 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 120 860 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 660 610 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 660 760 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 660 860 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 660 960 0 0 {name=l7 lab=vss}
C {devices/lab_wire.sym} -600 100 0 0 {name=l8 lab=rz}
C {devices/lab_wire.sym} 0 120 0 0 {name=l9 lab=b1}
C {devices/lab_wire.sym} 0 220 0 0 {name=l10 lab=b2}
C {devices/lab_wire.sym} 0 320 0 0 {name=l11 lab=b3}
C {devices/lab_wire.sym} 0 420 0 0 {name=l12 lab=b4}
C {devices/lab_wire.sym} 400 510 0 0 {name=l13 lab=n3}
C {devices/lab_wire.sym} 0 620 0 0 {name=l14 lab=m3}
C {devices/lab_wire.sym} 400 710 0 0 {name=l15 lab=n2}
C {devices/lab_wire.sym} 600 830 0 0 {name=l16 lab=n1}
C {devices/lab_wire.sym} 600 930 0 0 {name=l17 lab=n0}
C {sky130_fd_pr/nfet_01v8.sym} -1420 0 0 0 {name=MDG L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1440 0 0 0 {name=l8 lab=enb}
T {MD2A, MD2B: 40/0.15, nf = 4, dummies of M2, one on each side,
drain and source on that side's node, gate on trim3b. Each takes
the half of M2's channel and overlap charge that reaches its side,
so a live code change leaves no net charge on the string
(a unary string was not chosen: 15 switches and a decoder, whose
own races pass through the codes between). MD3A .. MD4B: as MD2A, MD2B
for M3 and M4. MD5: M5's source is on vss, so one dummy on n0} 1000 420 0 0 0.2 0.2 {}
N 1020 610 1060 610 {lab=vss}
N 1180 610 1220 610 {lab=vss}
N 1020 760 1060 760 {lab=vss}
N 1180 760 1220 760 {lab=vss}
N 1020 860 1060 860 {lab=vss}
N 1180 860 1220 860 {lab=vss}
N 1020 960 1060 960 {lab=vss}
C {devices/iopin.sym} 1400 600 0 0 {name=p11 lab=trim0b}
C {devices/iopin.sym} 1400 700 0 0 {name=p12 lab=trim1b}
C {devices/iopin.sym} 1400 800 0 0 {name=p13 lab=trim2b}
C {devices/iopin.sym} 1400 900 0 0 {name=p14 lab=trim3b}
C {sky130_fd_pr/nfet_01v8.sym} 1000 610 0 0 {name=MD2A L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l101 lab=n3}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l102 lab=n3}
C {devices/lab_pin.sym} 980 610 0 0 {name=l103 lab=trim3b}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 610 0 0 {name=MD2B L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 640 0 1 {name=l105 lab=n2}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l106 lab=n2}
C {devices/lab_pin.sym} 1140 610 0 0 {name=l107 lab=trim3b}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=MD3A L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l109 lab=n2}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l110 lab=n2}
C {devices/lab_pin.sym} 980 760 0 0 {name=l111 lab=trim2b}
C {devices/lab_pin.sym} 1060 760 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 760 0 0 {name=MD3B L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 790 0 1 {name=l113 lab=n1}
C {devices/lab_pin.sym} 1180 730 0 1 {name=l114 lab=n1}
C {devices/lab_pin.sym} 1140 760 0 0 {name=l115 lab=trim2b}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=MD4A L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l117 lab=n1}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l118 lab=n1}
C {devices/lab_pin.sym} 980 860 0 0 {name=l119 lab=trim1b}
C {devices/lab_pin.sym} 1060 860 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 860 0 0 {name=MD4B L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 890 0 1 {name=l121 lab=n0}
C {devices/lab_pin.sym} 1180 830 0 1 {name=l122 lab=n0}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l123 lab=trim1b}
C {devices/lab_pin.sym} 1220 860 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MD5 L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 990 0 1 {name=l125 lab=n0}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l126 lab=n0}
C {devices/lab_pin.sym} 980 960 0 0 {name=l127 lab=trim0b}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l128 lab=vss}
T {MCR1 to MCR8: 20/20 pfet_01v8_lvt gate capacitors on iref, about 26 pF.
A live code change steps the pass current, and the bank's mains draw part of
their channel charge from their drains as iref moves, which first moves the
outputs the wrong way. The capacitance slows iref and with it that charge.
lvt keeps the channel inverted at 1.62 V and -40 C.} 700 -520 0 0 0.2 0.2 {}
N 680 -380 1480 -380 {lab=vdd}
N 660 -220 1420 -220 {lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MCR1 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 720 -330 720 -380 {lab=vdd}
N 720 -300 760 -300 {lab=vdd}
N 720 -270 760 -270 {lab=vdd}
N 760 -270 760 -380 {lab=vdd}
N 680 -300 680 -220 {lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MCR2 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -330 820 -380 {lab=vdd}
N 820 -300 860 -300 {lab=vdd}
N 820 -270 860 -270 {lab=vdd}
N 860 -270 860 -380 {lab=vdd}
N 780 -300 780 -220 {lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MCR3 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 920 -330 920 -380 {lab=vdd}
N 920 -300 960 -300 {lab=vdd}
N 920 -270 960 -270 {lab=vdd}
N 960 -270 960 -380 {lab=vdd}
N 880 -300 880 -220 {lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MCR4 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -330 1020 -380 {lab=vdd}
N 1020 -300 1060 -300 {lab=vdd}
N 1020 -270 1060 -270 {lab=vdd}
N 1060 -270 1060 -380 {lab=vdd}
N 980 -300 980 -220 {lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=MCR5 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1120 -330 1120 -380 {lab=vdd}
N 1120 -300 1160 -300 {lab=vdd}
N 1120 -270 1160 -270 {lab=vdd}
N 1160 -270 1160 -380 {lab=vdd}
N 1080 -300 1080 -220 {lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MCR6 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 -330 1220 -380 {lab=vdd}
N 1220 -300 1260 -300 {lab=vdd}
N 1220 -270 1260 -270 {lab=vdd}
N 1260 -270 1260 -380 {lab=vdd}
N 1180 -300 1180 -220 {lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=MCR7 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1320 -330 1320 -380 {lab=vdd}
N 1320 -300 1360 -300 {lab=vdd}
N 1320 -270 1360 -270 {lab=vdd}
N 1360 -270 1360 -380 {lab=vdd}
N 1280 -300 1280 -220 {lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MCR8 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1420 -330 1420 -380 {lab=vdd}
N 1420 -300 1460 -300 {lab=vdd}
N 1420 -270 1460 -270 {lab=vdd}
N 1460 -270 1460 -380 {lab=vdd}
N 1380 -300 1380 -220 {lab=iref}
C {devices/lab_pin.sym} 660 -220 0 0 {name=l31 lab=iref}
C {devices/iopin.sym} 680 -380 0 1 {name=p15 lab=vdd}
