trim string alone: resistance at every code with fb forced to vr, and its current noise at one code
.include benches/fixture.sp
.param code=0
.param vfb=0.13

vdd vdd 0 {vdd}
* gate on vss holds the pass device off
x1 0 0 fb vdd trim0g trim1g trim2g trim3g enb trim0b trim1b trim2b trim3b vdd vtoi
* en high from the supply through 1 kohm; the pin inverters make enb
xen vdd en pin
xctl vdd 0 en 0 0 enb mix0b mix1b trim0 trim1 trim2 trim3 mix0g mix1g trim0g trim1g trim2g trim3g trim0b trim1b trim2b trim3b control
vfb fbs 0 dc {vfb} ac 1
vm fbs fb 0
hout nout 0 vm 1

.control
op
let i_a = i(vm)
print i_a
noise v(nout) vfb dec 1 1k 100k 1
setplot previous
let in_1k = onoise_spectrum[0]
let in_100k = onoise_spectrum[2]
print in_1k
print in_100k
destroy all

foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $step
  reset
  op
  let r{$step}_ohm = v(fbs)/i(vm)
  print r{$step}_ohm
  destroy all
end
.endc
.end
