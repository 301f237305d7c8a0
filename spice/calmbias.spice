* libcalmbias top: the leaves and their estimated wire loads

* the loop is open between the ota's inverting input (inn) and the pass source (fb)
.subckt calmbias_open vdd vss en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat inn fb
xctl vdd vss en mix0 mix1 enb mix0b mix1b trim0 trim1 trim2 trim3 mix0g mix1g trim0g trim1g trim2g trim3g
+ trim0b trim1b trim2b trim3b control
xcore vdd vss vr pb nb ncas pcas en enb core
xstart vdd vss pb nb ncas enb startup
xota vdd vss vr inn gate pb nb ota
xvtoi vss gate fb iref trim0g trim1g trim2g trim3g enb trim0b trim1b trim2b trim3b vdd vtoi
xbank vdd vss iref pcas nb iout1 iout2 iout3 iout4 imix en mix0g mix0b mix1g mix1b mirror_bank
* the ptat injectors' supply is a port of its own, so that a bench of the leaf alone can read
* the injection current from its ammeter; here it is vdd
xptat vdd vss en enb iptat vdd ptat

* wire loads: about 0.1 fF/um of metal2 over field plus via stacks
* vr and fb run 150 um from the core and the string to the ota
cw_vr vr vss 20f
cw_fb fb vss 20f
cw_inn inn vss 5f
* bias lines pb, nb, ncas reach the ota and the injector, about 300 um each
cw_pb pb vss 35f
cw_nb nb vss 35f
cw_ncas ncas vss 25f
* gate is short, cf sits beside the pass device
cw_gate gate vss 10f
* iref crosses from the v-to-i block and pcas from the core's sink to the bank, about 400 um
cw_iref iref vss 45f
cw_pcas pcas vss 45f
* enb runs from the pin inverters to the core, start-up, v-to-i and ptat blocks, about 500 um
cw_enb enb vss 55f
* nb runs on from the core to the mixer's sink in the bank, about 150 um
cw_nbm nb vss 15f
* the mixer pins reach the pin buffers, about 100 um each; both phases of each go on to the
* bank, about 300 um, and en's branch into it
cw_mix0 mix0 vss 10f
cw_mix1 mix1 vss 10f
cw_mix0g mix0g vss 35f
cw_mix1g mix1g vss 35f
cw_mix0b mix0b vss 35f
cw_mix1b mix1b vss 35f
cw_en_bank en vss 30f
* the trim pins reach the pin buffers, about 100 um each, and both phases of each bit run on
* to the string's switches and dummies, about 300 um
cw_trim0 trim0 vss 10f
cw_trim1 trim1 vss 10f
cw_trim2 trim2 vss 10f
cw_trim3 trim3 vss 10f
cw_trim0g trim0g vss 35f
cw_trim1g trim1g vss 35f
cw_trim2g trim2g vss 35f
cw_trim3g trim3g vss 35f
cw_trim0b trim0b vss 35f
cw_trim1b trim1b vss 35f
cw_trim2b trim2b vss 35f
cw_trim3b trim3b vss 35f
* the ptat generator sits by its pin; en reaches it over about 100 um
cw_en_ptat en vss 10f
cw_iptat iptat vss 5f
* every leaf is drawn and its extraction carries its own wiring up to its edge; these loads
* stand for the wiring between the leaves. The short run from the bank on to the output
* pins is left out, being under a thousandth of the 20 pF line
.ends calmbias_open

.subckt calmbias vdd vss en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat
x1 vdd vss en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat fb fb calmbias_open
.ends calmbias
