mirror bank alone: copy ratios and output noise from a noiseless reference current
.param iset=20u
.param vpcas=0.5
.param vnb=0.7

vdd vdd 0 {vdd}
* en high and mixer code 11, as in every bench of the whole IP
xbank vdd 0 iref pcas nb iout1 iout2 iout3 iout4 imix vdd vdd 0 vdd 0 mirror_bank
va0 iref sink 0
iref sink 0 dc {iset} ac 1
vpcas pcas 0 {vpcas}
vnb nb 0 {vnb}

* 20 pF of line as four sections of 25 ohm and 5 pF
.subckt line pin far
r1 pin a 25
c1 a 0 5p
r2 a b 25
c2 b 0 5p
r3 b c 25
c3 c 0 5p
r4 c far 25
c4 far 0 5p
.ends line
xl1 iout1 l1 line
xl2 iout2 l2 line
xl3 iout3 l3 line
xl4 iout4 l4 line
xl5 imix l5 line
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
va5 l5 ld 0
vload ld 0 0.9

* each output current read as a voltage, 1 V/A
h1 n1 0 va1 1
h2 n2 0 va2 1
h3 n3 0 va3 1
h4 n4 0 va4 1

.control
op
let iref_a = i(va0)
print iref_a
foreach branch 1 2 3 4
  let i{$branch}_a = i(va$branch)
  print i{$branch}_a
end

foreach branch 1 2 3 4
  noise v(n$branch) iref dec 1 1k 100k 1
  setplot previous
  let in_1k_{$branch} = onoise_spectrum[0]
  let in_100k_{$branch} = onoise_spectrum[2]
  print in_1k_{$branch}
  print in_100k_{$branch}
  destroy all
end
.endc
.end
