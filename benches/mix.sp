mix: mixer output against the mean of iout1..4 at each mixer code, after trim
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
set worst = 0
set good = 1
foreach mix 0 1 2 3
  alterparam mix = $mix
  reset
  op
  let vr_mv = v(xdut.x1.vr)*1000
  let i1_ua = i(va1)*1e6
  let i2_ua = i(va2)*1e6
  let i3_ua = i(va3)*1e6
  let i4_ua = i(va4)*1e6
  let imix_ua = i(va5)*1e6

  * running core and every node between the rails, or no figure of the row
  let lowest = min(min(i1_ua, i2_ua), min(i3_ua, i4_ua))
  let highest = max(max(i1_ua, i2_ua), max(i3_ua, i4_ua))
  let vlow = min(min(v(xdut.x1.iref), v(xdut.x1.pcas)), min(v(xdut.x1.nb), v(xdut.x1.vr)))
  let vhigh = max(max(v(xdut.x1.iref), v(xdut.x1.pcas)), max(v(xdut.x1.nb), v(xdut.x1.vr)))
  let vtop = v(vdd)
  if vr_mv < 60 | vr_mv > 250 | lowest < 8 | highest > 45
    set good = 0
  end
  if vlow < 0 | vhigh > vtop
    set good = 0
  end

  let units = 2*$mix + 2
  let target_ua = units/4*(i1_ua + i2_ua + i3_ua + i4_ua)/4
  let ratio_pct = abs(imix_ua/target_ua - 1)*100
  echo "imix_ua_$&units = $&imix_ua"
  echo "ratio_pct_$&units = $&ratio_pct"
  if ratio_pct > $worst
    set worst = "$&ratio_pct"
  end
end
echo "vr_mv = $&vr_mv"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"
if $good > 0
  echo "mix_ratio_pct = $worst"
end
.endc
.end
