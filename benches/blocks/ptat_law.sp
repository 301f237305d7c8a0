ptat alone: iptat from -40 to 85 C against its 27 C value, the leaf and the pin inverters only
* iptat drives the 20 pF line into 0.9 V as in the ip, and no device is probed, so the deck
* runs on the extracted leaf too
.include benches/fixture.sp
.include build/netlist/control.spice
* the fixture's trim drivers need a code, which nothing here reads
.param code=0

vdd vdd 0 {vdd}
xen vdd en pin
xctl vdd 0 en 0 0 enb mix0b mix1b 0 0 0 0 mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b control
x1 vdd 0 en enb iptat vinj ptat
vinj vdd vinj 0
xl6 iptat l6 line
va6 l6 ld 0
vload ld 0 0.9

.control
* every point must run: iptat in range, the pins and the output between the rails
set running = 1
set law = 0

option temp=27
op
let reference = i(va6)
set reference = "$&reference"
foreach celsius -40 -15 0 27 50 85
  option temp=$celsius
  op
  if i(va6) < 2e-6
    set running = 0
  end
  if i(va6) > 30e-6
    set running = 0
  end
  foreach node iptat en enb vinj
    if v($node) < -0.01
      set running = 0
    end
    if v($node) > v(vdd) + 0.01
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
  echo "at $celsius C: iptat $&iptat_ua uA"
end

echo "running = $running"
if $running = 1
  let ptat_ua = $reference*1e6
  echo "ptat_ua = $&ptat_ua"
  echo "ptat_law_pct = $law"
end
.endc
.end
