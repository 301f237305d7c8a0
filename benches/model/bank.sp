mirror bank alone: copy ratios at every mixer code and output noise from a noiseless reference current
.include benches/fixture.sp
* the fixture's trim drivers need a code; nothing here reads them
.param code=0
.param iset=20u
.param vpcas=0.5
.param vnb=0.6

vdd vdd 0 {vdd}
xen vdd en pin
xmix0 vdd mix0 pin level={mixbit0}
xmix1 vdd mix1 pin level={mixbit1}
xcontrol vdd 0 en mix0 mix1 enb mix0b mix1b 0 0 0 0 mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b control
xbank vdd 0 iref pcas nb iout1 iout2 iout3 iout4 imix en mix0g mix0b mix1g mix1b mirror_bank
va0 iref sink 0
iref sink 0 dc {iset} ac 1
vpcas pcas 0 {vpcas}
vnb nb 0 {vnb}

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
h5 n5 0 va5 1

.control
foreach code 0 1 2 3
  alterparam mix = $code
  reset
  op
  let imix_a_{$code} = i(va5)
  print imix_a_{$code}
  noise v(n5) iref dec 1 1k 100k 1
  setplot previous
  let inmix_1k_{$code} = onoise_spectrum[0]
  let inmix_100k_{$code} = onoise_spectrum[2]
  print inmix_1k_{$code}
  print inmix_100k_{$code}
  destroy all
end

* the outputs at code 11, as the row benches run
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
