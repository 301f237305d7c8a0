model: noise density of each output through its line, at two codes, two temperatures and every mixer code
.control
pre_osdi build/model/calmbias.osdi
.endc
.include tests/cases/model_card.inc
.include benches/fixture.sp
.param code=8

vdd vdd 0 1.8 ac 1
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
va1 l1 ld 0
va2 l2 ld 0
va3 l3 ld 0
va4 l4 ld 0
va5 l5 ld 0
va6 l6 ld 0
vload ld 0 0.9

* each output current read as a voltage, 1 V/A
h1 n1 0 va1 1
h2 n2 0 va2 1
h3 n3 0 va3 1
h4 n4 0 va4 1
h5 n5 0 va5 1
h6 n6 0 va6 1

.control
set num_threads=1
set numdgt=12
foreach code 8 2
  alterparam code=$code
  foreach mix 3 1
    alterparam mix=$mix
    reset
    foreach celsius 25 70
      set temp = $celsius
      foreach branch 1 2 3 4 5 6
        noise v(n$branch) vdd dec 1 1k 100k 1
        setplot previous
        let f1 = frequency[0]
        let f2 = frequency[2]
        let a = onoise_spectrum[0]
        let b = onoise_spectrum[2]
        echo "noise $code $mix $celsius $branch $&f1 $&a"
        echo "noise $code $mix $celsius $branch $&f2 $&b"
        destroy all
      end
    end
  end
end
.endc
.end
