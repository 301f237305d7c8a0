ota block: folded-cascode ota driving the v-to-i pass gate and its cf + rz
* x1 runs in its loop (dc closed through lbrk, ac broken by cbrk); x2 has out held for gm, poles and swing
* mirror pole: mg over f1 (the cascode current follows f1); fold pole: f2 over the input

vdd vdd 0 {vdd}
.param vin=0.13

* core stand-ins for pb and nb
ipb pb 0 dc 15u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt l=12.8 w=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 mult=1
inb vdd nb dc 15u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 l=12.8 w=67.2 nf=1 ad=19.488 as=19.488 pd=134.98 ps=134.98 mult=1

* vr with its source impedance; the bench's own resistors are kept out of the noise
vr vr 0 dc {vin} ac 1
rsp vr inp 8k noisy=0
rsn innx inn 8k noisy=0
lbrk fb innx 1e12
cbrk innx 0 1e6

vi1 vdd vdd1 0
x1 vdd1 0 inp inn out pb nb ota

* next stage: rz + cf on out, pass nfet with its source resistor on fb
xrz out rzc 0 sky130_fd_pr__res_high_po w=1.41 l=9.5 mult=1
xcf rzc 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 mult=1
vpd vdd dpass 0
xpass dpass out fb 0 sky130_fd_pr__nfet_01v8 l=0.25 w=200 nf=20 ad=29 as=31.9 pd=63.8 ps=70.18 mult=1
xrs fb 0 0 sky130_fd_pr__res_high_po w=1.41 l=27 mult=1

* x2: same cell, inputs both at vr, out held at x1's level by vo2
vi2 vdd vdd2 0
x2 vdd2 0 inp2 inn2 out2 pb nb ota
vin2 vr2 0 dc {vin} ac 1
rsp2 vr2 inp2 8k noisy=0
rsn2 vrn2 inn2 8k noisy=0
vrn2 vrn2 0 dc {vin}
vo2 out2 0 dc 0.7

.control
op
let iq = i(vi1)*1e6
let vout = v(out)
let vfb = v(fb)
let ok = (vout gt 0.3) and (vout lt v(vdd) - 0.3) and (abs(vfb - v(vr)) lt 0.01)
if ok = 0
  echo "bench: loop not settled, out $&vout fb $&vfb"
  quit
end
echo "iq_ua = $&iq"
echo "out_v = $&vout"
alter vo2 dc = vout
set voutv = "$&vout"

ac dec 40 0.01 1g
let a = v(out)/v(inp)
let adb = db(a)
let a0 = adb[0]
echo "gain_db = $&a0"
let t = v(fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
* crossings by counting points above the level (monotone curves), then log interpolation
let lf = log10(frequency)
let k = mean(tdb gt 0)*length(tdb) - 1
let w = tdb[k]/(tdb[k] - tdb[k+1])
let ugf_mhz = 10^(lf[k] + w*(lf[k+1] - lf[k]))/1e6
let pm = 180 + tph[k] + w*(tph[k+1] - tph[k])
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
let gm = -i(vo2)/v(inp2)
let gm0 = abs(gm[0])*1e6
echo "gm_us = $&gm0"
set gmv = "$&gm0"
let mgdb = db(v(x2.mg)/v(x2.f1))
let f2db = db(v(x2.f2))
let d = mgdb - mgdb[0] + 3
let k = mean(d gt 0)*length(d) - 1
let pmir = 10^(lf[k] + d[k]/(d[k] - d[k+1])*(lf[k+1] - lf[k]))/1e6
let d = f2db - f2db[0] + 3
let k = mean(d gt 0)*length(d) - 1
let pfold = 10^(lf[k] + d[k]/(d[k] - d[k+1])*(lf[k+1] - lf[k]))/1e6
echo "p_mirror_mhz = $&pmir"
echo "p_fold_mhz = $&pfold"
destroy all

noise v(out) vr dec 10 100 1meg 1
setplot previous
* points 10 and 30 are 1 khz and 100 khz
let vn1k = inoise_spectrum[10]*1e9
let vn100k = inoise_spectrum[30]*1e9
echo "vn1k_nv = $&vn1k"
echo "vn100k_nv = $&vn100k"
destroy all

* swing: gain gm/go of x2 against its output level; limits where it falls to 60 db
dc vo2 0.2 1.5 0.005
let go = abs(deriv(i(vo2)))
let av = $gmv*1e-6/go
let avdb = db(av)
let vs = v(out2)
let lo = (avdb lt 60) and (vs lt $voutv)
let hi = (avdb lt 60) and (vs gt $voutv)
let klo = mean(lo)*length(lo)
let khi = length(hi) - 1 - mean(hi)*length(hi)
let outlo = vs[klo]
let outhi = vs[khi]
echo "out_lo_v = $&outlo"
echo "out_hi_v = $&outhi"
.endc
.end
