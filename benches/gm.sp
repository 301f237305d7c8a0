gm: nfet_01v8 replica biased by output 1, against its 27 C, 1.8 V value
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

vdd vdd 0 {vdd}
xdut vdd 0 en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat calmbias
xen vdd en pin
xmix0 vdd mix0 pin level={mixbit0}
xmix1 vdd mix1 pin level={mixbit1}
xl1 iout1 l1 line
xl2 iout2 l2 line
xl3 iout3 l3 line
xl4 iout4 l4 line
xl5 imix l5 line
xl6 iptat l6 line
va1 l1 rep 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
va5 l5 ld 0
va6 l6 ld 0
vload ld 0 0.9

* replica diode at the density of core m1 (w=67.2 l=12.8 at 15 uA): w=89.6 at 20 uA
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=89.6 l=12.8 nf=1 ad=25.984 as=25.984 pd=179.78 ps=179.78 mult=1

.control
op
let vr_mv = v(xdut.x1.vr)*1000
let i1_ua = i(va1)*1e6
let i2_ua = i(va2)*1e6
let i3_ua = i(va3)*1e6
let i4_ua = i(va4)*1e6
echo "vr_mv = $&vr_mv"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"

option temp=-40
op
let gm_cold_us = @m.xrep.msky130_fd_pr__nfet_01v8[gm]*1e6
set gm_cold = "$&gm_cold_us"
option temp=27
op
let gm_room_us = @m.xrep.msky130_fd_pr__nfet_01v8[gm]*1e6
set gm_room = "$&gm_room_us"
option temp=85
op
let gm_hot_us = @m.xrep.msky130_fd_pr__nfet_01v8[gm]*1e6
set gm_hot = "$&gm_hot_us"
echo "gm_cold_us = $gm_cold"
echo "gm_room_us = $gm_room"
echo "gm_hot_us = $gm_hot"

alter vdd dc = 1.8
option temp=27
op
let reference = @m.xrep.msky130_fd_pr__nfet_01v8[gm]*1e6
echo "gm_ref_us = $&reference"
let d1 = abs($gm_cold/reference - 1)*100
let d2 = abs($gm_room/reference - 1)*100
let d3 = abs($gm_hot/reference - 1)*100
let dev_pct = max(max(d1, d2), d3)
echo "dev_pct = $&dev_pct"
.endc
.end
