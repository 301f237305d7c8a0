pd_pins: en low with every trim and mixer pin at mid-supply, and en left open
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

* first ip: from an operating point with en low and the six pins at half the supply through
* 1 kohm; the pins take the code at 3 us, en rises at 4 us, and the ip runs at the end
vdd vdd 0 {vdd}
vload ld 0 0.9
vset set 0 pwl(0 0 3u 0 3.01u 1)
vstep enstep 0 pwl(0 0 4u 0 4.01u 1)
ben ens 0 v = v(vdd)*v(enstep)
ven_meter ens enm 0
ren enm en 1k
bt0 st0 0 v = v(vdd)*(0.5 + ({bit0} - 0.5)*v(set))
bt1 st1 0 v = v(vdd)*(0.5 + ({bit1} - 0.5)*v(set))
bt2 st2 0 v = v(vdd)*(0.5 + ({bit2} - 0.5)*v(set))
bt3 st3 0 v = v(vdd)*(0.5 + ({bit3} - 0.5)*v(set))
bm0 sm0 0 v = v(vdd)*(0.5 + ({mixbit0} - 0.5)*v(set))
bm1 sm1 0 v = v(vdd)*(0.5 + ({mixbit1} - 0.5)*v(set))
vt0_meter st0 mt0 0
vt1_meter st1 mt1 0
vt2_meter st2 mt2 0
vt3_meter st3 mt3 0
vm0_meter sm0 mm0 0
vm1_meter sm1 mm1 0
rt0_pin mt0 a_trim0 1k
rt1_pin mt1 a_trim1 1k
rt2_pin mt2 a_trim2 1k
rt3_pin mt3 a_trim3 1k
rm0_pin mm0 a_mix0 1k
rm1_pin mm1 a_mix1 1k
xdut vdd 0 en a_trim0 a_trim1 a_trim2 a_trim3 a_mix0 a_mix1 iout1 iout2 iout3 iout4 imix iptat calmbias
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

* second ip: its supply ramps in 10 us, en is open through 1 kohm and the six pins sit at half
* its supply through 1 kohm
vddb vddb 0 pwl(0 0 10u {vdd})
vloadb ldb 0 pwl(0 0 10u 0.9)
ropen enopen b_en 1k
xb0 vddb b_trim0 pin level=0.5
xb1 vddb b_trim1 pin level=0.5
xb2 vddb b_trim2 pin level=0.5
xb3 vddb b_trim3 pin level=0.5
xb4 vddb b_mix0 pin level=0.5
xb5 vddb b_mix1 pin level=0.5
xopen vddb 0 b_en b_trim0 b_trim1 b_trim2 b_trim3 b_mix0 b_mix1 b1 b2 b3 b4 b5 b6 calmbias
xlb1 b1 lb1 line
xlb2 b2 lb2 line
xlb3 b3 lb3 line
xlb4 b4 lb4 line
xlb5 b5 lb5 line
xlb6 b6 lb6 line
vb1 lb1 ldb 0
vb2 lb2 ldb 0
vb3 lb3 ldb 0
vb4 lb4 ldb 0
vb5 lb5 ldb 0
vb6 lb6 ldb 0

.control
tran 20n 30u

* running at the end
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

* first ip with the pins at mid-supply, counting what every pin's driver sources
meas tran supply avg i(vdd) from=1u to=2.9u
let pins = 0
foreach source ven_meter vt0_meter vt1_meter vt2_meter vt3_meter vm0_meter vm1_meter
  meas tran pin avg i($source) from=1u to=2.9u
  let pins = pins + abs(pin)
end
let worst = 0
foreach k 1 2 3 4 5 6
  meas tran off avg i(va$k) from=1u to=2.9u
  let worst = max(worst, abs(off))
end
meas tran en_high max v(en) from=1u to=2.9u
let mid_supply_ua = (-supply + pins)*1e6
let mid_pins_ua = pins*1e6
let mid_outputs_na = worst*1e9
let mid_en_mv = en_high*1000
echo "mid_supply_ua = $&mid_supply_ua"
echo "mid_pins_ua = $&mid_pins_ua"
echo "mid_outputs_na = $&mid_outputs_na"
echo "mid_en_mv = $&mid_en_mv"

* second ip, from 10 us after its supply settles
meas tran supply_open avg i(vddb) from=20u to=30u
let pins = 0
foreach source v.xb0.vi v.xb1.vi v.xb2.vi v.xb3.vi v.xb4.vi v.xb5.vi
  meas tran pin avg i($source) from=20u to=30u
  let pins = pins + abs(pin)
end
let worst = 0
foreach k 1 2 3 4 5 6
  meas tran off avg i(vb$k) from=20u to=30u
  let worst = max(worst, abs(off))
end
meas tran en_open max v(b_en) from=20u to=30u
meas tran vdd_open min v(vddb) from=20u to=30u
let open_supply_ua = (-supply_open + pins)*1e6
let open_pins_ua = pins*1e6
let open_outputs_na = worst*1e9
let open_en_mv = en_open*1000
let open_vdd_mv = vdd_open*1000
echo "open_supply_ua = $&open_supply_ua"
echo "open_pins_ua = $&open_pins_ua"
echo "open_outputs_na = $&open_outputs_na"
echo "open_en_mv = $&open_en_mv"
echo "open_vdd_mv = $&open_vdd_mv"
.endc
.end
