loop: v-to-i loop gain by double injection at the ota's inverting input, output lines attached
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

* both injectors sit at the break; fb drives, the ota's inn loads
vbreak inn fb dc 0 ac 1
iinject 0 fb dc 0 ac 0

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

* voltage injection, then current injection into fb
ac dec 40 1 1g
wrdata voltage.txt v(fb) v(inn)
alter vbreak acmag=0
alter iinject acmag=1
ac dec 40 1 1g
wrdata current.txt i(vbreak)
.endc
.end
