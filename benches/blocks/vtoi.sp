vtoi block bench: trim string per code, pass headroom, switch drift, cf/rz zero

vdd vdd 0 {vdd}
x1 0 gate fb iref g0 g1 g2 g3 enb b0 b1 b2 b3 vdd vtoi

* en high from the supply through 1 kohm; the pin inverters make enb
een ens 0 vdd 0 1
ren ens en 1k
xctl vdd 0 en 0 0 enb mix0b mix1b t0 t1 t2 t3 mix0g mix1g g0 g1 g2 g3 b0 b1 b2 b3 control

* gate drive through the ota's output resistance
* rg is noiseless so that .noise shows the cell alone.
vg gs 0 dc 0.7 ac 1
rg gs gate 1meg noisy=0

* trim pins from the supply through 1k
vt0 ts0 0 dc 0
vt1 ts1 0 dc 0
vt2 ts2 0 dc 0
vt3 ts3 0 dc 0
rt0 ts0 t0 1k
rt1 ts1 t1 1k
rt2 ts2 t2 1k
rt3 ts3 t3 1k

* bank reference: four pfet_01v8 units, 27.2/6.4, diode
vm pd iref 0
hout nout 0 vm 1
xp1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xp2 pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xp3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xp4 pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1

* gates of the four outputs, drains at the cascode sources
vcas dcas vdd dc -0.3
xo11 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo12 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo13 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo14 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo21 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo22 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo23 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo24 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo31 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo32 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo33 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo34 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo41 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo42 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo43 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1
xo44 dcas pd vdd vdd sky130_fd_pr__pfet_01v8 l=6.4 w=27.2 nf=1 ad=7.888 as=7.888 pd=54.98 ps=54.98 mult=1

.control
save all @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xmdg.msky130_fd_pr__nfet_01v8[id]
let vnom = @vdd[dc]
let rk = vector(16)
let vfbmax = 0.15

* figures are read where i(vm) crosses its target, by linear interpolation between sweep points
* string resistance at 20 uA, every code
let code = 0
while code < 16
  let tv0 = vnom*(code - 2*floor(code/2))
  let tv1 = vnom*(floor(code/2) - 2*floor(code/4))
  let tv2 = vnom*(floor(code/4) - 2*floor(code/8))
  let tv3 = vnom*floor(code/8)
  alter vt0 dc = $&tv0
  alter vt1 dc = $&tv1
  alter vt2 dc = $&tv2
  alter vt3 dc = $&tv3
  dc vg 0.3 1.6 0.002
  let below = i(vm) lt 20u
  let n = floor(mean(below)*length(below) + 0.5)
  let frac = (20u - i(vm)[n-1])/(i(vm)[n] - i(vm)[n-1])
  let vfb = v(fb)[n-1] + (v(fb)[n] - v(fb)[n-1])*frac
  let rk[code] = vfb/20u
  destroy dc1
  let code = code + 1
end
let code = 0
while code < 16
  let r = rk[code]/1000
  set c = "$&code"
  echo "r{$c}_kohm = $&r"
  let code = code + 1
end

* largest step in current, against the lower resistance
let steps = (rk[0,14] - rk[1,15])/rk[1,15]*100
let stepmax = vecmax(steps)
let stepmin = vecmin(steps)
echo "max_step_pct = $&stepmax"
echo "min_step_pct = $&stepmin"
let up = rk[0]/rk[9]
let down = rk[9]/rk[15]
echo "ratio_up_code9 = $&up"
echo "ratio_down_code9 = $&down"

