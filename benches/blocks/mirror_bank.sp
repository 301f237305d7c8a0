mirror bank alone: copy error and headroom at the trimmed reference current
* the pass device is a 20 uA sink at iref; the core's 0.5 uA sink at pcas
* outputs drive the 20 pF line into the 0.9 V cascode load

.param iref=20u
vdd vdd 0 {vdd}
xbank vdd iref pcas o1 o2 o3 o4 mirror_bank
iref iref 0 {iref}
icas pcas 0 0.5u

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
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
vload ld 0 0.9

.control
foreach current 20u 26u
  alterparam iref = $current
  reset
  op
  let ir = $current
  let e1 = abs(i(va1)/ir - 1)*100
  let e2 = abs(i(va2)/ir - 1)*100
  let e3 = abs(i(va3)/ir - 1)*100
  let e4 = abs(i(va4)/ir - 1)*100
  let worst = max(max(e1, e2), max(e3, e4))
  let vref = v(iref)*1000
  let vpcas = v(pcas)*1000
  let main_margin = (v(vdd) - v(xbank.n1) - abs(@m.xbank.xm1_1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let ref_margin = (v(vdd) - v(xbank.nref) - abs(@m.xbank.xmref_1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let casc_margin = (v(xbank.n1) - v(o1) - abs(@m.xbank.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  let refcasc_margin = (v(xbank.nref) - v(iref) - abs(@m.xbank.xmcref.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  let tag = ir*1e6
  echo "copy_err_pct_$&tag = $&worst"
  echo "iref_mv_$&tag = $&vref"
  echo "pcas_mv_$&tag = $&vpcas"
  echo "main_margin_mv_$&tag = $&main_margin"
  echo "ref_margin_mv_$&tag = $&ref_margin"
  echo "casc_margin_mv_$&tag = $&casc_margin"
  echo "refcasc_margin_mv_$&tag = $&refcasc_margin"
end
.endc
.end
