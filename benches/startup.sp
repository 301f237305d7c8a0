startup: power-up on a 10 us supply ramp, 200 us run
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

* supply and the cascode load ramp together; the trim pins follow the supply
vdd vdd 0 pwl(0 0 10u {vdd})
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
vload ld 0 pwl(0 0 10u 0.9)

.save vdd i(vdd) i(va1) i(va2) i(va3) i(va4) i(va5) i(va6) xdut.x1.vr xdut.fb
.save xdut.x1.pb xdut.x1.nb xdut.x1.ncas xdut.x1.enb
.save i(v.xen.vi) i(v.xt0.vi) i(v.xt1.vi) i(v.xt2.vi) i(v.xt3.vi) i(v.xmix0.vi) i(v.xmix1.vi)

.control
tran 20n 200u
wrdata outputs.txt i(va1) i(va2) i(va3) i(va4) i(va5) i(va6)
wrdata supply.txt v(vdd)

let last = length(time) - 1
let vr_mv = v(xdut.x1.vr)[last]*1000
let i1_ua = i(va1)[last]*1e6
let i2_ua = i(va2)[last]*1e6
let i3_ua = i(va3)[last]*1e6
let i4_ua = i(va4)[last]*1e6
echo "vr_mv = $&vr_mv"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"

* supply current less the six delivered outputs, over the last 10 us, with what every pin's
* driver sources
let quiescent = -i(vdd) - i(va1) - i(va2) - i(va3) - i(va4) - i(va5) - i(va6)
meas tran iq_avg avg quiescent from=190u to=200u
let pins = 0
foreach source v.xen.vi v.xt0.vi v.xt1.vi v.xt2.vi v.xt3.vi v.xmix0.vi v.xmix1.vi
  meas tran pin avg i($source) from=190u to=200u
  let pins = pins + abs(pin)
end
let iq_ua = (iq_avg + pins)*1e6
let pins_na = pins*1e9
echo "pins_na = $&pins_na"

let e1 = abs(i1_ua - 20)
let e2 = abs(i2_ua - 20)
let e3 = abs(i3_ua - 20)
let e4 = abs(i4_ua - 20)
let iout_err_pct = max(max(e1, e2), max(e3, e4))/20*100
echo "iq_ua = $&iq_ua"
echo "iout_err_pct = $&iout_err_pct"

* the settled nodes that the post step holds the string and the injector at
let fb_mv = v(xdut.fb)[last]*1000
let pb_v = v(xdut.x1.pb)[last]
let nb_v = v(xdut.x1.nb)[last]
let ncas_v = v(xdut.x1.ncas)[last]
let enb_v = v(xdut.x1.enb)[last]
echo "fb_mv = $&fb_mv"
echo "pb_v = $&pb_v"
echo "nb_v = $&nb_v"
echo "ncas_v = $&ncas_v"
echo "enb_v = $&enb_v"
.endc
.end
