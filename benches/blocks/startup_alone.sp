start-up injector alone, schematic or extracted: injection with the core's nodes at their running values
* x1 and x2 are the core with its own injector, settled in the operating point; x3 is the leaf
* under test, its pb, nb, ncas and enb held at x1's values, its injection read on va_nb and va_ncas

vdd vdd 0 {vdd}
x1 vdd 0 vr pb nb ncas pcas en enb core
x2 vdd 0 pb nb ncas enb startup

* en high from the supply through 1 kohm; the pin inverters make enb
een ens 0 vdd 0 1
ren ens en 1k
xctl vdd 0 en 0 0 enb mix0b mix1b 0 0 0 0 mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b control

* ota input gate on vr, its tail and bias pfets on pb; the bank's pcas diode
xin 0 vr tail vdd sky130_fd_pr__pfet_01v8_lvt W=300 L=3 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=26.667 L=8 nf=1 ad=7.73 as=7.73 pd=53.91 ps=53.91
xbias pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
rbias pbd 0 20k
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the leaf under test at the running core's nodes
epb pb3 0 pb 0 1
enb nb3s 0 nb 0 1
encas ncas3s 0 ncas 0 1
eenb enb3 0 enb 0 1
va_nb nb3 nb3s 0
va_ncas ncas3 ncas3s 0
x3 vdd 0 pb3 nb3 ncas3 enb3 startup

.control
op
let supply = v(vdd)
let inside = 1
foreach node vr pb nb ncas enb
  if v($node) < 0
    let inside = 0
  end
  if v($node) > supply
    let inside = 0
  end
end
let running = inside and (v(vr) gt 0.06) and (v(vr) lt 0.25)
let vr_mv = 1000*v(vr)
if running = 0
  echo "bench: core not running, vr $&vr_mv mV"
  quit
end
echo "vr_mv = $&vr_mv"
let inject_na = 1e9*(abs(i(va_nb)) + abs(i(va_ncas)))
echo "inject_na = $&inject_na"
.endc
.end
