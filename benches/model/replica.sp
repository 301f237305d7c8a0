replica on output 1 of the transistors at the trimmed code: its current and gm
.include spice/calmbias.spice
.include benches/fixture.sp
.param code=8

vdd vdd 0 {vdd}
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
va1 l1 rep 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
va5 l5 ld 0
va6 l6 ld 0
vload ld 0 0.9

* replica diode as in the gm bench, w=89.6 l=12.8 at 20 uA
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=89.6 l=12.8 nf=1 ad=25.984 as=25.984 pd=179.78 ps=179.78 mult=1

.control
op
let vr_mv = v(xdut.x1.vr)*1000
print vr_mv
foreach branch 1 2 3 4
  let i{$branch}_ua = i(va$branch)*1e6
  print i{$branch}_ua
end
let gm_us = @m.xrep.msky130_fd_pr__nfet_01v8[gm]*1e6
print gm_us
.endc
.end
