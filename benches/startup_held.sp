startup held: the injector alone at the nodes that the running ip settled to
.param hold_pb=1.0
.param hold_nb=0.7
.param hold_ncas=1.2
.param hold_enb=0

vdd vdd 0 {vdd}
x1 vdd 0 hpb hnb hncas henb startup
vpb hpb 0 {hold_pb}
vnb hnb 0 {hold_nb}
vncas hncas 0 {hold_ncas}
venb henb 0 {hold_enb}

.control
op
let inject_nb_na = i(vnb)*1e9
let inject_ncas_na = i(vncas)*1e9
print inject_nb_na
print inject_ncas_na
.endc
.end
