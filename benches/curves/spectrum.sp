spectrum: output current noise of each branch from 10 Hz to 10 MHz at the trimmed code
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

* each output current read as a voltage, 1 V/A
h1 n1 0 va1 1
h2 n2 0 va2 1
h3 n3 0 va3 1
h4 n4 0 va4 1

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

* spectrum, then the total from 10 Hz to 1 MHz out of the noise summary
foreach branch 1 2 3 4
  noise v(n$branch) vdd dec 20 10 10meg
  setplot previous
  wrdata spectrum{$branch}.txt onoise_spectrum
  destroy all
  noise v(n$branch) vdd dec 20 10 1meg
  let total_na = onoise_total*1e9
  echo "in_rms_na_$branch = $&total_na"
  destroy all
end
.endc
.end
