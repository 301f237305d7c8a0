ptat: iptat from -40 to 85 C against its 27 C value, whole ip at the run's supply
.include spice/calmbias.spice
.include benches/fixture.sp
* iptat does not depend on the trim code, so the deck runs untrimmed at code 8
.param code=8

vdd vdd 0 {vdd}
xdut vdd 0 en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat calmbias
xen vdd en pin
xmix0 vdd mix0 pin level={mixbit0}
xmix1 vdd mix1 pin level={mixbit1}
xl1 iout1 l1 line
xl2 iout2 l2 line
xl3 iout3 l3 line
xl4 iout4 l4 line
xl5 imix l5 line
xl6 iptat l6 line
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
va5 l5 ld 0
va6 l6 ld 0
vload ld 0 0.9

* a first guess for vr: without it the operating point at -40 C can settle on a dead core
.nodeset v(xdut.x1.vr)=0.12

.control
* every point must run: core in range, nodes between the rails
set running = 1
set law = 0

option temp=27
op
let reference = i(va6)
set reference = "$&reference"
foreach celsius -40 -15 0 27 50 85
  option temp=$celsius
  op
  if v(xdut.x1.vr) < 0.06
    set running = 0
  end
  if v(xdut.x1.vr) > 0.25
    set running = 0
  end
  let lowest = min(min(i(va1), i(va2)), min(i(va3), i(va4)))*1e6
  let highest = max(max(i(va1), i(va2)), max(i(va3), i(va4)))*1e6
  if lowest < 8
    set running = 0
  end
  if highest > 45
    set running = 0
  end
  if i(va6) < 2e-6
    set running = 0
  end
  if i(va6) > 30e-6
    set running = 0
  end
  foreach node iout1 iout2 iout3 iout4 imix iptat xdut.fb
    if v($node) < 0
      set running = 0
    end
    if v($node) > v(vdd)
      set running = 0
    end
  end

  let error = 100*abs(i(va6)/$reference*300.15/($celsius + 273.15) - 1)

  * the reference op must repeat at 27 C, or it came from another state
  if $celsius = 27
    if error > 0.1
      set running = 0
    end
  end
  if error > $law
    set law = "$&error"
  end
  let iptat_ua = i(va6)*1e6
  let vr_mv = v(xdut.x1.vr)*1000
  echo "at $celsius C: iptat $&iptat_ua uA, vr $&vr_mv mV, iout $&lowest to $&highest uA"
end

echo "running = $running"
if $running = 1
  let ptat_ua = $reference*1e6
  echo "ptat_ua = $&ptat_ua"
  echo "ptat_law_pct = $law"
end
.endc
.end
