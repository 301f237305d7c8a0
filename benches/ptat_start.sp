ptat start: the generator and the pin inverters alone on a 10 us supply ramp, injectors' supply through an ammeter
.include benches/fixture.sp
* the fixture's trim drivers need a code; nothing here reads them
.param code=0

* the leaf shares only vdd and en with the rest of the ip, so alone it settles as it does there
vdd vdd 0 pwl(0 0 10u {vdd})
xen vdd en pin
xctl vdd 0 en 0 0 enb mix0b mix1b 0 0 0 0 mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b control
xptat vdd 0 en enb iptat vinj ptat
vinj vdd vinj 0
xl6 iptat l6 line
va6 l6 ld 0
vload ld 0 pwl(0 0 10u 0.9)

.control
tran 20n 100u

* running: iptat delivered and held over the last 10 us
let last = length(time) - 1
let iptat_ua = i(va6)[last]*1e6
meas tran iptat_low min i(va6) from=90u to=100u
meas tran iptat_high max i(va6) from=90u to=100u
let drift_pct = 100*(iptat_high - iptat_low)/abs(i(va6)[last])
set running = 1
if iptat_ua < 2
  set running = 0
end
if iptat_ua > 30
  set running = 0
end
if drift_pct > 0.1
  set running = 0
end
echo "iptat_ua = $&iptat_ua"
echo "running = $running"

* the injectors' supply current once started
if $running = 1
  let ptat_inject_na = abs(i(vinj)[last])*1e9
  echo "ptat_inject_na = $&ptat_inject_na"
end
.endc
.end
