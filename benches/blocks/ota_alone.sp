ota alone, schematic or extracted: open-loop dc gain with the pass gate, rz and cf on its output
* ports only, so the deck runs on the extracted netlist too

vdd vdd 0 {vdd}

* core stand-ins for pb and nb
ipb pb 0 dc 15u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt l=12.8 w=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 mult=1
inb vdd nb dc 15u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 l=12.8 w=67.2 nf=1 ad=19.488 as=19.488 pd=134.98 ps=134.98 mult=1

* vr with its source impedance; the loop is closed at dc through lbrk and open for ac
vr vr 0 dc 0.13 ac 1
rsp vr inp 8k
rsn innx inn 8k
lbrk fb innx 1e12
cbrk innx 0 1e6

vi vdd vdda 0
x1 vdda 0 inp inn out pb nb ota

* next stage: rz and cf on out, the pass nfet with its source resistor on fb
xrz out rzc 0 sky130_fd_pr__res_high_po w=1.41 l=9.5 mult=1
xcf rzc 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 mult=1
vpd vdd dpass 0
xpass dpass out fb 0 sky130_fd_pr__nfet_01v8 l=0.25 w=200 nf=20 ad=29 as=31.9 pd=63.8 ps=70.18 mult=1
xrs fb 0 0 sky130_fd_pr__res_high_po w=1.41 l=27 mult=1

.control
op
let supply = v(vdd)
let iq_ua = i(vi)*1e6
let out_v = v(out)
let inside = (v(out) gt 0) and (v(out) lt supply) and (v(fb) gt 0) and (v(fb) lt supply) and (v(pb) gt 0) and (v(pb) lt supply) and (v(nb) gt 0) and (v(nb) lt supply)
let running = inside and (abs(v(fb) - v(vr)) lt 0.01) and (iq_ua gt 5) and (iq_ua lt 100)
if running = 0
  echo "bench: ota not running, out $&out_v fb $&v(fb) iq $&iq_ua uA"
  quit
end
echo "iq_ua = $&iq_ua"
echo "out_v = $&out_v"

ac dec 1 0.01 0.1
let gain = db(v(out)/v(inp))
let gain_db = gain[0]
echo "gain_db = $&gain_db"
.endc
.end
