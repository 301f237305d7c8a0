v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vr}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=pb}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=ncas}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=icas}
T {typed out by xschem/core.tcl} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1a L=8 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=a1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {lvt mirror unit l=8, 3.75 ua} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP1b L=8 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {mirror unit, as mp1a} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP1c L=8 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=a1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {mirror unit, as mp1a} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MP1d L=8 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=a1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vdd}
T {mirror unit, as mp1a} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP2a L=8 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 lab=a2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {pb side, 15 ua per w=40} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MP2b L=8 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l21 lab=a2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 620 270 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 1 {name=l24 lab=vdd}
T {mirror unit, as mp1a} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP2c L=8 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l25 lab=a2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l28 lab=vdd}
T {mirror unit, as mp1a} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MP2d L=8 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l29 lab=a2}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l32 lab=vdd}
T {mirror unit, as mp1a} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MQ1 L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 lab=nb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=pcg}
C {devices/lab_pin.sym} 20 570 0 1 {name=l35 lab=a1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {cascode, vr flat over supply} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MQ2 L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l37 lab=pb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l38 lab=pcg}
C {devices/lab_pin.sym} 620 570 0 1 {name=l39 lab=a2}
C {devices/lab_pin.sym} 620 600 0 1 {name=l40 lab=vdd}
T {cascode, as mq1} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RC W=1 L=26 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l41 lab=pb}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l42 lab=pcg}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l43 lab=vss}
T {i*rc 0.13 v keeps mains saturated} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MC1 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l44 lab=nb}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l45 lab=ncas}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l46 lab=n1}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l47 lab=vss}
T {cascode, m1 diode through it} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MC2 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l48 lab=pcg}
C {devices/lab_pin.sym} -20 900 0 0 {name=l49 lab=ncas}
C {devices/lab_pin.sym} 20 930 0 1 {name=l50 lab=n2}
C {devices/lab_pin.sym} 20 900 0 1 {name=l51 lab=vss}
T {cascode} 60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M1 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l52 lab=n1}
C {devices/lab_pin.sym} 580 900 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 620 930 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l55 lab=vss}
T {ic about 2.5, 336 um2 for 1/f} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M2_0 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l56 lab=n2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l58 lab=vr}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l59 lab=vss}
T {k=16 units of m1} 1260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M2_1 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l60 lab=n2}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l61 lab=nb}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l62 lab=vr}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l63 lab=vss}
T {m2 unit, a copy of m1 for k=16} 1860 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M2_2 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l64 lab=n2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l65 lab=nb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l66 lab=vr}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l67 lab=vss}
T {m2 unit, a copy of m1 for k=16} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M2_3 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l68 lab=n2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l69 lab=nb}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l70 lab=vr}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l71 lab=vss}
T {m2 unit, a copy of m1 for k=16} 660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M2_4 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l72 lab=n2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l73 lab=nb}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l74 lab=vr}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l75 lab=vss}
T {m2 unit, a copy of m1 for k=16} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M2_5 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l76 lab=n2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l77 lab=nb}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l78 lab=vr}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l79 lab=vss}
T {m2 unit, a copy of m1 for k=16} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M2_6 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l80 lab=n2}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l81 lab=nb}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l82 lab=vr}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l83 lab=vss}
T {m2 unit, a copy of m1 for k=16} 60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M2_7 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l84 lab=n2}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l85 lab=nb}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l86 lab=vr}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l87 lab=vss}
T {m2 unit, a copy of m1 for k=16} 660 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M2_8 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l88 lab=n2}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l89 lab=nb}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l90 lab=vr}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l91 lab=vss}
T {m2 unit, a copy of m1 for k=16} 1260 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M2_9 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l92 lab=n2}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l93 lab=nb}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l94 lab=vr}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l95 lab=vss}
T {m2 unit, a copy of m1 for k=16} 1860 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M2_10 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l96 lab=n2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l97 lab=nb}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l98 lab=vr}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l99 lab=vss}
T {m2 unit, a copy of m1 for k=16} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M2_11 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l100 lab=n2}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l101 lab=nb}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l102 lab=vr}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l103 lab=vss}
T {m2 unit, a copy of m1 for k=16} 660 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M2_12 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l104 lab=n2}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l105 lab=nb}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l106 lab=vr}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l107 lab=vss}
T {m2 unit, a copy of m1 for k=16} 1260 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=M2_13 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l108 lab=n2}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l109 lab=nb}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l110 lab=vr}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l111 lab=vss}
T {m2 unit, a copy of m1 for k=16} 1860 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M2_14 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l112 lab=n2}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l113 lab=nb}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l114 lab=vr}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l115 lab=vss}
T {m2 unit, a copy of m1 for k=16} 60 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=M2_15 L=8 W=42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l116 lab=n2}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l117 lab=nb}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l118 lab=vr}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l119 lab=vss}
T {m2 unit, a copy of m1 for k=16} 660 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=RS W=1 L=24.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=l120 lab=vr}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l122 lab=vss}
T {vr = 0.126 v at 15 ua} 1260 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2100 0 0 {name=MPC L=8 W=5.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l123 lab=ncas}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l124 lab=pb}
C {devices/lab_pin.sym} 1820 2070 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=l126 lab=vdd}
T {2 ua cascode bias} 1860 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNC L=1 W=5.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l127 lab=ncas}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l128 lab=ncas}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l129 lab=x}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l130 lab=vss}
T {mc density, sets ncas} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2400 0 0 {name=RX W=0.35 L=150 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l131 lab=x}
C {devices/lab_pin.sym} 600 2430 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l133 lab=vss}
T {tracks rs: m2 vds about 1.4 vr} 660 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MIC L=8 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l134 lab=icas}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l135 lab=nb}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l137 lab=vss}
T {m1 density, 0.5 ua} 1260 2390 0 0 0.2 0.2 {}
