core and startup from a dead supply, loaded by the ota and the bank
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
x1 vdd 0 vr pb nb ncas pcas en enb core
x2 vdd 0 pb nb ncas enb startup

* en high from the supply through 1 kohm; the pin inverters make enb
een ens 0 vdd 0 1
ren ens en 1k
xctl vdd 0 en 0 0 enb mix0b mix1b 0 0 0 0 mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b control

* ota input gate on vr, its tail and bias pfets on pb
xin 0 vr tail vdd sky130_fd_pr__pfet_01v8_lvt W=300 L=3 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=26.667 L=8 nf=1 ad=7.73 as=7.73 pd=53.91 ps=53.91
xbias pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
rbias pbd 0 20k
* bank pcas diode
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save vr vdd @m.x1.xmc2.msky130_fd_pr__nfet_01v8[id] @m.x2.xmi1.msky130_fd_pr__pfet_01v8[id]
+ @m.x2.xmi2.msky130_fd_pr__pfet_01v8[id] @m.x2.xms.msky130_fd_pr__pfet_01v8_lvt[id]
+ nb pb pcas x1.n1 x1.n2 x1.pcg x1.a1 x1.a2
+ @m.x1.xm2_0.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmc1.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xmq1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x1.xmq2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xmic.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmic.msky130_fd_pr__nfet_01v8[id] @m.x2.xmk1.msky130_fd_pr__nfet_01v8[id]
+ @m.x2.xms.msky130_fd_pr__pfet_01v8_lvt[w] @m.x1.xmp2a.msky130_fd_pr__pfet_01v8_lvt[w]
+ @m.x1.xmp2b.msky130_fd_pr__pfet_01v8_lvt[w] @m.x1.xmp2c.msky130_fd_pr__pfet_01v8_lvt[w]
+ @m.x1.xmp2d.msky130_fd_pr__pfet_01v8_lvt[w]
+ @m.x1.xmpd.msky130_fd_pr__pfet_01v8[id] @m.x1.xmdn.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.xmdc.msky130_fd_pr__nfet_01v8[id] @m.x2.xmea.msky130_fd_pr__nfet_01v8[id]
tran 20n 200u
let vdd_v = v(vdd)[length(v(vr))-1]
set vddv = $&vdd_v
let vfin = v(vr)[length(v(vr))-1]
let icore = @m.x1.xmc2.msky130_fd_pr__nfet_01v8[id][length(v(vr))-1]
let iinj = abs(@m.x2.xmi1.msky130_fd_pr__pfet_01v8[id][length(v(vr))-1]) + abs(@m.x2.xmi2.msky130_fd_pr__pfet_01v8[id][length(v(vr))-1])
let isu = abs(@m.x2.xms.msky130_fd_pr__pfet_01v8_lvt[id][length(v(vr))-1]) + iinj
* settling: last time vr leaves 1% of its final value
let verr = abs(v(vr) - vfin) - 0.01*vfin
let tl = 0
let k = 0
while k < length(verr)
  if verr[k] > 0
    let tl = time[k]
  end
  let k = k + 1
end
let settle = tl - 10e-6
if settle < 0
  let settle = 0
end
let running = 0
if vfin > 0.06
  if vfin < 0.25
    let running = 1
  end
end
let vr_mv = 1000*vfin
let icore_ua = 1e6*icore
let settle_us = 1e6*settle
let inject_na = 1e9*iinj
let istartup_ua = 1e6*isu
echo "vr_mv = $&vr_mv"
echo "icore_ua = $&icore_ua"
echo "settle_us = $&settle_us"
echo "inject_na = $&inject_na"
echo "istartup_ua = $&istartup_ua"
echo "running = $&running"

