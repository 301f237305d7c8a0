kit noise: gate-referred noise of one device at 10 uA, W = L = 10 um
* a diode fed by a noiseless source shows i_n/gm at its node, which is the gate-referred noise

vdd vdd 0 {vdd}

* nfet_01v8
in1 vdd dn1 dc 10u ac 1
xn1 dn1 dn1 0 0 sky130_fd_pr__nfet_01v8 l=10 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
* nfet_01v8_lvt
in2 vdd dn2 dc 10u ac 1
xn2 dn2 dn2 0 0 sky130_fd_pr__nfet_01v8_lvt l=10 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
* pfet_01v8
ip1 dp1 0 dc 10u ac 1
xp1 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
* pfet_01v8_lvt
ip2 dp2 0 dc 10u ac 1
xp2 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=12.5 nf=1 ad=3.6 as=3.6 pd=25.6 ps=25.6 mult=1
* res_high_po, 6.5 kohm at 20 uA
ir1 vdd r1 dc 20u ac 1
xr1 r1 0 0 sky130_fd_pr__res_high_po w=1.41 l=27 mult=1

.control
op
let r1_kohm = v(r1)/20u/1000
echo "r_hpo_kohm = $&r1_kohm"
foreach node dn1 dn2 dp1 dp2 r1
  noise v($node) in1 dec 1 1k 100k 1
  setplot previous
  let a = onoise_spectrum[0]*1e9
  let b = onoise_spectrum[2]*1e9
  echo "vn1k_nv_$node = $&a"
  echo "vn100k_nv_$node = $&b"
  destroy all
end
let vth = sqrt(4*1.380649e-23*300.15*6500)*1e9
echo "r_thermal_nv = $&vth"
.endc
.end
