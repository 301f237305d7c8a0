model: trim pins read against half the supply above vss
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

* code 10 on n1 and code 5 on n2
n1 vdd vss low high low high a1 a2 a3 a4 calmbias_fit
n2 vdd vss high low high low b1 b2 b3 b4 calmbias_fit
va1 a1 ld 0
va2 a2 ld 0
va3 a3 ld 0
va4 a4 ld 0
vb1 b1 ld 0
vb2 b2 ld 0
vb3 b3 ld 0
vb4 b4 ld 0

.control
set num_threads=1
set numdgt=12
op
let a1 = i(va1)
let a2 = i(va2)
let a3 = i(va3)
let a4 = i(va4)
let b1 = i(vb1)
let b2 = i(vb2)
let b3 = i(vb3)
let b4 = i(vb4)
echo "point 10 27 $&a1 $&a2 $&a3 $&a4"
echo "point 5 27 $&b1 $&b2 $&b3 $&b4"
.endc
.end
