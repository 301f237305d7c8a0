model: pins read against half the supply above vss
.control
pre_osdi build/model/calmbias.osdi
.endc
.include tests/cases/model_card.inc

* vss lifted by 0.3 V, so a pin level is only right when taken from vss
vss vss 0 0.3
vdd vdd vss 1.62
vlow low vss 0.7614
vhigh high vss 0.8586
vload ld 0 1.2

* n1: trim code 10, mixer code 01; n2: trim code 5, mixer code 10; n3: en just low
n1 vdd vss high low high low high high low a1 a2 a3 a4 a5 a6 calmbias_fit
n2 vdd vss high high low high low low high b1 b2 b3 b4 b5 b6 calmbias_fit
n3 vdd vss low low high low high high high c1 c2 c3 c4 c5 c6 calmbias_fit
va1 a1 ld 0
va2 a2 ld 0
va3 a3 ld 0
va4 a4 ld 0
va5 a5 ld 0
va6 a6 ld 0
vb1 b1 ld 0
vb2 b2 ld 0
vb3 b3 ld 0
vb4 b4 ld 0
vb5 b5 ld 0
vb6 b6 ld 0
vc1 c1 ld 0
vc2 c2 ld 0
vc3 c3 ld 0
vc4 c4 ld 0
vc5 c5 ld 0
vc6 c6 ld 0

.control
set num_threads=1
set numdgt=12
op
let a1 = i(va1)
let a2 = i(va2)
let a3 = i(va3)
let a4 = i(va4)
let a5 = i(va5)
let a6 = i(va6)
let b1 = i(vb1)
let b2 = i(vb2)
let b3 = i(vb3)
let b4 = i(vb4)
let b5 = i(vb5)
let b6 = i(vb6)
let c1 = i(vc1)
let c2 = i(vc2)
let c3 = i(vc3)
let c4 = i(vc4)
let c5 = i(vc5)
let c6 = i(vc6)
echo "point 10 1 27 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6"
echo "point 5 2 27 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6"
echo "off $&c1 $&c2 $&c3 $&c4 $&c5 $&c6"
.endc
.end
