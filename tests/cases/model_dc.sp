model: output currents over every code at -40, 27 and 85 C
.control
pre_osdi build/model/calmbias.osdi
.endc
.include tests/cases/model_card.inc
.include benches/fixture.sp
.param code=0

vdd vdd 0 1.8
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

.control
set num_threads=1
set numdgt=12
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  foreach celsius -40 27 85
    set temp = $celsius
    op
    let i1 = i(va1)
    let i2 = i(va2)
    let i3 = i(va3)
    let i4 = i(va4)
    let i5 = i(va5)
    let i6 = i(va6)
    let isupply = -i(vdd)
    echo "point $code $celsius $&i1 $&i2 $&i3 $&i4 $&i5 $&i6 $&isupply"
    destroy all
  end
end
.endc
.end
