control alone, schematic or extracted: each output's distance from its rail in all 128 states of its pins
* every output is loaded by the gates that it drives in the product

vdd vdd 0 {vdd}
xctl vdd 0 en mix0 mix1 enb mix0b mix1b trim0 trim1 trim2 trim3 mix0g mix1g trim0g trim1g trim2g trim3g
+ trim0b trim1b trim2b trim3b control

* static pins through 1 kohm; the loop below sets each source to 0 or vdd
ven ens 0 0
ren ens en 1k
vmix0 mix0s 0 0
rmix0 mix0s mix0 1k
vmix1 mix1s 0 0
rmix1 mix1s mix1 1k
vtrim0 trim0s 0 0
rtrim0 trim0s trim0 1k
vtrim1 trim1s 0 0
rtrim1 trim1s trim1 1k
vtrim2 trim2s 0 0
rtrim2 trim2s trim2 1k
vtrim3 trim3s 0 0
rtrim3 trim3s trim3 1k

* enb: power-down switches of core (mdn, mdc), startup (men, mea), vtoi (mdg), ptat (mei, mej, mes, men1, men2, meo)
xcore_mdn 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_mdc 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_men vdd enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart_mea 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvtoi_mdg 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_mei vdd enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_mej 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_mes 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_men1 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_men2 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_meo 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim phases: each string switch in vtoi on trimNg, its dummies on trimNb (one for bit 0, two above)
xsw0 0 trim0g 0 0 sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xsw1 0 trim1g 0 0 sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xsw2 0 trim2g 0 0 sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xsw3 0 trim3g 0 0 sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xdm0 0 trim0b 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdm1a 0 trim1b 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdm1b 0 trim1b 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdm2a 0 trim2b 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdm2b 0 trim2b 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdm3a 0 trim3b 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdm3b 0 trim3b 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* mixer phases: each group's transfer gate and pull-up in mirror_bank
xmtn0 0 mix0g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps0 vdd mix0g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp0 vdd mix0b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn1 0 mix1g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps1 vdd mix1g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp1 vdd mix1b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
let supply = v(vdd)
set vddv = "$&supply"
set worst = 0
set outside = 0
set stuck = 0
set statev = 0
while $statev < 128
  let s = $statev
  let level = $vddv*(s - 2*floor(s/2))
  alter ven dc = $&level
  let level = $vddv*(floor(s/2) - 2*floor(s/4))
  alter vmix0 dc = $&level
  let level = $vddv*(floor(s/4) - 2*floor(s/8))
  alter vmix1 dc = $&level
  let level = $vddv*(floor(s/8) - 2*floor(s/16))
  alter vtrim0 dc = $&level
  let level = $vddv*(floor(s/16) - 2*floor(s/32))
  alter vtrim1 dc = $&level
  let level = $vddv*(floor(s/32) - 2*floor(s/64))
  alter vtrim2 dc = $&level
  let level = $vddv*(floor(s/64) - 2*floor(s/128))
  alter vtrim3 dc = $&level
  destroy all
  op

  * expected levels, 1 for vdd: enb is en inverted; with en low the mixer groups are on and
  * the trim switches off with their dummies on
  let s = $statev
  let pin_en = s - 2*floor(s/2)
  let high_enb = 1 - pin_en
  let high_mix0b = pin_en*(1 - floor(s/2) + 2*floor(s/4))
  let high_mix1b = pin_en*(1 - floor(s/4) + 2*floor(s/8))
  let high_mix0g = 1 - high_mix0b
  let high_mix1g = 1 - high_mix1b
  let high_trim0g = pin_en*(floor(s/8) - 2*floor(s/16))
  let high_trim1g = pin_en*(floor(s/16) - 2*floor(s/32))
  let high_trim2g = pin_en*(floor(s/32) - 2*floor(s/64))
  let high_trim3g = pin_en*(floor(s/64) - 2*floor(s/128))
  let high_trim0b = 1 - high_trim0g
  let high_trim1b = 1 - high_trim1g
  let high_trim2b = 1 - high_trim2g
  let high_trim3b = 1 - high_trim3g
  if abs(v(en) - v(ens)) > 0.1
    set stuck = 1
  end
  foreach out enb mix0b mix1b mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b
    let e = high_{$out}*(v(vdd) - v($out)) + (1 - high_{$out})*v($out)
    if v($out) < -0.001
      set outside = 1
    end
    if v($out) > v(vdd) + 0.001
      set outside = 1
    end
    if e > $worst
      set worst = "$&e"
    end
  end
  let next = s + 1
  set statev = "$&next"
end

if $outside > 0
  echo "bench: an output outside vss to vdd"
  quit
end
if $stuck > 0
  echo "bench: en does not follow its pin"
  quit
end
let level_err_mv = 1000*$worst
echo "states = $statev"
echo "level_err_mv = $&level_err_mv"
.endc
.end
