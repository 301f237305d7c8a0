trim: output error from 20 uA at the trimmed code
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
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
va5 l5 ld 0
va6 l6 ld 0
vload ld 0 0.9

.control
op
let vr_mv = v(xdut.x1.vr)*1000
let i1_ua = i(va1)*1e6
let i2_ua = i(va2)*1e6
let i3_ua = i(va3)*1e6
let i4_ua = i(va4)*1e6
let e1 = abs(i1_ua - 20)
let e2 = abs(i2_ua - 20)
let e3 = abs(i3_ua - 20)
let e4 = abs(i4_ua - 20)
let err_pct = max(max(e1, e2), max(e3, e4))/20*100
echo "vr_mv = $&vr_mv"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"
echo "err_pct = $&err_pct"
.endc
.end
