* bench fixture shared by every bench that drives the outputs

* 20 pF of line as four sections of 25 ohm and 5 pF
.subckt line pin far
r1 pin a 25
c1 a 0 5p
r2 a b 25
c2 b 0 5p
r3 b c 25
c3 c 0 5p
r4 c far 25
c4 far 0 5p
.ends line

* trim pins from the supply through 1 kohm; bit k of code, as a gain on vdd
.param bit0 = 'code - 2*floor(code/2)'
.param bit1 = 'floor(code/2) - 2*floor(code/4)'
.param bit2 = 'floor(code/4) - 2*floor(code/8)'
.param bit3 = 'floor(code/8) - 2*floor(code/16)'
et0 t0 0 vdd 0 {bit0}
et1 t1 0 vdd 0 {bit1}
et2 t2 0 vdd 0 {bit2}
et3 t3 0 vdd 0 {bit3}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k

* a static pin from the supply through 1 kohm, level 1 high and 0 low
.subckt pin vdd out level=1
e1 s 0 vdd 0 {level}
r1 s out 1k
.ends pin

* mixer code (mix1 mix0) for the pins mix1 and mix0, 11 unless a deck alters it: the heaviest case
* for iref and the supply
.param mix = 3
.param mixbit0 = 'mix - 2*floor(mix/2)'
.param mixbit1 = 'floor(mix/2) - 2*floor(mix/4)'
