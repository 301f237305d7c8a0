ramps: power-up on a 1 ms supply ramp, then a brown-out to 0.8 V for 5 us
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

* the cascode load follows the supply: half of it during the brown-out
.param ramp=1m
.param dip=1.4m
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip+1u} 0.8 {dip+6u} 0.8 {dip+7u} {vdd})
vload ld 0 pwl(0 0 {ramp} 0.9 {dip} 0.9 {dip+1u} 0.4 {dip+6u} 0.4 {dip+7u} 0.9)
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

.save i(va1) i(va2) i(va3) i(va4) xdut.x1.vr xdut.x1.pb xdut.x1.nb xdut.x1.ncas xdut.x1.enb

.control
* the times of the pwl sources above, for the post step
echo "ramp_end_us = 1000"
echo "dip_start_us = 1400"
echo "dip_end_us = 1407"
tran 50n 1.6m 0 200n
wrdata outputs.txt i(va1) i(va2) i(va3) i(va4) v(xdut.x1.vr)

* the nodes that the post step holds the start-up leaf at, before the dip and at the end
foreach node pb nb ncas enb
  meas tran dip_{$node}_v find v(xdut.x1.{$node}) at=1400u
  let end_{$node}_v = v(xdut.x1.{$node})[length(time) - 1]
  print end_{$node}_v
end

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
.endc
.end
