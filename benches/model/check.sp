transistors at one check point of the model: every output, imix at each mixer code, noise of iout1 and imix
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
h1 n1 0 va1 1
h5 n5 0 va5 1

.control
foreach code 0 1 2
  alterparam mix = $code
  reset
  op
  let imix_ua_{$code} = i(va5)*1e6
  print imix_ua_{$code}
  destroy all
end

alterparam mix = 3
reset
op
let vr_mv = v(xdut.x1.vr)*1000
let imix_ua_3 = i(va5)*1e6
let iptat_ua = i(va6)*1e6
print vr_mv
print imix_ua_3
print iptat_ua
foreach branch 1 2 3 4
  let i{$branch}_ua = i(va$branch)*1e6
  print i{$branch}_ua
end

noise v(n1) vdd dec 1 1k 100k 1
setplot previous
let in_1k_pa_1 = onoise_spectrum[0]*1e12
print in_1k_pa_1
destroy all
noise v(n5) vdd dec 1 1k 100k 1
setplot previous
let inmix_1k_pa = onoise_spectrum[0]*1e12
print inmix_1k_pa
.endc
.end
