mix_step: outputs while the mixer code steps 00 to 11 and back, after trim
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

* code 00 until 10 us, 11 from 10 us to 80 us, then 00 to 160 us; 10 ns edges
.param t_up = 10u
.param t_down = 80u
.param t_end = 160u
vdd vdd 0 {vdd}
xdut vdd 0 en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat calmbias
xen vdd en pin
vstep step 0 pwl(0 0 {t_up} 0 {t_up + 10n} {vdd} {t_down} {vdd} {t_down + 10n} 0)
rmix0 step mix0 1k
rmix1 step mix1 1k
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

.save i(va1) i(va2) i(va3) i(va4) i(va5) xdut.x1.vr xdut.x1.iref vdd

.control
tran 10n 160u 0 10n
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

* settled values: the end of each code's span
meas tran imix_11 find i(va5) at=79.9u
meas tran imix_00 find i(va5) at=159.9u
let imix_11_ua = imix_11*1e6
let imix_00_ua = imix_00*1e6
echo "imix_11_ua = $&imix_11_ua"
echo "imix_00_ua = $&imix_00_ua"

let vlow = vecmin(v(xdut.x1.iref))
let vhigh = vecmax(v(xdut.x1.iref))
let vtop = v(vdd)[last]
set worst = 0
foreach k 1 2 3 4
  meas tran up_$k find i(va$k) at=79.9u
  meas tran down_$k find i(va$k) at=159.9u
  meas tran hi_up_$k max i(va$k) from=10u to=80u
  meas tran lo_up_$k min i(va$k) from=10u to=80u
  meas tran hi_down_$k max i(va$k) from=80u to=160u
  meas tran lo_down_$k min i(va$k) from=80u to=160u
  let dev = max(max(hi_up_$k - up_$k, up_$k - lo_up_$k), max(hi_down_$k - down_$k, down_$k - lo_down_$k))*1e6/20*100
  echo "step_pct_$k = $&dev"
  if dev > $worst
    set worst = "$&dev"
  end
end
if vlow > 0 & vhigh < vtop
  echo "mix_step_pct = $worst"
end
wrdata steps.txt i(va1) i(va5) v(xdut.x1.iref)
.endc
.end
