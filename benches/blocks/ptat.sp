ptat generator alone from a dead supply, iptat into the 20 pF line at 0.9 V
* en follows the supply through 1 kohm, and the control leaf makes enb from it as in the ip;
* the injectors' supply port reaches vdd through an ammeter
.param enon = 1
.param tstep = 1
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
x1 vdd 0 en enb iptat vinj ptat
xctl vdd 0 en 0 0 enb mix0b mix1b 0 0 0 0 mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b control
vinj vdd vinj 0
ben ens 0 v = 'v(vdd)*(enon + (1 - enon)*min(max((time - tstep)/10n, 0), 1))'
ren ens en 1k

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
xl iptat l line
va l ld 0
vload ld 0 dc 0.9 pwl(0 0 10u 0.9)
hout nout 0 va 1

.control
save vdd iptat i(vdd) i(va) i(vinj) x1.vr x1.nb x1.pb x1.ncas x1.pcg x1.sns x1.n1 x1.n2 x1.p1 x1.p2 x1.a1 x1.a2 x1.o1 x1.ao
+ @m.x1.xmi1.msky130_fd_pr__pfet_01v8[id] @m.x1.xmi2.msky130_fd_pr__pfet_01v8[id]

* start-up on the supply ramp
tran 20n 200u
let last = length(time) - 1
let vfin = v(vdd)[last]
set vddv = "$&vfin"
let ifin = i(va)[last]
let ierr = abs(i(va) - ifin) - 0.01*abs(ifin)
let tl = 0
let k = 0
while k < length(ierr)
  if ierr[k] > 0
    let tl = time[k]
  end
  let k = k + 1
end
let settle_us = 1e6*(tl - 10e-6)
if settle_us < 0
  let settle_us = 0
end
let inject_na = 1e9*(abs(@m.x1.xmi1.msky130_fd_pr__pfet_01v8[id][last]) + abs(@m.x1.xmi2.msky130_fd_pr__pfet_01v8[id][last]))
let inject_port_na = 1e9*abs(i(vinj)[last])
let tran_vr_mv = 1000*v(x1.vr)[last]
let tran_iptat_ua = 1e6*ifin
echo "tran_vr_mv = $&tran_vr_mv"
echo "tran_iptat_ua = $&tran_iptat_ua"
echo "settle_us = $&settle_us"
echo "inject_na = $&inject_na"
echo "inject_port_na = $&inject_port_na"

* operating point at the corner: branches, supply and headroom
alter vdd dc = $vddv
alter vload dc = 0.9
op
let inside = 1
foreach node x1.vr x1.nb x1.pb x1.ncas x1.pcg x1.sns x1.n1 x1.n2 x1.p1 x1.p2 x1.a1 x1.a2 x1.o1 x1.ao iptat
  if v($node) < -0.01
    let inside = 0
  end
  if v($node) > v(vdd) + 0.01
    let inside = 0
  end
end
let vr_mv = 1000*v(x1.vr)
let i_m1_ua = 1e6*@m.x1.xmc1.msky130_fd_pr__nfet_01v8[id]
let i_m2_ua = 1e6*@m.x1.xmc2.msky130_fd_pr__nfet_01v8[id]
let i_ncas_ua = 1e6*@m.x1.xmnc.msky130_fd_pr__nfet_01v8[id]
let i_sense_ua = 1e6*abs(@m.x1.xms.msky130_fd_pr__pfet_01v8_lvt[id])
let supply_ua = 1e6*(-i(vdd) - i(va))
let iptat_ua = 1e6*i(va)
let mp_margin_mv = 1000*(v(x1.p2) - v(x1.a2) - abs(@m.x1.xmp2l.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mq1_margin_mv = 1000*(v(x1.a1) - v(x1.nb) - abs(@m.x1.xmq1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mq2_margin_mv = 1000*(v(x1.a2) - v(x1.pb) - abs(@m.x1.xmq2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mo_margin_mv = 1000*(v(x1.o1) - v(x1.ao) - abs(@m.x1.xmo1l.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mqo_margin_mv = 1000*(v(x1.ao) - v(iptat) - abs(@m.x1.xmqo.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m1_margin_mv = 1000*(v(x1.n1) - @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2_margin_mv = 1000*(v(x1.n2) - v(x1.vr) - @m.x1.xm2_0.msky130_fd_pr__nfet_01v8[vdsat])
let mc1_margin_mv = 1000*(v(x1.nb) - v(x1.n1) - @m.x1.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
let mc2_margin_mv = 1000*(v(x1.pcg) - v(x1.n2) - @m.x1.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
set inside = "$&inside"
echo "op_inside = $inside"
if $inside = 1
  echo "vr_mv = $&vr_mv"
  echo "iptat_ua = $&iptat_ua"
  echo "i_m1_ua = $&i_m1_ua"
  echo "i_m2_ua = $&i_m2_ua"
  echo "i_ncas_ua = $&i_ncas_ua"
  echo "i_sense_ua = $&i_sense_ua"
  echo "supply_ua = $&supply_ua"
  echo "mp_margin_mv = $&mp_margin_mv"
  echo "mq1_margin_mv = $&mq1_margin_mv"
  echo "mq2_margin_mv = $&mq2_margin_mv"
  echo "mo_margin_mv = $&mo_margin_mv"
  echo "mqo_margin_mv = $&mqo_margin_mv"
  echo "m1_margin_mv = $&m1_margin_mv"
  echo "m2_margin_mv = $&m2_margin_mv"
  echo "mc1_margin_mv = $&mc1_margin_mv"
  echo "mc2_margin_mv = $&mc2_margin_mv"
end

* output noise at 1 kHz, through the ammeter
alter vdd ac = 1
delete all
noise v(nout) vdd dec 10 100 10k
setplot previous
let k = 0
while frequency[k] < 999
  let k = k + 1
end
let iptat_noise_1k_pa = 1e12*onoise_spectrum[k]
echo "iptat_noise_1k_pa = $&iptat_noise_1k_pa"

* off with en low, then wake at 60 us
alterparam enon = 0
alterparam tstep = 60u
reset
tran 20n 160u
meas tran off_avg avg i(va) from=50u to=60u
meas tran off_supply avg i(vdd) from=50u to=60u
let iptat_off_na = 1e9*abs(off_avg)
let supply_off_na = 1e9*abs(off_supply)
let last = length(time) - 1
let ifin = i(va)[last]
let ierr = abs(i(va) - ifin) - 0.01*abs(ifin)
let tl = 60e-6
let k = 0
while k < length(ierr)
  if ierr[k] > 0
    let tl = time[k]
  end
  let k = k + 1
end
let wake_us = 1e6*(tl - 60e-6)
echo "iptat_off_na = $&iptat_off_na"
echo "supply_off_na = $&supply_off_na"
echo "wake_us = $&wake_us"

* iptat at both ends of the range and at 27 C, en high
alterparam enon = 1
alterparam tstep = 1
reset
option temp=-40
op
let iptat_m40_ua = 1e6*i(va)
echo "iptat_m40_ua = $&iptat_m40_ua"
option temp=27
op
let iptat_27_ua = 1e6*i(va)
echo "iptat_27_ua = $&iptat_27_ua"
option temp=85
op
let iptat_85_ua = 1e6*i(va)
echo "iptat_85_ua = $&iptat_85_ua"
.endc
.end
