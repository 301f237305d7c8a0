* libcalmbias top: the leaves and their estimated wire loads

* the loop is open between the ota's inverting input (inn) and the pass source (fb)
.subckt calmbias_open vdd vss en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat inn fb
xcore vdd vss vr pb nb ncas pcas core
xstart vdd vss pb nb ncas startup
xota vdd vss vr inn gate pb nb ota
xvtoi vss gate fb iref trim0 trim1 trim2 trim3 vtoi
xbank vdd iref pcas iout1 iout2 iout3 iout4 mirror_bank
xptat vdd vss en enb iptat ptat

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
* the ptat generator sits by its pin; en and enb reach it over about 100 um
cw_en_ptat en vss 10f
cw_enb_ptat enb vss 10f
cw_iptat iptat vss 5f
* the bank is drawn and its extraction carries the outputs up to its edge; the short run on
* to the pins is left out, being under a thousandth of the 20 pF line
.ends calmbias_open

.subckt calmbias vdd vss en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat
x1 vdd vss en trim0 trim1 trim2 trim3 mix0 mix1 iout1 iout2 iout3 iout4 imix iptat fb fb calmbias_open
.ends calmbias
