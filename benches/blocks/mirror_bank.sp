mirror bank alone: copy error and headroom as the reference current steps from 20 to 30 uA
* the reference is a sink swept up from 20 uA, so each point starts from the one before;
* en high and enb low are tied to the rails here, since the control leaf is not in this bench;
* nb and pcas come from the core and start-up leaves, so pcas carries the core's own sink
* outputs and imix drive the 20 pF line into the 0.9 V cascode load; mixer code 11

vdd vdd 0 {vdd}
xbank vdd 0 iref pcas nb o1 o2 o3 o4 o5 vdd vdd 0 vdd 0 mirror_bank
va0 iref sink 0
iref sink 0 20u
x1 vdd 0 vr pb nb ncas pcas vdd 0 core
x2 vdd 0 pb nb ncas 0 startup

* ota input gate on vr and its bias on pb, as in the core's bench
xin 0 vr tail vdd sky130_fd_pr__pfet_01v8_lvt W=300 L=3 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=26.667 L=8 nf=1 ad=7.73 as=7.73 pd=53.91 ps=53.91
xbias pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
rbias pbd 0 20k

.subckt line pin out
r1 pin a 25
c1 a 0 5p
r2 a b 25
c2 b 0 5p
r3 b c 25
c3 c 0 5p
r4 c out 25
c4 out 0 5p
.ends
xl1 o1 l1 line
xl2 o2 l2 line
xl3 o3 l3 line
xl4 o4 l4 line
xl5 o5 l5 line
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
va5 l5 ld 0
vload ld 0 0.9

.save all
.save @m.xbank.xm1_1.msky130_fd_pr__pfet_01v8[vdsat] @m.xbank.xmref_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xbank.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbank.xmcref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.x1.xmic.msky130_fd_pr__nfet_01v8[id]

.control
dc iref 20u 30u 1u
let icas = @m.x1.xmic.msky130_fd_pr__nfet_01v8[id]*1e6
let main_margin = (v(vdd) - v(xbank.n1) - abs(@m.xbank.xm1_1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let ref_margin = (v(vdd) - v(xbank.nref) - abs(@m.xbank.xmref_1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let casc_margin = (v(xbank.n1) - v(o1) - abs(@m.xbank.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let refcasc_margin = (v(xbank.nref) - v(iref) - abs(@m.xbank.xmcref.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let ir = i(va0)

* points 0, 6 and 10 of the sweep: 20, 26 and 30 uA; a point with a node outside the rails
* or a core that is not running prints no figure
foreach k 0 6 10
  let tag = 20 + $k
  let vr_mv = v(vr)[$k]*1000
  let vlow = min(min(v(iref)[$k], v(pcas)[$k]), min(v(nb)[$k], min(v(xbank.n1)[$k], v(xbank.nref)[$k])))
  let vhigh = max(max(v(iref)[$k], v(pcas)[$k]), max(v(nb)[$k], max(v(xbank.n1)[$k], v(xbank.nref)[$k])))
  let top = v(vdd)[$k]
  if vlow > 0 & vhigh < top & vr_mv > 60 & vr_mv < 250
    let e1 = abs(i(va1)[$k]/ir[$k] - 1)*100
    let e2 = abs(i(va2)[$k]/ir[$k] - 1)*100
    let e3 = abs(i(va3)[$k]/ir[$k] - 1)*100
    let e4 = abs(i(va4)[$k]/ir[$k] - 1)*100
    let worst = max(max(e1, e2), max(e3, e4))
    let vref = v(iref)[$k]*1000
    let vpcas = v(pcas)[$k]*1000
    let mm = main_margin[$k]
    let rm = ref_margin[$k]
    let cm = casc_margin[$k]
    let rcm = refcasc_margin[$k]
    let ic = icas[$k]
    echo "copy_err_pct_$&tag = $&worst"
    echo "iref_mv_$&tag = $&vref"
    echo "pcas_mv_$&tag = $&vpcas"
    echo "pcas_sink_ua_$&tag = $&ic"
    echo "main_margin_mv_$&tag = $&mm"
    echo "ref_margin_mv_$&tag = $&rm"
    echo "casc_margin_mv_$&tag = $&cm"
    echo "refcasc_margin_mv_$&tag = $&rcm"
  else
    echo "point $&tag uA: no figure, a node outside the rails or the core not running"
  end
end
.endc
.end
