loop: v-to-i loop gain, broken at the ota's inverting input, output lines attached
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

vdd vdd 0 {vdd}
xdut vdd 0 trim0 trim1 trim2 trim3 iout1 iout2 iout3 iout4 inn fb calmbias_open
* series injection at a gate: the returned signal is exact
vbreak inn fb dc 0 ac 1
xl1 iout1 l1 line
xl2 iout2 l2 line
xl3 iout3 l3 line
xl4 iout4 l4 line
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
vload ld 0 0.9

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

ac dec 40 10 1g
let loop_gain = -v(fb)/v(inn)
let mag = db(loop_gain)
let phase = cph(loop_gain)*180/pi
let dc_gain_db = mag[0]
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* gain margin where the phase first reaches -180 degrees; none is printed if it never does
let index = 0
let points = length(phase)
while index < points
  if phase[index] < -180
    let gain_margin_db = -mag[index]
    echo "gain_margin_db = $&gain_margin_db"
    let index = points
  end
  let index = index + 1
end
.endc
.end
