v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=iref}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=trim0}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=trim1}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=trim2}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=trim3}
T {typed out by xschem/vtoi.tcl} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=fb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pass: weak inversion, vdsat 55 mV at 26 uA and 85 C; its threshold lifts the gate into the ota's high-gain range} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=1.41 L=9.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l5 lab=gate}
C {devices/lab_pin.sym} 600 30 0 1 {name=l6 lab=rz}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=vss}
T {rz 2.5 kohm: gm·rz·beta 0.23-0.28 over corners, so cf alone sets ugf and the zero sits 3-4x above it} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l8 lab=rz}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l9 lab=vss}
T {cf unit 1.8 pF, bottom plate on vss} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l10 lab=rz}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l11 lab=vss}
T {cf, 8 units make 14.5 pF} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l12 lab=rz}
C {devices/lab_pin.sym} 0 330 0 1 {name=l13 lab=vss}
T {cf unit, as c1} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=l14 lab=rz}
C {devices/lab_pin.sym} 600 330 0 1 {name=l15 lab=vss}
T {cf unit, as c1} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l16 lab=rz}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l17 lab=vss}
T {cf unit, as c1} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l18 lab=rz}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l19 lab=vss}
T {cf unit, as c1} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l20 lab=rz}
C {devices/lab_pin.sym} 0 630 0 1 {name=l21 lab=vss}
T {cf unit, as c1} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 1 {name=l22 lab=rz}
C {devices/lab_pin.sym} 600 630 0 1 {name=l23 lab=vss}
T {cf unit, as c1} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R2 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l24 lab=fb}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l25 lab=b1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l26 lab=vss}
T {base, 5 units of 1 kohm} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R3 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l27 lab=b1}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l28 lab=b2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l29 lab=vss}
T {base} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R4 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l30 lab=b2}
C {devices/lab_pin.sym} 0 930 0 1 {name=l31 lab=b3}
C {devices/lab_pin.sym} -20 900 0 0 {name=l32 lab=vss}
T {base} 60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R5 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 1 {name=l33 lab=b3}
C {devices/lab_pin.sym} 600 930 0 1 {name=l34 lab=b4}
C {devices/lab_pin.sym} 580 900 0 0 {name=l35 lab=vss}
T {base} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R6 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l36 lab=b4}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l37 lab=n3}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l38 lab=vss}
T {base} 1260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=R7 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l39 lab=n3}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l40 lab=m3}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l41 lab=vss}
T {bit 3, 2 kohm} 1860 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R8 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l42 lab=m3}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l43 lab=n2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l44 lab=vss}
T {bit 3} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M2 L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l45 lab=n3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l46 lab=trim3}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l47 lab=n2}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l48 lab=vss}
T {bit 3 switch, ron about 10 ohm} 660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R9 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l49 lab=n2}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l50 lab=n1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l51 lab=vss}
T {bit 2, 1 kohm} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M3 L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l52 lab=n2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l53 lab=trim2}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l54 lab=n1}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l55 lab=vss}
T {bit 2 switch} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R10 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l56 lab=n1}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l57 lab=n0}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l58 lab=vss}
T {bit 1, 500 ohm} 60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R11 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l59 lab=n1}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l60 lab=n0}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l61 lab=vss}
T {bit 1} 660 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M4 L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l62 lab=n1}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l63 lab=trim1}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l64 lab=n0}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l65 lab=vss}
T {bit 1 switch} 1260 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=R12 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l66 lab=n0}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l68 lab=vss}
T {bit 0, 250 ohm} 1860 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R13 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l69 lab=n0}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l71 lab=vss}
T {bit 0} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1800 0 0 {name=R14 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 1 {name=l72 lab=n0}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l74 lab=vss}
T {bit 0} 660 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=R15 W=2.85 L=7.25 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l75 lab=n0}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l77 lab=vss}
T {bit 0} 1260 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=M5 L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l78 lab=n0}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l79 lab=trim0}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l81 lab=vss}
T {bit 0 switch; bits sit at the vss end so switch sources stay under 70 mV} 1860 1790 0 0 0.2 0.2 {}
