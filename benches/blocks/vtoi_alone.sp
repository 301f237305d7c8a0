V-to-I block alone, schematic or extracted: trim step between adjacent codes at 20 uA
* no device probes, so the deck runs on the extracted netlist too

vdd vdd 0 {vdd}
x1 0 gate fb iref g0 g1 g2 g3 enb b0 b1 b2 b3 vdd vtoi

* pin buffers as the block sees them, en high from the supply through 1 kohm
een ens 0 vdd 0 1
ren ens en 1k
xctl vdd 0 en 0 0 enb mix0b mix1b t0 t1 t2 t3 mix0g mix1g g0 g1 g2 g3 b0 b1 b2 b3 control

* gate driven through the ota's output resistance
vg gs 0 dc 0.7
rg gs gate 1meg

* trim pins through 1 kohm
vt0 ts0 0 dc 0
vt1 ts1 0 dc 0
vt2 ts2 0 dc 0
vt3 ts3 0 dc 0
rt0 ts0 t0 1k
rt1 ts1 t1 1k
rt2 ts2 t2 1k
rt3 ts3 t3 1k

* the bank's reference diode, four pfet_01v8 units of 27.2/6.4
vm pd iref 0
xp1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xp2 pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xp3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xp4 pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1

.control
let vnom = @vdd[dc]
let rk = vector(16)
set good = 1

* string resistance where the pass current crosses 20 uA, by linear interpolation
let code = 0
while code < 16
  let tv0 = vnom*(code - 2*floor(code/2))
  let tv1 = vnom*(floor(code/2) - 2*floor(code/4))
  let tv2 = vnom*(floor(code/4) - 2*floor(code/8))
  let tv3 = vnom*floor(code/8)
  alter vt0 dc = $&tv0
  alter vt1 dc = $&tv1
  alter vt2 dc = $&tv2
  alter vt3 dc = $&tv3
  dc vg 0.3 1.6 0.002
  let below = i(vm) lt 20u
  let n = floor(mean(below)*length(below) + 0.5)
  if n < 1 | n > length(below) - 1
    set good = 0
    let n = 1
  end
  let frac = (20u - i(vm)[n-1])/(i(vm)[n] - i(vm)[n-1])
  let vfb = v(fb)[n-1] + (v(fb)[n] - v(fb)[n-1])*frac
  let rk[code] = vfb/20u

  * nodes within the rails, and the switch gates at the levels that the code asks for
  let vlow = min(min(v(fb)[n], v(iref)[n]), v(gate)[n])
  let vhigh = max(max(v(fb)[n], v(iref)[n]), v(gate)[n])
  if vlow < 0 | vhigh > vnom
    set good = 0
  end
  let gates = abs(v(g0)[n] - tv0) + abs(v(g1)[n] - tv1) + abs(v(g2)[n] - tv2) + abs(v(g3)[n] - tv3)
  let dummies = abs(v(b0)[n] + tv0 - vnom) + abs(v(b1)[n] + tv1 - vnom) + abs(v(b2)[n] + tv2 - vnom) + abs(v(b3)[n] + tv3 - vnom)
  if gates > 0.05 | dummies > 0.05
    set good = 0
  end
  destroy dc1
  let code = code + 1
end

* change of the pass current from each code to the next, against the lower code's current
let steps = abs(rk[0,14]/rk[1,15] - 1)*100
let stepmax = vecmax(steps)
let stepmin = vecmin(steps)
if $good > 0
  let code = 1
  while code < 16
    let step = steps[code - 1]
    set c = "$&code"
    echo "step{$c}_pct = $&step"
    let code = code + 1
  end
  echo "min_step_pct = $&stepmin"
  echo "max_step_pct = $&stepmax"
end
.endc
.end
