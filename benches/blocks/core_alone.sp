core alone from a dead supply with its start-up leaf, loaded by the ota's and the bank's gates
* no device probes, so the deck runs on the extracted core too
.include build/netlist/startup.spice

vdd vdd 0 pwl(0 0 10u {vdd})
x1 vdd 0 vr pb nb ncas pcas en enb core
x2 vdd 0 pb nb ncas enb startup

* en high and enb low through 1 kohm, as the pin inverters hold them
een ens 0 vdd 0 1
ren ens en 1k
renb enb 0 1k

* ota: one side of the input pair on vr, its tail and bias pfets on pb, its vcp sink on nb
xin 0 vr tail vdd sky130_fd_pr__pfet_01v8_lvt W=300 L=3 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=26.667 L=8 nf=1 ad=7.73 as=7.73 pd=53.91 ps=53.91
xvbn vbn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.333 L=8 nf=1 ad=1.26 as=1.26 pd=9.25 ps=9.25
xvcn vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.333 L=8 nf=1 ad=0.39 as=0.39 pd=3.25 ps=3.25
rvbn vbn 0 60k
rvcn vcn 0 200k
xvcp vcp nb 0 0 sky130_fd_pr__nfet_01v8 W=1.4 L=8 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
rvcp vdd vcp 300k

* bank: pcas diode through an ammeter, its five cascode gates, the mixer's three sinks on nb
vpcas pcasd pcas 0
xpcas pcasd pcasd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas vdd pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xsink pcasm nb 0 0 sky130_fd_pr__nfet_01v8 W=4.2 L=16 nf=1 ad=1.22 as=1.22 pd=9.98 ps=9.98
rsink vdd pcasm 1meg

.control
tran 20n 100u
let last = length(time) - 1
let supply = v(vdd)[last]

* every port between the rails at the end of the ramp
let inside = 1
foreach node vr pb nb ncas pcas
  if v($node)[last] < -0.01
    let inside = 0
  end
  if v($node)[last] > supply + 0.01
    let inside = 0
  end
end

* running: the pcas sink carries current and vr has settled over the last 20 us
let sink_ua = 1e6*abs(i(vpcas)[last])
meas tran vr_low min v(vr) from=80u to=100u
meas tran vr_high max v(vr) from=80u to=100u
let drift_pct = 100*(vr_high - vr_low)/v(vr)[last]
let running = 1
if sink_ua < 0.1
  let running = 0
end
if drift_pct > 0.1
  let running = 0
end
let ok = inside*running
echo "sink_ua = $&sink_ua"
echo "running = $&ok"
if ok > 0
  let vr_mv = 1000*v(vr)[last]
  echo "vr_mv = $&vr_mv"
end
.endc
.end
