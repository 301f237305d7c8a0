model: noise density of each output through its line
.control
pre_osdi build/model/calmbias.osdi
.endc
.include tests/cases/model_card.inc
.include benches/fixture.sp
.param code=8

vdd vdd 0 1.8 ac 1
n1 vdd 0 trim0 trim1 trim2 trim3 iout1 iout2 iout3 iout4 calmbias_fit
xl1 iout1 l1 line
xl2 iout2 l2 line
xl3 iout3 l3 line
xl4 iout4 l4 line
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
vload ld 0 0.9

* each output current read as a voltage, 1 V/A
h1 n1 0 va1 1
h2 n2 0 va2 1
h3 n3 0 va3 1
h4 n4 0 va4 1

.control
set num_threads=1
set numdgt=12
foreach branch 1 2 3 4
  noise v(n$branch) vdd dec 1 1k 100k 1
  setplot previous
  let f1 = frequency[0]
  let f2 = frequency[2]
  let a = onoise_spectrum[0]
  let b = onoise_spectrum[2]
  echo "noise $branch $&f1 $&a"
  echo "noise $branch $&f2 $&b"
  destroy all
end
.endc
.end
