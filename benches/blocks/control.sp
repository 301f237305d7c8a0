control: pin inverters at rest, inputs high and inputs low

* a static pin from its supply through 1 kohm, as the fixture's
.subckt pin vdd out level=1
e1 s 0 vdd 0 {level}
r1 s out 1k
.ends pin

* one copy with every pin high, one with every pin low, each on its own supply
vhigh vddh 0 {vdd}
vlow vddl 0 {vdd}
xh1 vddh enh pin
xh2 vddh m0h pin
xh3 vddh m1h pin
xl1 vddl enl pin level=0
xl2 vddl m0l pin level=0
xl3 vddl m1l pin level=0
x1 vddh 0 enh m0h m1h enbh m0bh m1bh control
x2 vddl 0 enl m0l m1l enbl m0bl m1bl control
* next stage: the switch gates that enb reaches, about 0.1 pF with the line
cl1 enbh 0 100f
cl2 enbl 0 100f

.control
op
let vdd_v = v(vddh)
let high_ok = 0
if v(enbh) < 0.01*vdd_v
  if v(m0bh) < 0.01*vdd_v
    if v(m1bh) < 0.01*vdd_v
      let high_ok = 1
    end
  end
end
let low_ok = 0
if v(enbl) > 0.99*vdd_v
  if v(m0bl) > 0.99*vdd_v
    if v(m1bl) > 0.99*vdd_v
      let low_ok = 1
    end
  end
end
let levels_ok = high_ok*low_ok
echo "levels_ok = $&levels_ok"
if levels_ok > 0
  let leak_high_na = -1e9*i(vhigh)
  let leak_low_na = -1e9*i(vlow)
  echo "leak_high_na = $&leak_high_na"
  echo "leak_low_na = $&leak_low_na"
end

.endc
.end
