model of the ip: every output, imix at each mixer code, noise of each output with the line load, a replica on output 1
.include model.inc
.include benches/fixture.sp
.param code=8

vdd vdd 0 {vdd} ac 1
n1 vdd 0 en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat calmbias_fit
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
h1 o1 0 va1 1
h2 o2 0 va2 1
h3 o3 0 va3 1
h4 o4 0 va4 1
h5 o5 0 va5 1
h6 o6 0 va6 1

* a second instance drives the replica, so that n1 keeps the load of the noise bench
n2 vdd 0 en trim0 trim1 trim2 trim3 mix0 mix1 r1 r2 r3 r4 r5 r6 calmbias_fit
xr1 r1 rl1 line
xr2 r2 rl2 line
xr3 r3 rl3 line
xr4 r4 rl4 line
xr5 r5 rl5 line
xr6 r6 rl6 line
vr1 rl1 rep 0
vr2 rl2 ld 0
vr3 rl3 ld 0
vr4 rl4 ld 0
vr5 rl5 ld 0
vr6 rl6 ld 0
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=89.6 l=12.8 nf=1 ad=25.984 as=25.984 pd=179.78 ps=179.78 mult=1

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
let imix_ua_3 = i(va5)*1e6
let iptat_ua = i(va6)*1e6
print imix_ua_3
print iptat_ua
foreach branch 1 2 3 4
  let i{$branch}_ua = i(va$branch)*1e6
  print i{$branch}_ua
end
let rep_ua = i(vr1)*1e6
let gm_us = @m.xrep.msky130_fd_pr__nfet_01v8[gm]*1e6
print rep_ua
print gm_us

foreach branch 1 2 3 4 5 6
  noise v(o$branch) vdd dec 1 1k 100k 1
  setplot previous
  let in_1k_pa_{$branch} = onoise_spectrum[0]*1e12
  let in_100k_pa_{$branch} = onoise_spectrum[2]*1e12
  print in_1k_pa_{$branch}
  print in_100k_pa_{$branch}
  destroy all
end
.endc
.end
