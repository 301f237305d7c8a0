v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=pb}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=nb}
T {typed out by xschem/ota.tcl} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1.5 W=300 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=f1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {pair: w/l 200 for weak inversion, 450 um2 for 1/f} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=1.5 W=300 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=f2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {pair} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=8 W=37.333 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {tail 14 uA, 3.7 pb units: the pair's white noise sets it} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M4 L=5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=f1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=s1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vss}
T {sink 8.4 uA; r1 takes its noise, short l keeps cgd off f1} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M5 L=5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=f2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=s2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {folding sink} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M6 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l21 lab=mg}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 lab=vcn}
C {devices/lab_pin.sym} 620 330 0 1 {name=l23 lab=f1}
C {devices/lab_pin.sym} 620 300 0 1 {name=l24 lab=vss}
T {n cascode, weak inversion} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M7 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 lab=vcn}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l27 lab=f2}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l28 lab=vss}
T {n cascode} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=M8 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l29 lab=mg}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l30 lab=vcp}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l31 lab=ml}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l32 lab=vdd}
T {p cascode} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M9 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=vcp}
C {devices/lab_pin.sym} 20 570 0 1 {name=l35 lab=mr}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {p cascode} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M10 L=5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l37 lab=ml}
C {devices/lab_pin.sym} 580 600 0 0 {name=l38 lab=mg}
C {devices/lab_pin.sym} 620 570 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 1 {name=l40 lab=vdd}
T {load: vov 0.3 V for low gm, 12.5 um2 keeps the mirror pole near 10 MHz} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M11 L=5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l41 lab=mr}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l42 lab=mg}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l44 lab=vdd}
T {load mirror} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M12 L=8 W=5.667 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l46 lab=pb}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l48 lab=vdd}
T {2.1 uA pb copy} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M13 L=5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 lab=vbn}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 lab=s3}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 lab=vss}
T {sink replica, 1/4} 60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=M14 L=8 W=1.333 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 1 {name=l53 lab=vcn}
C {devices/lab_pin.sym} 580 900 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} 620 870 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 620 900 0 1 {name=l56 lab=vdd}
T {0.5 uA pb copy; bias branches at a quarter keep iq under 100 uA hot} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=M15 L=4.5 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l57 lab=vcn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l59 lab=s4}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l60 lab=vss}
T {vcn: r4 drop plus vgs puts f1, f2 near 0.38 V} 1260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M16 L=8 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l61 lab=vcp}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l64 lab=vss}
T {0.5 uA nb copy} 1860 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M17 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l65 lab=vcp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=vcp}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
T {vcp: w/l 1/19 at 0.5 uA keeps m8 and m10 saturated at ff and ss} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=R1 W=1.41 L=110 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l69 lab=s1}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l71 lab=vss}
T {0.2 V drop: its 4kT/R is below the sink channel noise} 660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R2 W=1.41 L=110 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l72 lab=s2}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l74 lab=vss}
T {sink degeneration} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=R3 W=1.41 L=440 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l75 lab=s3}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l77 lab=vss}
T {4x r1 length, sets the sink replica drop} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R4 W=0.35 L=370 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l78 lab=s4}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l80 lab=vss}
T {at a quarter of the current its drop tracks the sink drop} 60 1490 0 0 0.2 0.2 {}
