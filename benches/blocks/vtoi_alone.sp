V-to-I block alone, schematic or extracted: trim step between adjacent codes, the loop closed by the ota
* no device probes, so the deck runs on the extracted netlist too
vdd vdd 0 {vdd}
x1 0 gate fb iref g0 g1 g2 g3 enb b0 b1 b2 b3 vdd vtoi

* the ota closes the loop from vr to fb, as in the ip; vr is the core's at tt, 126 mV through
* the core's own resistance
vr vrs 0 dc 0.126
rvr vrs vr 8.35k
xota vdd 0 vr fb gate pb nb ota

* core stand-ins for the ota's bias lines
ipb pb 0 dc 15u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt l=12.8 w=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 mult=1
inb vdd nb dc 15u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 l=12.8 w=67.2 nf=1 ad=19.488 as=19.488 pd=134.98 ps=134.98 mult=1

* en high and the trim pins from the supply through 1 kohm; the pin buffers make both phases
een ens 0 vdd 0 1
ren ens en 1k
xctl vdd 0 en 0 0 enb mix0b mix1b t0 t1 t2 t3 mix0g mix1g g0 g1 g2 g3 b0 b1 b2 b3 control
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

* string resistance at each code, from the pass current that the loop sets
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

  * the loop settled, the current in the trim range, nodes within the rails, the switch gates
  * at the code's levels and the dummies' at the complement
  if abs(v(fb) - v(vr)) > 0.002 | i(vm) < 10u | i(vm) > 30u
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
