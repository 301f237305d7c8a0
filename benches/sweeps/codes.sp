codes: output currents at each of the 16 trim codes, 27 C and 1.8 V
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
* the table is taken where the part is trimmed, whatever the corner's own supply and temperature;
* reset restores the deck's source values, so both are set again after it
option temp=27
alter vdd dc=1.8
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

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  option temp=27
  alter vdd dc=1.8
  op
  let vr = v(xdut.x1.vr)*1000
  let i1 = i(va1)*1e6
  let i2 = i(va2)*1e6
  let i3 = i(va3)*1e6
  let i4 = i(va4)*1e6
  echo "vr_mv_code$code = $&vr"
  echo "i1_ua_code$code = $&i1"
  echo "i2_ua_code$code = $&i2"
  echo "i3_ua_code$code = $&i3"
  echo "i4_ua_code$code = $&i4"
end
.endc
.end
