pd: power-up with en high, en low for 40 us, then en high again
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

* supply and the cascode load ramp together; en follows the supply and steps with 10 ns edges
vdd vdd 0 pwl(0 0 10u {vdd})
vload ld 0 pwl(0 0 10u 0.9)
vstep enstep 0 pwl(0 1 40u 1 40.01u 0 80u 0 80.01u 1)
ben ens 0 v = v(vdd)*v(enstep)
ren ens en 1k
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

.save vdd en i(vdd) i(va1) i(va2) i(va3) i(va4) i(va5) i(va6) xdut.x1.vr xdut.fb

.control
* the step times of vstep, for the post step
echo "en_fall_us = 40"
echo "en_rise_us = 80"
tran 20n 130u

* running before en falls
meas tran vr_on find v(xdut.x1.vr) at=39u
meas tran i1_on find i(va1) at=39u
meas tran i2_on find i(va2) at=39u
meas tran i3_on find i(va3) at=39u
meas tran i4_on find i(va4) at=39u
let vr_on_mv = vr_on*1000
let i1_on_ua = i1_on*1e6
let i2_on_ua = i2_on*1e6
let i3_on_ua = i3_on*1e6
let i4_on_ua = i4_on*1e6
echo "vr_on_mv = $&vr_on_mv"
echo "i1_on_ua = $&i1_on_ua"
echo "i2_on_ua = $&i2_on_ua"
echo "i3_on_ua = $&i3_on_ua"
echo "i4_on_ua = $&i4_on_ua"

* en low: the last 10 us before en rises, when the lines and cf have long settled
meas tran supply_off avg i(vdd) from=70u to=80u
meas tran off1 avg i(va1) from=70u to=80u
meas tran off2 avg i(va2) from=70u to=80u
meas tran off3 avg i(va3) from=70u to=80u
meas tran off4 avg i(va4) from=70u to=80u
meas tran off5 avg i(va5) from=70u to=80u
meas tran off6 avg i(va6) from=70u to=80u
meas tran en_low max v(en) from=70u to=80u
meas tran fb_low min v(xdut.fb) from=70u to=80u
meas tran fb_high max v(xdut.fb) from=70u to=80u
let supply_off_ua = -supply_off*1e6
let outputs_off_na = max(max(max(abs(off1), abs(off2)), max(abs(off3), abs(off4))), max(abs(off5), abs(off6)))*1e9
let en_low_mv = en_low*1000
let fb_low_mv = fb_low*1000
let fb_high_mv = fb_high*1000
echo "supply_off_ua = $&supply_off_ua"
echo "outputs_off_na = $&outputs_off_na"
echo "en_low_mv = $&en_low_mv"
echo "fb_low_mv = $&fb_low_mv"
echo "fb_high_mv = $&fb_high_mv"

* after en rises: the six outputs for the wake time, and the final state for the running check
wrdata wake.txt i(va1) i(va2) i(va3) i(va4) i(va5) i(va6)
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
