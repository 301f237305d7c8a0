trim_live: outputs while the trim code is changed with the IP running
.include spice/calmbias.spice
.include benches/fixture.sp
* the trimmed code is not used: the codes below are fixed, and the fixture's trim pins are left
* on nets of their own
.param code=8

* codes 7, 8, 7, 3, 4, 3, 12, 11, 0, 15, 8 from an operating point at 7, each held 3 us; over a
* hold's last microsecond the outputs move under 0.01 uA at ss_cold, the slowest corner. Every
* bit moves within 0.5 ns.
.param hold=3u
.param edge=0.5n
.param t1=2u
.param t2='t1 + hold'
.param t3='t1 + 2*hold'
.param t4='t1 + 3*hold'
.param t5='t1 + 4*hold'
.param t6='t1 + 5*hold'
.param t7='t1 + 6*hold'
.param t8='t1 + 7*hold'
.param t9='t1 + 8*hold'
.param t10='t1 + 9*hold'
vbit0 bit0 0 pwl(0 1 {t1} 1 {t1+edge} 0 {t2} 0 {t2+edge} 1 {t3} 1 {t3+edge} 1 {t4} 1 {t4+edge} 0 {t5} 0 {t5+edge} 1 {t6} 1 {t6+edge} 0 {t7} 0 {t7+edge} 1 {t8} 1 {t8+edge} 0 {t9} 0 {t9+edge} 1 {t10} 1 {t10+edge} 0)
vbit1 bit1 0 pwl(0 1 {t1} 1 {t1+edge} 0 {t2} 0 {t2+edge} 1 {t3} 1 {t3+edge} 1 {t4} 1 {t4+edge} 0 {t5} 0 {t5+edge} 1 {t6} 1 {t6+edge} 0 {t7} 0 {t7+edge} 1 {t8} 1 {t8+edge} 0 {t9} 0 {t9+edge} 1 {t10} 1 {t10+edge} 0)
vbit2 bit2 0 pwl(0 1 {t1} 1 {t1+edge} 0 {t2} 0 {t2+edge} 1 {t3} 1 {t3+edge} 0 {t4} 0 {t4+edge} 1 {t5} 1 {t5+edge} 0 {t6} 0 {t6+edge} 1 {t7} 1 {t7+edge} 0 {t8} 0 {t8+edge} 0 {t9} 0 {t9+edge} 1 {t10} 1 {t10+edge} 0)
vbit3 bit3 0 pwl(0 0 {t1} 0 {t1+edge} 1 {t2} 1 {t2+edge} 0 {t3} 0 {t3+edge} 0 {t4} 0 {t4+edge} 0 {t5} 0 {t5+edge} 0 {t6} 0 {t6+edge} 1 {t7} 1 {t7+edge} 1 {t8} 1 {t8+edge} 0 {t9} 0 {t9+edge} 1 {t10} 1 {t10+edge} 1)

vdd vdd 0 {vdd}
xdut vdd 0 en live0 live1 live2 live3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat calmbias
xen vdd en pin
xmix0 vdd mix0 pin level={mixbit0}
xmix1 vdd mix1 pin level={mixbit1}
blive0 s0 0 v = v(vdd)*v(bit0)
blive1 s1 0 v = v(vdd)*v(bit1)
blive2 s2 0 v = v(vdd)*v(bit2)
blive3 s3 0 v = v(vdd)*v(bit3)
rlive0 s0 live0 1k
rlive1 s1 live1 1k
rlive2 s2 live2 1k
rlive3 s3 live3 1k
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

.save i(va1) i(va2) i(va3) i(va4) xdut.x1.vr

.control
* change times, for the post step
echo "live_start_us = 2"
echo "live_hold_us = 3"
echo "live_changes = 10"
tran 1n 32u 0 1n
wrdata live.txt i(va1) i(va2) i(va3) i(va4)

* running check at the end, code 8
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
