v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=pcas}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=iout1}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=iout2}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=iout3}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=iout4}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=imix}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=en}
C {devices/iopin.sym} -400 40 0 0 {name=p12 lab=mix0}
C {devices/iopin.sym} -400 80 0 0 {name=p13 lab=mix0b}
C {devices/iopin.sym} -400 120 0 0 {name=p14 lab=mix1}
C {devices/iopin.sym} -400 160 0 0 {name=p15 lab=mix1b}
T {typed out by xschem/mirror_bank.tcl} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mref_1 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=nref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {main unit W=27.2 L=6.4: 696 um2 a branch for 1/f and 0.45% pair sigma, vov about 0.2 V keeps iref >= 0.3 V at 1.62 V; W stops at 27.2 so that no p-diffusion lies over 15 um from a well tap} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mref_2 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=nref}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {main unit of ref, as mref_1} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mref_3 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=nref}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {main unit of ref, as mref_1} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mref_4 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=nref}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vdd}
T {main unit of ref, as mref_1} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1_1 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {main unit of 1, as mref_1} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M1_2 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 620 270 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 1 {name=l24 lab=vdd}
T {main unit of 1, as mref_1} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M1_3 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l28 lab=vdd}
T {main unit of 1, as mref_1} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M1_4 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l29 lab=n1}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l32 lab=vdd}
T {main unit of 1, as mref_1} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M2_1 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 lab=n2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=iref}
C {devices/lab_pin.sym} 20 570 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {main unit of 2, as mref_1} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M2_2 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l37 lab=n2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 620 570 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 1 {name=l40 lab=vdd}
T {main unit of 2, as mref_1} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M2_3 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l41 lab=n2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l42 lab=iref}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l44 lab=vdd}
T {main unit of 2, as mref_1} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M2_4 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l45 lab=n2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l46 lab=iref}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l48 lab=vdd}
T {main unit of 2, as mref_1} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M3_1 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l49 lab=n3}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 lab=iref}
C {devices/lab_pin.sym} 20 870 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 lab=vdd}
T {main unit of 3, as mref_1} 60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M3_2 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 1 {name=l53 lab=n3}
C {devices/lab_pin.sym} 580 900 0 0 {name=l54 lab=iref}
C {devices/lab_pin.sym} 620 870 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 620 900 0 1 {name=l56 lab=vdd}
T {main unit of 3, as mref_1} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M3_3 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l57 lab=n3}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l58 lab=iref}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l60 lab=vdd}
T {main unit of 3, as mref_1} 1260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=M3_4 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l61 lab=n3}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l62 lab=iref}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l64 lab=vdd}
T {main unit of 3, as mref_1} 1860 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M4_1 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l65 lab=n4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=iref}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
T {main unit of 4, as mref_1} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M4_2 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l69 lab=n4}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l70 lab=iref}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l72 lab=vdd}
T {main unit of 4, as mref_1} 660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M4_3 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l73 lab=n4}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l74 lab=iref}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l76 lab=vdd}
T {main unit of 4, as mref_1} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M4_4 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l77 lab=n4}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l78 lab=iref}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l80 lab=vdd}
T {main unit of 4, as mref_1} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MCref L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l81 lab=iref}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l82 lab=pcas}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l83 lab=nref}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l84 lab=vdd}
T {cascode W=20 L=1 lvt: vdsat about 0.15 V, leaves the outputs 0.72 V at 1.62 V} 60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=MC1 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l85 lab=iout1}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l86 lab=pcas}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l87 lab=n1}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l88 lab=vdd}
T {cascode of output 1, as mcref} 660 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MC2 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l89 lab=iout2}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l90 lab=pcas}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l91 lab=n2}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l92 lab=vdd}
T {cascode of output 2, as mcref} 1260 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=MC3 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l93 lab=iout3}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l94 lab=pcas}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l95 lab=n3}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l96 lab=vdd}
T {cascode of output 3, as mcref} 1860 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MC4 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l97 lab=iout4}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l98 lab=pcas}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l99 lab=n4}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l100 lab=vdd}
T {cascode of output 4, as mcref} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l101 lab=pcas}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l102 lab=pcas}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l104 lab=vdd}
T {bias diode W=2 L=4 at the core's 0.5 uA: vsg about 1.1 V, so the mains see about 0.35 V} 660 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=Mmixa_1 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l105 lab=nmixa}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l106 lab=iref}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l108 lab=vdd}
T {mixer unit of group a, as mref_1} 1260 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=Mmixa_2 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l109 lab=nmixa}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l110 lab=iref}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l112 lab=vdd}
T {mixer unit of group a, as mref_1} 1860 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Mmix0_1 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l113 lab=nmix0}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l114 lab=iref}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l116 lab=vdd}
T {mixer unit of group 0, as mref_1} 60 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=Mmix0_2 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l117 lab=nmix0}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l118 lab=iref}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l120 lab=vdd}
T {mixer unit of group 0, as mref_1} 660 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=Mmix1_1 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l121 lab=nmix1}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l122 lab=iref}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l124 lab=vdd}
T {mixer unit of group 1, as mref_1} 1260 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=Mmix1_2 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l125 lab=nmix1}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l126 lab=iref}
C {devices/lab_pin.sym} 1820 2070 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=l128 lab=vdd}
T {mixer unit of group 1, as mref_1} 1860 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mmix1_3 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l129 lab=nmix1}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l130 lab=iref}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l132 lab=vdd}
T {mixer unit of group 1, as mref_1} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=Mmix1_4 L=6.4 W=27.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l133 lab=nmix1}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l134 lab=iref}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l136 lab=vdd}
T {mixer unit of group 1, as mref_1} 660 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2400 0 0 {name=MCmixa L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l137 lab=imix}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l138 lab=pcasm}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l139 lab=nmixa}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l140 lab=vdd}
T {base cascode W=10 L=1: half of mcref for two units} 1260 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2400 0 0 {name=MCmix0 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l141 lab=imix}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l142 lab=gmix0}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l143 lab=nmix0}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l144 lab=vdd}
T {group 0 cascode, as mcmixa; off with its gate at vdd} 1860 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2700 0 0 {name=MCmix1 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l145 lab=imix}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l146 lab=gmix1}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l147 lab=nmix1}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l148 lab=vdd}
T {group 1 cascode, as mcref for four units} 60 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2700 0 0 {name=MBM L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l149 lab=pcasm}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l150 lab=pcasm}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l152 lab=vdd}
T {pcasm diode W=2 L=8: mb's width at twice its length, 0.25 uA, so pcasm sits at pcas} 660 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MIS L=16 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l153 lab=pcasm}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l154 lab=nb}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l156 lab=vss}
T {sink W=1.4 L=16 on nb: the core's mic at twice its length, 0.25 uA} 1260 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2700 0 0 {name=MD0 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l157 lab=gmix0}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l158 lab=gmix0}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1820 2700 0 1 {name=l160 lab=vdd}
T {group 0 gate diode, as mbm} 1860 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MSK0 L=16 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l161 lab=sink0}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l162 lab=nb}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l164 lab=vss}
T {group 0 sink, as mis} 60 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=MTN0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l165 lab=gmix0}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l166 lab=mix0}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l167 lab=sink0}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l168 lab=vss}
T {switch to the sink, n half} 660 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MTP0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l169 lab=sink0}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l170 lab=mix0b}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l171 lab=gmix0}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l172 lab=vdd}
T {switch to the sink, p half} 1260 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3000 0 0 {name=MPS0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3030 0 1 {name=l173 lab=pull0}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l174 lab=mix0}
C {devices/lab_pin.sym} 1820 2970 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1820 3000 0 1 {name=l176 lab=vdd}
T {pull-up switch, on while mix0 is low} 1860 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MPC0 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l177 lab=gmix0}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l178 lab=pcasm}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l179 lab=pull0}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l180 lab=vdd}
T {pull-up source W=2 L=8 on pcasm: 0.25 uA} 60 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3300 0 0 {name=CR0a W=28 L=26.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 3270 0 1 {name=l181 lab=gmix0}
C {devices/lab_pin.sym} 600 3330 0 1 {name=l182 lab=vdd}
T {ramp capacitor, one of two 28x26.8 um, 3.0 pF in all: 0.25 uA moves the line 1.1 V in about 13 us. The units hold 2.4 times the gate charge of 18/4, so a line slow enough for the old kick would wake imix in over 25 us; 3.0 pF keeps the kick near 0.7% and the wake near 14 us} 660 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3300 0 0 {name=CR0b W=28 L=26.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3270 0 1 {name=l183 lab=gmix0}
C {devices/lab_pin.sym} 1200 3330 0 1 {name=l184 lab=vdd}
T {ramp capacitor, one of two 28x26.8 um, 3.0 pF in all: 0.25 uA moves the line 1.1 V in about 13 us. The units hold 2.4 times the gate charge of 18/4, so a line slow enough for the old kick would wake imix in over 25 us; 3.0 pF keeps the kick near 0.7% and the wake near 14 us} 1260 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3300 0 0 {name=MD1 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3330 0 1 {name=l185 lab=gmix1}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l186 lab=gmix1}
C {devices/lab_pin.sym} 1820 3270 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1820 3300 0 1 {name=l188 lab=vdd}
T {group 1 gate diode, as mbm} 1860 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MSK1 L=16 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l189 lab=sink1}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l190 lab=nb}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l192 lab=vss}
T {group 1 sink, as mis} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3600 0 0 {name=MTN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3570 0 1 {name=l193 lab=gmix1}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l194 lab=mix1}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l195 lab=sink1}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l196 lab=vss}
T {switch to the sink, n half} 660 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3600 0 0 {name=MTP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l197 lab=sink1}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l198 lab=mix1b}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l199 lab=gmix1}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l200 lab=vdd}
T {switch to the sink, p half} 1260 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3600 0 0 {name=MPS1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3630 0 1 {name=l201 lab=pull1}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l202 lab=mix1}
C {devices/lab_pin.sym} 1820 3570 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1820 3600 0 1 {name=l204 lab=vdd}
T {pull-up switch, on while mix1 is low} 1860 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=MPC1 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l205 lab=gmix1}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l206 lab=pcasm}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l207 lab=pull1}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l208 lab=vdd}
T {pull-up source W=2 L=8 on pcasm: 0.25 uA} 60 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3900 0 0 {name=CR1a W=28 L=26.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 3870 0 1 {name=l209 lab=gmix1}
C {devices/lab_pin.sym} 600 3930 0 1 {name=l210 lab=vdd}
T {ramp capacitor, one of two 28x26.8 um, 3.0 pF in all: 0.25 uA moves the line 1.1 V in about 13 us. The units hold 2.4 times the gate charge of 18/4, so a line slow enough for the old kick would wake imix in over 25 us; 3.0 pF keeps the kick near 0.7% and the wake near 14 us} 660 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3900 0 0 {name=CR1b W=28 L=26.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3870 0 1 {name=l211 lab=gmix1}
C {devices/lab_pin.sym} 1200 3930 0 1 {name=l212 lab=vdd}
T {ramp capacitor, one of two 28x26.8 um, 3.0 pF in all: 0.25 uA moves the line 1.1 V in about 13 us. The units hold 2.4 times the gate charge of 18/4, so a line slow enough for the old kick would wake imix in over 25 us; 3.0 pF keeps the kick near 0.7% and the wake near 14 us} 1260 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3900 0 0 {name=MPD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3930 0 1 {name=l213 lab=iref}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=l214 lab=en}
C {devices/lab_pin.sym} 1820 3870 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1820 3900 0 1 {name=l216 lab=vdd}
T {pull-up of iref while en is low} 1860 3890 0 0 0.2 0.2 {}
