compliance: output current against output voltage, all four outputs swept together
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

vdd vdd 0 {vdd}
xdut vdd 0 en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat calmbias
xen vdd en pin
xmix0 vdd mix0 pin level={mixbit0}
xmix1 vdd mix1 pin level={mixbit1}
va1 iout1 ld 0
va2 iout2 ld 0
va3 iout3 ld 0
va4 iout4 ld 0
va5 imix ld 0
va6 iptat ld 0
vload ld 0 0.9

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

* the sweep stops 10 mV short of the supply, where the outputs have no current left to give
let top = v(vdd) - 0.01
dc vload 0 $&top 0.01
wrdata compliance.txt i(va1) i(va2) i(va3) i(va4)

* output resistance at the 0.9 V load, small signal at 10 Hz
destroy all
alter vload dc = 0.9
alter vload ac = 1
ac lin 1 10 10
let zout_mohm_1 = 1/mag(i(va1))/1e6
let zout_mohm_2 = 1/mag(i(va2))/1e6
let zout_mohm_3 = 1/mag(i(va3))/1e6
let zout_mohm_4 = 1/mag(i(va4))/1e6
echo "zout_mohm_1 = $&zout_mohm_1"
echo "zout_mohm_2 = $&zout_mohm_2"
echo "zout_mohm_3 = $&zout_mohm_3"
echo "zout_mohm_4 = $&zout_mohm_4"
.endc
.end
