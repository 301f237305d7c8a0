core alone: vr, the bias voltages and the noise on vr, loaded by the ota and the bank
.include benches/fixture.sp
* the fixture's trim drivers need a code; nothing here reads them
.param code=0

vdd vdd 0 {vdd} ac 1
xen vdd en pin
xcontrol vdd 0 en 0 0 enb mix0b mix1b 0 0 0 0 mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b control
x1 vdd 0 vr pb nb ncas pcas en enb core
x2 vdd 0 pb nb ncas enb startup

* ota input gate on vr, its tail and bias pfets on pb
xin 0 vr tail vdd sky130_fd_pr__pfet_01v8_lvt W=300 L=3 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=26.667 L=8 nf=1 ad=7.73 as=7.73 pd=53.91 ps=53.91
xbias pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
rbias pbd 0 20k
* bank pcas diode
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let vr_v = v(vr)
let pb_v = v(pb)
let nb_v = v(nb)
let pcas_v = v(pcas)
print vr_v
print pb_v
print nb_v
print pcas_v

noise v(vr) vdd dec 1 1k 100k 1
setplot previous
let vn_1k = onoise_spectrum[0]
let vn_100k = onoise_spectrum[2]
print vn_1k
print vn_100k
.endc
.end