* headroom and supply rejection from an op at the corner's supply
alter vdd dc = $vddv
op
let opvr = v(vr)
set opvr = $&opvr
let m2_margin_mv = 1000*(v(x1.n2) - v(vr) - @m.x1.xm2_0.msky130_fd_pr__nfet_01v8[vdsat])
let m1_margin_mv = 1000*(v(x1.n1) - @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let mc1_margin_mv = 1000*(v(nb) - v(x1.n1) - @m.x1.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
let mc2_margin_mv = 1000*(v(x1.pcg) - v(x1.n2) - @m.x1.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
let mp_margin_mv = 1000*(v(vdd) - v(x1.a2) - abs(@m.x1.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mq1_margin_mv = 1000*(v(x1.a1) - v(nb) - abs(@m.x1.xmq1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mq2_margin_mv = 1000*(v(x1.a2) - v(pb) - abs(@m.x1.xmq2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sink_margin_mv = 1000*(v(pcas) - @m.x1.xmic.msky130_fd_pr__nfet_01v8[vdsat])
let sink_ua = 1e6*@m.x1.xmic.msky130_fd_pr__nfet_01v8[id]
let op_running = 0
if opvr > 0.06
  if opvr < 0.25
    let op_running = 1
  end
end
echo "op_running = $&op_running"
echo "m2_margin_mv = $&m2_margin_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "mc1_margin_mv = $&mc1_margin_mv"
echo "mc2_margin_mv = $&mc2_margin_mv"
echo "mp_margin_mv = $&mp_margin_mv"
echo "mq1_margin_mv = $&mq1_margin_mv"
echo "mq2_margin_mv = $&mq2_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "sink_ua = $&sink_ua"

* start-up sense margin: the pb copy's current in saturation, scaled from the core branch by
* width, against the weak sink's; MS itself sits in triode once the core runs
let mirror_w = @m.x1.xmp2a.msky130_fd_pr__pfet_01v8_lvt[w] + @m.x1.xmp2b.msky130_fd_pr__pfet_01v8_lvt[w] + @m.x1.xmp2c.msky130_fd_pr__pfet_01v8_lvt[w] + @m.x1.xmp2d.msky130_fd_pr__pfet_01v8_lvt[w]
let sense_ua = 1e6*@m.x1.xmc2.msky130_fd_pr__nfet_01v8[id]*@m.x2.xms.msky130_fd_pr__pfet_01v8_lvt[w]/mirror_w
let weak_sink_ua = 1e6*@m.x2.xmk1.msky130_fd_pr__nfet_01v8[id]
let sense_margin = sense_ua/weak_sink_ua
echo "sense_ua = $&sense_ua"
echo "weak_sink_ua = $&weak_sink_ua"
echo "sense_margin = $&sense_margin"

* power-down switches off, en high: leakage against the core branch current
let core_switch_na = 1e9*(abs(@m.x1.xmpd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmdn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xmdc.msky130_fd_pr__nfet_01v8[id]))
let core_switch_pct = 100*core_switch_na*1e-9/@m.x1.xmc2.msky130_fd_pr__nfet_01v8[id]
let sense_switch_na = 1e9*abs(@m.x2.xmea.msky130_fd_pr__nfet_01v8[id])
echo "core_switch_na = $&core_switch_na"
echo "core_switch_pct = $&core_switch_pct"
echo "sense_switch_na = $&sense_switch_na"
alter vdd dc = 1.62
op
let vlo = v(vr)
alter vdd dc = 1.98
op
let vhi = v(vr)
let vr_supply_pct = 100*abs(vhi - op2.vlo)/$opvr
echo "vr_supply_pct = $&vr_supply_pct"

* vr noise with the core running
alter vdd dc = $vddv
alter vdd ac = 1
delete all
noise v(vr) vdd dec 10 100 1e6
setplot previous
let k = 0
while frequency[k] < 999
  let k = k + 1
end
let vn1k_nv = 1e9*onoise_spectrum[k]
while frequency[k] < 99999
  let k = k + 1
end
let vn100k_nv = 1e9*onoise_spectrum[k]
echo "vn1k_nv = $&vn1k_nv"
echo "vn100k_nv = $&vn100k_nv"
.endc
.end
