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
xt0 vdd trim0 pin level={bit0}
xt1 vdd trim1 pin level={bit1}
xt2 vdd trim2 pin level={bit2}
xt3 vdd trim3 pin level={bit3}

* a static pin from the supply through 1 kohm, level 1 high and 0 low; the driver's current,
* which i(vdd) does not hold, reads as i(v.XNAME.vi), positive into the pin
.subckt pin vdd out level=1
e1 s 0 vdd 0 {level}
vi s m 0
r1 m out 1k
.ends pin

* mixer code (mix1 mix0) for the pins mix1 and mix0, 11 unless a deck alters it: the heaviest case
* for iref and the supply
.param mix = 3
.param mixbit0 = 'mix - 2*floor(mix/2)'
.param mixbit1 = 'floor(mix/2) - 2*floor(mix/4)'