* pass headroom at the code that puts fb nearest the highest vr, 0.15 V
foreach itest 26 20
  let dist = abs(rk*$itest*1e-6 - vfbmax)
  let code = 0
  let best = 0
  while code < 16
    if dist[code] < dist[best]
      let best = code
    end
    let code = code + 1
  end
  let tv0 = vnom*(best - 2*floor(best/2))
  let tv1 = vnom*(floor(best/2) - 2*floor(best/4))
  let tv2 = vnom*(floor(best/4) - 2*floor(best/8))
  let tv3 = vnom*floor(best/8)
  alter vt0 dc = $&tv0
  alter vt1 dc = $&tv1
  alter vt2 dc = $&tv2
  alter vt3 dc = $&tv3
  let ival = $itest*1e-6
  dc vg 0.3 1.6 0.002
  let vds = v(iref) - v(fb)
  let vdsat = @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let below = i(vm) lt ival
  let n = floor(mean(below)*length(below) + 0.5)
  let frac = (ival - i(vm)[n-1])/(i(vm)[n] - i(vm)[n-1])
  let vdsx = vds[n-1] + (vds[n] - vds[n-1])*frac
  let vdsatx = vdsat[n-1] + (vdsat[n] - vdsat[n-1])*frac
  let vfbx = v(fb)[n-1] + (v(fb)[n] - v(fb)[n-1])*frac
  let margin = (vdsx - vdsatx)*1000
  let vdsatm = vdsatx*1000
  let vfbm = vfbx*1000
  echo "pass_margin{$itest}_mv = $&margin"
  echo "pass_vdsat{$itest}_mv = $&vdsatm"
  echo "fb{$itest}_mv = $&vfbm"
  echo "margin_code{$itest} = $&best"
  destroy dc1
end

* switch drift over supply, all switches on
let rsup = vector(3)
let vlist = vector(3)
let vlist[0] = 1.62
let vlist[1] = 1.8
let vlist[2] = 1.98
let k = 0
while k < 3
  let vs = vlist[k]
  alter vdd dc = $&vs
  alter vt0 dc = $&vs
  alter vt1 dc = $&vs
  alter vt2 dc = $&vs
  alter vt3 dc = $&vs
  dc vg 0.3 1.6 0.002
  let below = i(vm) lt 20u
  let n = floor(mean(below)*length(below) + 0.5)
  let frac = (20u - i(vm)[n-1])/(i(vm)[n] - i(vm)[n-1])
  let vfb = v(fb)[n-1] + (v(fb)[n] - v(fb)[n-1])*frac
  let rsup[k] = vfb/20u
  destroy dc1
  let k = k + 1
end
let drift = vecmax(abs(rsup/rsup[1] - 1))*100
echo "switch_drift_pct = $&drift"
alter vdd dc = $&vnom

* cf/rz zero at code 9, 20 uA
alter vt0 dc = $&vnom
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $&vnom
dc vg 0.3 1.6 0.002
let below = i(vm) lt 20u
let n = floor(mean(below)*length(below) + 0.5)
let frac = (20u - i(vm)[n-1])/(i(vm)[n] - i(vm)[n-1])
let vg20 = v(gate)[n-1] + (v(gate)[n] - v(gate)[n-1])*frac
alter vg dc = $&vg20
destroy dc1
op
let iop = i(vm)*1e6
echo "op_current_ua = $&iop"
* off-leakage of the power-down switch on gate, en high
let gate_switch_na = 1e9*abs(@m.x1.xmdg.msky130_fd_pr__nfet_01v8[id])
echo "gate_switch_na = $&gate_switch_na"
ac dec 50 1k 100meg
let zg = v(gate)/((v(gs) - v(gate))/1meg)
let phz = 180/pi*cph(zg)
let below = phz lt -45
let n = floor(mean(below)*length(below) + 0.5)
let frac = (-45 - phz[n-1])/(phz[n] - phz[n-1])
let fz = frequency[n-1] + (frequency[n] - frequency[n-1])*frac
let fzm = real(fz)/1e6
echo "zero_mhz = $&fzm"
let cf = 1/(2*pi*real(frequency[0])*mag(zg[0]))*1e12
echo "cf_pf = $&cf"
let rz = real(zg[150])/1000
echo "rz_kohm = $&rz"

* output current noise with the loop open, gate source noiseless
delete all
noise v(nout) vg dec 10 1k 100k 1
setplot noise1
display
let in1k = onoise_spectrum[0]*1e12
let in100k = onoise_spectrum[20]*1e12
echo "openloop_in1k_pa = $&in1k"
echo "openloop_in100k_pa = $&in100k"
let sq = 0
foreach unit xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 xr11 xr12 xr13 xr14 xr15
  let sq = sq + onoise_r.x1.{$unit}.rbody[0]^2 + onoise_r.x1.{$unit}.rhead[0]^2
end
let instring = sqrt(sq)*1e12
echo "string_in1k_pa = $&instring"
.endc
.end
