noise: output current noise of each branch at the trimmed code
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

* vectors live in their own plot, so the running worst is kept in variables
set worst_1k = 0
set worst_100k = 0
set worst_branch = 0
foreach branch 1 2 3 4
  noise v(n$branch) vdd dec 1 1k 100k 1
  setplot previous
  let a = onoise_spectrum[0]*1e12
  let b = onoise_spectrum[2]*1e12
  echo "in_1k_pa_$branch = $&a"
  echo "in_100k_pa_$branch = $&b"
  if a > $worst_1k
    set worst_1k = "$&a"
    set worst_branch = $branch
  end
  if b > $worst_100k
    set worst_100k = "$&b"
  end
  destroy all
end
echo "in_1k_pa = $worst_1k"
echo "in_100k_pa = $worst_100k"
echo "worst_branch = $worst_branch"

* per-device contributions to branch 1 at 1 kHz, for the ranking, and at 100 kHz
* a single point makes no summary plot, so the spectrum is the current plot
noise v(n1) vdd lin 1 1k 1k 1
print all > contributions.txt
destroy all
noise v(n1) vdd lin 1 100k 100k 1
print all > contributions_100k.txt
.endc
.end
