ptat generator alone: iptat into the line at 0.9 V and its noise
.include benches/fixture.sp
* the fixture's trim drivers need a code; nothing here reads them
.param code=0

vdd vdd 0 {vdd} ac 1
xen vdd en pin
xcontrol vdd 0 en 0 0 enb mix0b mix1b 0 0 0 0 mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b control
xptat vdd 0 en enb iptat vdd ptat
xl6 iptat l6 line
va6 l6 ld 0
vload ld 0 0.9
h6 n6 0 va6 1

.control
op
let iptat_a = i(va6)
print iptat_a
noise v(n6) vdd dec 1 1k 100k 1
setplot previous
let inptat_1k = onoise_spectrum[0]
let inptat_100k = onoise_spectrum[2]
print inptat_1k
print inptat_100k
.endc
.end
