points: trimmed current and replica gm at -40, 27 and 85 C and at each supply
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

* replica diode as in the gm bench: w=89.6 l=12.8 at 20 uA, the density of core m1
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=89.6 l=12.8 nf=1 ad=25.984 as=25.984 pd=179.78 ps=179.78 mult=1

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

* current is the mean of the three outputs at the 0.9 V load, output 1 feeds the replica;
* names end in the supply in centivolts, since a figure name takes no point
foreach supply 162 180 198
  let volts = $supply/100
  alter vdd dc = $&volts
  foreach celsius -40 27 85
    set tag = room_v
    if $celsius < 0
      set tag = cold_v
    end
    if $celsius > 50
      set tag = hot_v
    end
    option temp=$celsius
    op
    let current = (i(va2) + i(va3) + i(va4))/3*1e6
    let gm = @m.xrep.msky130_fd_pr__nfet_01v8[gm]*1e6
    let vr = v(xdut.x1.vr)*1000
    echo "i_ua_$tag$supply = $&current"
    echo "gm_us_$tag$supply = $&gm"
    echo "vr_mv_$tag$supply = $&vr"
  end
end
.endc
.end
