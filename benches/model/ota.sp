ota alone in its loop: input-referred noise, biased from noiseless sources at the core's pb and nb
.param vin=0.13
.param vpb=1.0
.param vnb=0.6

vdd vdd 0 {vdd}
vpb pb 0 {vpb}
vnb nb 0 {vnb}
vr inp 0 dc {vin} ac 1

* loop closed at dc through lbrk, open at ac through cbrk
lbrk fb inn 1e12
cbrk inn 0 1e6
x1 vdd 0 inp inn out pb nb ota

* next stage: rz + cf on out, pass nfet with its source resistor on fb
xrz out rzc 0 sky130_fd_pr__res_high_po w=1.41 l=9.5 mult=1
xcf rzc 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 mult=1
vpd vdd dpass 0
xpass dpass out fb 0 sky130_fd_pr__nfet_01v8 l=0.25 w=200 nf=20 ad=29 as=31.9 pd=63.8 ps=70.18 mult=1
xrs fb 0 0 sky130_fd_pr__res_high_po w=1.41 l=27 mult=1

.control
op
let out_v = v(out)
let fb_v = v(fb)
print out_v
print fb_v

noise v(out) vr dec 1 1k 100k 1
setplot previous
let vn_1k = inoise_spectrum[0]
let vn_100k = inoise_spectrum[2]
print vn_1k
print vn_100k
.endc
.end
