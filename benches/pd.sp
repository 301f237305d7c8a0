pd: from a settled power-down, en high for 40 us, then en low again
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

* the operating point has en low; en rises at 2 us and falls at 42 us, with 10 ns edges
vdd vdd 0 {vdd}
vload ld 0 0.9
vstep enstep 0 pwl(0 0 2u 0 2.01u 1 42u 1 42.01u 0)
ben ens 0 v = v(vdd)*v(enstep)
ven ens enm 0
ren enm en 1k
xdut vdd 0 en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat calmbias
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

.save vdd en i(vdd) i(ven) i(v.xt0.vi) i(v.xt1.vi) i(v.xt2.vi) i(v.xt3.vi) i(v.xmix0.vi) i(v.xmix1.vi)
+ i(va1) i(va2) i(va3) i(va4) i(va5) i(va6) xdut.x1.vr xdut.fb

.control
* the step times of vstep, for the post step
echo "en_rise_us = 2"
echo "en_fall_us = 42"
tran 20n 82u

* running before en falls; these stand as the bench's running check
meas tran vr_on find v(xdut.x1.vr) at=41.9u
meas tran i1_on find i(va1) at=41.9u
meas tran i2_on find i(va2) at=41.9u
meas tran i3_on find i(va3) at=41.9u
meas tran i4_on find i(va4) at=41.9u
let vr_mv = vr_on*1000
let i1_ua = i1_on*1e6
let i2_ua = i2_on*1e6
let i3_ua = i3_on*1e6
let i4_ua = i4_on*1e6
echo "vr_mv = $&vr_mv"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"

* en low, settled: from the operating point, and over the last 10 us of the second power-down.
* The supply current counts what every pin's driver sources as well as vdd.
let supply_off_ua = 0
let outputs_off_na = 0
let en_low_mv = 0
foreach window a b
  if "$window" = "a"
    set from = 0.5u
    set to = 1.9u
  else
    set from = 72u
    set to = 82u
  end
  meas tran supply avg i(vdd) from=$from to=$to
  let pins = 0
  foreach source ven v.xt0.vi v.xt1.vi v.xt2.vi v.xt3.vi v.xmix0.vi v.xmix1.vi
    meas tran pin avg i($source) from=$from to=$to
    let pins = pins + abs(pin)
  end
  let supply_ua = (-supply + pins)*1e6
  let pins_ua = pins*1e6
  let worst = 0
  foreach k 1 2 3 4 5 6
    meas tran off avg i(va$k) from=$from to=$to
    let worst = max(worst, abs(off))
  end
  let outputs_na = worst*1e9
  meas tran en_high max v(en) from=$from to=$to
  let en_mv = en_high*1000
  echo "supply_off_{$window}_ua = $&supply_ua"
  echo "pins_off_{$window}_ua = $&pins_ua"
  echo "outputs_off_{$window}_na = $&outputs_na"
  let supply_off_ua = max(supply_off_ua, supply_ua)
  let outputs_off_na = max(outputs_off_na, outputs_na)
  let en_low_mv = max(en_low_mv, en_mv)
end
echo "supply_off_ua = $&supply_off_ua"
echo "outputs_off_na = $&outputs_off_na"
echo "en_low_mv = $&en_low_mv"

* the six outputs from en rising until just before it falls, for the wake time
wrdata wake.txt i(va1) i(va2) i(va3) i(va4) i(va5) i(va6)
.endc
.end
