mirror bank alone, schematic or extracted: copy error of each output and of imix at the 0.9 V load
* no device probes, so the deck runs on the extracted netlist too

.param mix = 3
.param mixbit0 = 'mix - 2*floor(mix/2)'
.param mixbit1 = 'floor(mix/2) - 2*floor(mix/4)'
vdd vdd 0 {vdd}
xbank vdd 0 iref pcas nb o1 o2 o3 o4 o5 en mix0 mix0b mix1 mix1b mirror_bank

* the pass device as a sink with a finite resistance across it; the copy error is taken against
* the current measured in va0
va0 iref sink 0
isink sink 0 20u
rsink sink 0 2meg

* nb as the core makes it, a diode at M1's size and current; pcas from a copy of its sink
inb vdd nb 15u
xm1 nb nb 0 0 sky130_fd_pr__nfet_01v8 W=67.2 L=12.8 nf=1 ad=19.488 as=19.488 pd=134.98 ps=134.98
xmic pcas nb 0 0 sky130_fd_pr__nfet_01v8 W=2.24 L=12.8 nf=1 ad=0.6496 as=0.6496 pd=5.06 ps=5.06

* static pins from the supply through 1 kohm
een en_s 0 vdd 0 1
ren en_s en 1k
em0 m0_s 0 vdd 0 {mixbit0}
rm0 m0_s mix0 1k
em0b m0b_s 0 vdd 0 {1 - mixbit0}
rm0b m0b_s mix0b 1k
em1 m1_s 0 vdd 0 {mixbit1}
rm1 m1_s mix1 1k
em1b m1b_s 0 vdd 0 {1 - mixbit1}
rm1b m1b_s mix1b 1k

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
xl5 o5 l5 line
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
va5 l5 ld 0
vload ld 0 0.9

.control
set worst = 0
set good = 1
foreach mix 0 1 2 3
  alterparam mix = $mix
  reset
  op
  let vlow = min(min(v(iref), v(pcas)), v(nb))
  let vhigh = max(max(v(iref), v(pcas)), v(nb))
  if vlow < 0 | vhigh > v(vdd)
    set good = 0
  end
  let ir = i(va0)
  let units = 2*$mix + 2
  let ratio = i(va5)/ir
  let error = abs(ratio/(units/4) - 1)*100
  echo "mix_ratio_$&units = $&ratio"
  echo "mix_copy_pct_$&units = $&error"
  if error > $worst
    set worst = "$&error"
  end
end

* code 11 is the last one run
let e1 = abs(i(va1)/ir - 1)*100
let e2 = abs(i(va2)/ir - 1)*100
let e3 = abs(i(va3)/ir - 1)*100
let e4 = abs(i(va4)/ir - 1)*100
let copy = max(max(e1, e2), max(e3, e4))
if $good > 0
  echo "copy_err_pct = $&copy"
  echo "mix_copy_pct = $worst"
end
.endc
.end
