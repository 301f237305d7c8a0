mix_noise: imix current noise at 1 kHz at each mixer code, after trim
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

vdd vdd 0 {vdd} ac 1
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

* imix read as a voltage, 1 V/A
h5 n5 0 va5 1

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
  let units = 2*$mix + 2
  set vr_mv = "$&vr_mv"
  set i1_ua = "$&i1_ua"
  set i2_ua = "$&i2_ua"
  set i3_ua = "$&i3_ua"
  set i4_ua = "$&i4_ua"
  set units = "$&units"
  echo "imix_ua_$units = $&imix_ua"

  * running core and nodes between the rails at every code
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

  noise v(n5) vdd dec 1 1k 10k 1
  setplot previous
  let density = onoise_spectrum[0]*1e12
  echo "imix_noise_pa_$units = $&density"
  if density > $worst
    set worst = "$&density"
  end
  destroy all
end
echo "vr_mv = $vr_mv"
echo "i1_ua = $i1_ua"
echo "i2_ua = $i2_ua"
echo "i3_ua = $i3_ua"
echo "i4_ua = $i4_ua"
if $good > 0
  echo "mix_noise_pa = $worst"
end
.endc
.end
