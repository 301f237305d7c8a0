source [file join [file dirname [info script]] typeout.tcl]

set devices {}

# main units: pfet_01v8, four a branch, the matched devices
foreach branch {ref 1 2 3 4} {
    set drain [expr {$branch eq "ref" ? "nref" : "n$branch"}]
    for {set unit 1} {$unit <= 4} {incr unit} {
        set note "main unit of $branch, as mref_1"
        if {$branch eq "ref" && $unit == 1} {
            set note "main unit W=27.2 L=6.4: 696 um2 a branch for 1/f and 0.45% pair sigma, vov about 0.2 V keeps iref >= 0.3 V at 1.62 V; W stops at 27.2 so that no p-diffusion lies over 15 um from a well tap"
        }
        lappend devices [list M${branch}_$unit pfet_01v8 27.2 6.4 1 [list $drain iref vdd vdd] $note]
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

# mixer units on the reference's gate line: base group always on, group 0 with mix0, group 1 with mix1
foreach {group count} {a 2 0 2 1 4} {
    for {set unit 1} {$unit <= $count} {incr unit} {
        set note "mixer unit of group $group, as mref_1"
        lappend devices [list Mmix${group}_$unit pfet_01v8 27.2 6.4 1 [list nmix$group iref vdd vdd] $note]
    }
}

# mixer cascodes at the outputs' current density; a switched group's gate rides its own line
lappend devices {MCmixa pfet_01v8_lvt 10 1 1 {imix pcasm nmixa vdd} {base cascode W=10 L=1: half of mcref for two units}}
lappend devices {MCmix0 pfet_01v8_lvt 10 1 1 {imix gmix0 nmix0 vdd} {group 0 cascode, as mcmixa; off with its gate at vdd}}
lappend devices {MCmix1 pfet_01v8_lvt 20 1 1 {imix gmix1 nmix1 vdd} {group 1 cascode, as mcref for four units}}

# the mixer's own pcas: mb and the core's mic at twice their length, half the current
lappend devices {MBM pfet_01v8 2 8 1 {pcasm pcasm vdd vdd} {pcasm diode W=2 L=8: mb's width at twice its length, 0.25 uA, so pcasm sits at pcas}}
lappend devices {MIS nfet_01v8 1.4 16 1 {pcasm nb vss vss} {sink W=1.4 L=16 on nb: the core's mic at twice its length, 0.25 uA}}

# each switched group's cascode gate has a diode of its own: on, its sink pulls the line down
# to pcasm's level; off, a 0.25 uA copy pulls it up to vdd. The sink and the pull-up charge the
# mim capacitor, so the line ramps over about 10 us and the units' switching charge reaches iref
# slowly enough to move the outputs by under 1%. The ramp current never passes through pcasm.
foreach bit {0 1} {
    lappend devices [list MD$bit pfet_01v8 2 8 1 [list gmix$bit gmix$bit vdd vdd] "group $bit gate diode, as mbm"]
    lappend devices [list MSK$bit nfet_01v8 1.4 16 1 [list sink$bit nb vss vss] "group $bit sink, as mis"]
    lappend devices [list MTN$bit nfet_01v8 1 0.5 1 [list gmix$bit mix$bit sink$bit vss] "switch to the sink, n half"]
    lappend devices [list MTP$bit pfet_01v8 1 0.5 1 [list sink$bit mix${bit}b gmix$bit vdd] "switch to the sink, p half"]
    lappend devices [list MPS$bit pfet_01v8 1 0.5 1 [list pull$bit mix$bit vdd vdd] "pull-up switch, on while mix$bit is low"]
    lappend devices [list MPC$bit pfet_01v8 2 8 1 [list gmix$bit pcasm pull$bit vdd] "pull-up source W=2 L=8 on pcasm: 0.25 uA"]
    foreach half {a b} {
        lappend devices [list CR$bit$half cap_mim_m3_1 28 26.8 1 [list gmix$bit vdd] "ramp capacitor, one of two 28x26.8 um, 3.0 pF in all: 0.25 uA moves the line 1.1 V in about 13 us. The units hold 2.4 times the gate charge of 18/4, so a line slow enough for the old kick would wake imix in over 25 us; 3.0 pF keeps the kick near 0.7% and the wake near 14 us"]
    }
}

# power-down: iref at vdd, so no output copies the pass device's leakage
lappend devices {MPD pfet_01v8 1 1 1 {iref en vdd vdd} {pull-up of iref while en is low}}

puts -nonewline [typeout::schematic xschem/mirror_bank.tcl {vdd vss iref pcas nb iout1 iout2 iout3 iout4 imix en mix0 mix0b mix1 mix1b} $devices]
