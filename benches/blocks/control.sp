control: pin buffers at rest, pins high, pins low, and en low with the other pins at mid-supply

* a static pin from its supply through 1 kohm, as the fixture's
.subckt pin vdd out level=1
e1 s 0 vdd 0 {level}
vi s m 0
r1 m out 1k
.ends pin

* three copies, each on its own supply: every pin high; en high and the other pins low; en low
* and the other pins at half the supply
vhigh vddh 0 {vdd}
vlow vddl 0 {vdd}
voff vddo 0 {vdd}
xh1 vddh enh pin
xh2 vddh m0h pin
xh3 vddh m1h pin
xh4 vddh t0h pin
xh5 vddh t1h pin
xh6 vddh t2h pin
xh7 vddh t3h pin
xl1 vddl enl pin
xl2 vddl m0l pin level=0
xl3 vddl m1l pin level=0
xl4 vddl t0l pin level=0
xl5 vddl t1l pin level=0
xl6 vddl t2l pin level=0
xl7 vddl t3l pin level=0
xo1 vddo eno pin level=0
xo2 vddo m0o pin level=0.5
xo3 vddo m1o pin level=0.5
xo4 vddo t0o pin level=0.5
xo5 vddo t1o pin level=0.5
xo6 vddo t2o pin level=0.5
xo7 vddo t3o pin level=0.5
x1 vddh 0 enh m0h m1h enbh m0bh m1bh t0h t1h t2h t3h m0gh m1gh t0gh t1gh t2gh t3gh t0bh t1bh t2bh t3bh control
x2 vddl 0 enl m0l m1l enbl m0bl m1bl t0l t1l t2l t3l m0gl m1gl t0gl t1gl t2gl t3gl t0bl t1bl t2bl t3bl control
x3 vddo 0 eno m0o m1o enbo m0bo m1bo t0o t1o t2o t3o m0go m1go t0go t1go t2go t3go t0bo t1bo t2bo t3bo control

* next stages: the switch gates that enb reaches, about 0.1 pF with the line, and each trim
* phase's switch or dummies, about 0.15 pF
cl1 enbh 0 100f
cl2 enbl 0 100f
cl3 enbo 0 100f
.param cgate=150f
ch0 t0gh 0 {cgate}
ch1 t1gh 0 {cgate}
ch2 t2gh 0 {cgate}
ch3 t3gh 0 {cgate}
ch4 t0bh 0 {cgate}
ch5 t1bh 0 {cgate}
ch6 t2bh 0 {cgate}
ch7 t3bh 0 {cgate}

.control
op
let vdd_v = v(vddh)
let top = 0.99*vdd_v
let bottom = 0.01*vdd_v

* pins high: enb low, every gated output high, every complement low
let high_ok = 1
foreach node m0gh m1gh t0gh t1gh t2gh t3gh
  if v($node) < top
    let high_ok = 0
  end
end
foreach node enbh m0bh m1bh t0bh t1bh t2bh t3bh
  if v($node) > bottom
    let high_ok = 0
  end
end

* en high, pins low: the reverse, but for enb
let low_ok = 1
foreach node enbl m0gl m1gl t0gl t1gl t2gl t3gl
  if v($node) > bottom
    let low_ok = 0
  end
end
foreach node m0bl m1bl t0bl t1bl t2bl t3bl
  if v($node) < top
    let low_ok = 0
  end
end

* en low: enb high, mixer groups on, trim switches off with their dummies on
let off_ok = 1
foreach node enbo m0go m1go t0bo t1bo t2bo t3bo
  if v($node) < top
    let off_ok = 0
  end
end
foreach node m0bo m1bo t0go t1go t2go t3go
  if v($node) > bottom
    let off_ok = 0
  end
end

let levels_ok = high_ok*low_ok*off_ok
echo "levels_ok = $&levels_ok"
if levels_ok > 0
  let leak_high_na = -1e9*i(vhigh)
  let leak_low_na = -1e9*i(vlow)
  let pins_off = 0
  foreach source v.xo1.vi v.xo2.vi v.xo3.vi v.xo4.vi v.xo5.vi v.xo6.vi v.xo7.vi
    let pins_off = pins_off + abs(i($source))
  end
  let leak_off_na = 1e9*(-i(voff) + pins_off)
  echo "leak_high_na = $&leak_high_na"
  echo "leak_low_na = $&leak_low_na"
  echo "leak_off_na = $&leak_off_na"
end

.endc
.end
