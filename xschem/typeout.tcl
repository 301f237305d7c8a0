# types out an xschem schematic from a device table: kit symbols with a net label on every pin
namespace eval typeout {
    variable area {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
    # pin offsets from the symbol origin, in the table's terminal order
    variable pins {
        nfet {{20 -30} {-20 0} {20 30} {20 0}}
        pfet {{20 30} {-20 0} {20 -30} {20 0}}
        res_high_po {{0 -30} {0 30} {-20 0}}
        cap_mim_m3_1 {{0 -30} {0 30}}
    }
}

# ports: names in subcircuit order; devices: {name model w l nf {terminals} note}, with
# terminals d g s b for a fet, p m b for a resistor and c0 c1 for a mim capacitor
proc typeout::schematic {script ports devices {columns 4}} {
    variable area
    variable pins
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set y -400
    set index 0
    foreach port $ports {
        lappend lines "C {devices/iopin.sym} -400 $y 0 0 {name=p[incr index] lab=$port}"
        incr y 40
    }
    lappend lines "T {typed out by $script} -400 -480 0 0 0.3 0.3 {}"
    set label 0
    set index 0
    foreach device $devices {
        lassign $device name model width length fingers terminals note
        set x [expr {($index % $columns) * 600}]
        set y [expr {($index / $columns) * 300}]
        incr index
        switch -glob -- $model {
            nfet* - pfet* {
                set kind [string range $model 0 3]
                lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$length W=$width nf=$fingers mult=1\n$area model=$model spiceprefix=X}"
            }
            res_high_po {
                set kind $model
                lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name W=$width L=$length model=$model mult=1 spiceprefix=X}"
            }
            cap_mim_m3_1 {
                set kind $model
                lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name W=$width L=$length MF=1 model=$model spiceprefix=X}"
            }
            default {
                error "no symbol for $model"
            }
        }
        set offsets [dict get $pins $kind]
        if {[llength $offsets] != [llength $terminals]} {
            error "$name: [llength $terminals] terminals for $model"
        }
        foreach offset $offsets net $terminals {
            lassign $offset dx dy
            set flip [expr {$dx < 0 ? 0 : 1}]
            lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr label] lab=$net}"
        }
        if {$note ne ""} {
            lappend lines "T {$note} [expr {$x + 60}] [expr {$y - 10}] 0 0 0.2 0.2 {}"
        }
    }
    return "[join $lines \n]\n"
}
