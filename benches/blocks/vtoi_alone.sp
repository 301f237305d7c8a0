V-to-I block alone, schematic or extracted: trim step between adjacent codes at 20 uA
* no device probes, so the deck runs on the extracted netlist too

vdd vdd 0 {vdd}
x1 0 gate fb iref g0 g1 g2 g3 enb b0 b1 b2 b3 vdd vtoi

* the output stages of control's pin buffers, inverters of 24/0.35 over 2/0.15, driving each
* switch gate from its pin's complement and each dummy gate from the pin, with en high
.subckt buffer vdd in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1
xn out in 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
.ends buffer
een ens 0 vdd 0 1
ren ens en 1k
xen vdd en enb buffer
xg0 vdd u0 g0 buffer
xg1 vdd u1 g1 buffer
xg2 vdd u2 g2 buffer
xg3 vdd u3 g3 buffer
xb0 vdd t0 b0 buffer
xb1 vdd t1 b1 buffer
xb2 vdd t2 b2 buffer
xb3 vdd t3 b3 buffer

* a servo in place of the ota holds the pass current at 20 uA and drives the gate through the
* ota's output resistance. A sweep of the gate, as in vtoi.sp, steps gmin at every point at
* -40 C, so each code takes one operating point instead.
vset set 0 dc 2
hsense sense 0 vm 1e5
eloop gs 0 set sense 1000
rg gs gate 1meg

* trim pins and their complements through 1 kohm
vt0 ts0 0 dc 0
vt1 ts1 0 dc 0
vt2 ts2 0 dc 0
vt3 ts3 0 dc 0
rt0 ts0 t0 1k
rt1 ts1 t1 1k
rt2 ts2 t2 1k
rt3 ts3 t3 1k
eu0 us0 0 vdd ts0 1
eu1 us1 0 vdd ts1 1
eu2 us2 0 vdd ts2 1
eu3 us3 0 vdd ts3 1
ru0 us0 u0 1k
ru1 us1 u1 1k
ru2 us2 u2 1k
ru3 us3 u3 1k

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

* string resistance at 20 uA, every code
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
  op
  let rk[code] = v(fb)/i(vm)

  * the servo holding, nodes within the rails, the switch gates at the code's levels
  if abs(i(vm)/20u - 1) > 0.01
    set good = 0
  end
  let vlow = min(min(v(fb), v(iref)), v(gate))
  let vhigh = max(max(v(fb), v(iref)), v(gate))
  if vlow < 0 | vhigh > vnom
    set good = 0
  end
  let gates = abs(v(g0) - tv0) + abs(v(g1) - tv1) + abs(v(g2) - tv2) + abs(v(g3) - tv3)
  let dummies = abs(v(b0) + tv0 - vnom) + abs(v(b1) + tv1 - vnom) + abs(v(b2) + tv2 - vnom) + abs(v(b3) + tv3 - vnom)
  if gates > 0.05 | dummies > 0.05
    set good = 0
  end
  destroy op1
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
