source [file join [file dirname [info script]] typeout.tcl]

set devices {}

# main units: pfet_01v8, four a branch, the matched devices
foreach branch {ref 1 2 3 4} {
    set drain [expr {$branch eq "ref" ? "nref" : "n$branch"}]
    for {set unit 1} {$unit <= 4} {incr unit} {
        set note "main unit of $branch, as mref_1"
        if {$branch eq "ref" && $unit == 1} {
            set note "main unit W=18 L=4: 288 um2 a branch for 0.7% pair sigma, vov 0.2 V keeps iref >= 0.3 V at 1.62 V"
        }
        lappend devices [list M${branch}_$unit pfet_01v8 18 4 1 [list $drain iref vdd vdd] $note]
    }
}

# cascodes: pfet_01v8_lvt, whose lower threshold leaves pcas above vss at 1.62 V
foreach branch {ref 1 2 3 4} {
    set source [expr {$branch eq "ref" ? "nref" : "n$branch"}]
    set drain [expr {$branch eq "ref" ? "iref" : "iout$branch"}]
    set note [expr {$branch eq "ref" ? "cascode W=20 L=1 lvt: vdsat about 0.15 V, leaves the outputs 0.72 V at 1.62 V" : "cascode of output $branch, as mcref"}]
    lappend devices [list MC$branch pfet_01v8_lvt 20 1 1 [list $drain pcas $source vdd] $note]
}

lappend devices {MB pfet_01v8 2 4 1 {pcas pcas vdd vdd} {bias diode W=2 L=4 at the core's 0.5 uA: vsg about 1.1 V, so the mains see about 0.35 V}}

puts -nonewline [typeout::schematic xschem/mirror_bank.tcl {vdd iref pcas iout1 iout2 iout3 iout4} $devices]
