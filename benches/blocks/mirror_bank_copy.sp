mirror bank alone, schematic or extracted: copy error of each output at the 0.9 V load
* no device probes, so the deck runs on the extracted netlist too

vdd vdd 0 {vdd}
xbank vdd iref pcas o1 o2 o3 o4 mirror_bank

* the pass device and the core's pcas sink as sinks with a finite resistance across them;
* the copy error is taken against the current measured in va0
va0 iref sink 0
isink sink 0 20u
rsink sink 0 2meg
icas pcas 0 0.5u
rcas pcas 0 20meg

.subckt line pin out
r1 pin a 25
c1 a 0 5p
r2 a b 25
c2 b 0 5p
r3 b c 25
c3 c 0 5p
r4 c out 25
c4 out 0 5p
.ends
xl1 o1 l1 line
xl2 o2 l2 line
xl3 o3 l3 line
xl4 o4 l4 line
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
vload ld 0 0.9

.control
op
let ir = i(va0)
let e1 = abs(i(va1)/ir - 1)*100
let e2 = abs(i(va2)/ir - 1)*100
let e3 = abs(i(va3)/ir - 1)*100
let e4 = abs(i(va4)/ir - 1)*100
let worst = max(max(e1, e2), max(e3, e4))
echo "copy_err_pct = $&worst"
.endc
.end
