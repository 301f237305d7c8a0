mix_mismatch: imix/2 against iout1 at mixer code 11, untrimmed at code 8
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
echo "vr_mv = $&vr_mv"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"

* running check: no figure of the row from a core that is not running
let running = 1
if vr_mv < 60
  let running = 0
end
if vr_mv > 250
  let running = 0
end
let lowest = min(min(i1_ua, i2_ua), min(i3_ua, i4_ua))
let highest = max(max(i1_ua, i2_ua), max(i3_ua, i4_ua))
if lowest < 8
  let running = 0
end
if highest > 45
  let running = 0
end
let vlow = min(min(v(xdut.x1.iref), v(xdut.x1.pcas)), min(v(xdut.x1.nb), v(xdut.x1.vr)))
let vhigh = max(max(v(xdut.x1.iref), v(xdut.x1.pcas)), max(v(xdut.x1.nb), v(xdut.x1.vr)))
if vlow < 0 | vhigh > v(vdd)
  let running = 0
end
let imix_ua = i(va5)*1e6
echo "imix_ua = $&imix_ua"
echo "running = $&running"
if running > 0
  let mix_pair_pct = 100*(imix_ua/2 - i1_ua)/((imix_ua/2 + i1_ua)/2)
  echo "mix_pair_pct = $&mix_pair_pct"
end
.endc
.end
