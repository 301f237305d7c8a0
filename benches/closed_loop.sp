closed_loop: impedance at fb with the v-to-i loop closed and open, output lines attached
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

vdd vdd 0 {vdd}
xdut vdd 0 en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat inn fb calmbias_open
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

* dc path from fb to inn in both runs; the ac path is cut only in the open run
lclose fb inn 1p
cclose inn 0 1e-18
iprobe 0 fb dc 0 ac 1

.control
op
let vr_mv = v(xdut.vr)*1000
let i1_ua = i(va1)*1e6
let i2_ua = i(va2)*1e6
let i3_ua = i(va3)*1e6
let i4_ua = i(va4)*1e6
echo "vr_mv = $&vr_mv"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"

* closed loop
ac dec 40 1 1g
let zclosed = v(fb)

* loop open for ac: a large inductor and capacitor hold inn at fb's dc level
alter lclose = 1e12
alter cclose = 1
ac dec 40 1 1g
let zopen = v(fb)
let zc = ac1.zclosed

* |zclosed/zopen| is 1/|1 + T|, whose peak bounds both margins; the open run also leaves
* the ota's input capacitance off fb, so the two differ a little above a few tens of MHz
let ratio = db(zc/zopen)
let zmag = mag(zc)
let index = vector(length(ratio))
let sensitivity_peak_db = vecmax(ratio)
let top = vecmax((ratio eq sensitivity_peak_db)*index)
let sensitivity_peak_mhz = real(frequency[$&top])/1e6
let z_peak_ohm = vecmax(zmag)
let top = vecmax((zmag eq z_peak_ohm)*index)
let z_peak_mhz = real(frequency[$&top])/1e6
let z_dc_ohm = zmag[0]
let zopen_dc_ohm = mag(zopen[0])
echo "z_dc_ohm = $&z_dc_ohm"
echo "zopen_dc_ohm = $&zopen_dc_ohm"
echo "z_peak_ohm = $&z_peak_ohm"
echo "z_peak_mhz = $&z_peak_mhz"
echo "sensitivity_peak_db = $&sensitivity_peak_db"
echo "sensitivity_peak_mhz = $&sensitivity_peak_mhz"
.endc
.end
