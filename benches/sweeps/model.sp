model: the Verilog-A model's output against temperature, supply and code, and the replica's gm
.control
pre_osdi build/model/calmbias.osdi
.endc
.include benches/fixture.sp
.param code=8

vdd vdd 0 {vdd}
n1 vdd 0 en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat calmbias_fit
xen vdd en pin
xmix0 vdd mix0 pin level={mixbit0}
xmix1 vdd mix1 pin level={mixbit1}
xl1 iout1 l1 line
xl2 iout2 l2 line
xl3 iout3 l3 line
xl4 iout4 l4 line
xl5 imix l5 line
xl6 iptat l6 line
va1 l1 rep 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
va5 l5 ld 0
va6 l6 ld 0
vload ld 0 0.9

* replica diode as in the gm bench: w=89.6 l=12.8, the density of core m1
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=89.6 l=12.8 nf=1 ad=25.984 as=25.984 pd=179.78 ps=179.78 mult=1

.control
* current as the mean of the three outputs at the 0.9 V load, output 1 feeds the replica
foreach supply 1.62 1.8 1.98
  alter vdd dc = $supply
  foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85
    option temp=$celsius
    op
    let current = (i(va2) + i(va3) + i(va4))/3*1e6
    let gm = @m.xrep.msky130_fd_pr__nfet_01v8[gm]*1e6
    echo "sweep $supply $celsius $&current $&gm"
  end
end

* every code where the part is trimmed; reset restores the deck's source values
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  option temp=27
  alter vdd dc = 1.8
  op
  let current = (i(va2) + i(va3) + i(va4))/3*1e6
  echo "code $code $&current"
end
.endc
.end
