package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches record.tcl]

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a run folder as signoff sim leaves it, with three samples at tt
set out [makeDirectory record_run]
foreach sample {1 2 3} first {0.1 0.3 0.2} other {1.0 -1.0 0.0} {
    set text "Circuit: mismatch\nrunning = 1\npair_pct = $first\n"
    foreach pair {13 14 23 24 34} {
        append text "pair_${pair}_pct = $other\n"
    }
    spill [file join $out spec mismatch tt_sample_$sample run.log] $text
}
spill [file join $out spec ramps ss_cold command.log] "code = 13\nstart_us = 814.3\nsettle_us = 0\ndip_vr_mv = 12.5\nrecover_us = 12.29\ninject_held_na = 2e-13\ninject_na = 3e-13\ni1_ua = 16.8\n"

test record-1 {each pair's sigma over the samples} -body {
    lindex [split [record::mismatch $out tt] \n] end
} -result {| tt | 3 | 0.1 | 1 | 1 | 1 | 1 | 1 |}
test record-2 {a corner with no samples fails} -body {
    record::mismatch $out ss_cold
} -returnCodes error -match glob -result {no samples of mismatch at ss_cold*}
test record-3 {a sample without a pair fails} -body {
    spill [file join $out spec mismatch ff_rhigh_sample_1 run.log] "pair_pct = 0.1\n"
    spill [file join $out spec mismatch ff_rhigh_sample_2 run.log] "pair_pct = 0.2\n"
    record::mismatch $out ff_rhigh
} -returnCodes error -result {a sample at ff_rhigh printed no pair_13_pct}
test record-4 {ramps figures in their columns} -body {
    lindex [split [record::ramps $out ss_cold] \n] end
} -result {| ss_cold | 13 | 814 | 0 | 12.5 | 12.3 | 2e-13 | 3e-13 | 16.8 |}
test record-5 {a corner that did not run fails} -body {
    record::ramps $out ff_rhigh
} -returnCodes error -match glob -result {no log of ramps at ff_rhigh*}
test record-6 {a missing figure fails} -body {
    spill [file join $out spec ramps tt command.log] "code = 9\nstart_us = 800\n"
    record::ramps $out tt
} -returnCodes error -result {ramps at tt printed no settle_us}

test record-7 {the view of each cell from its netlist's name} -body {
    spill [file join $out netlists core.schematic.spice] ""
    spill [file join $out netlists mirror_bank.extracted.spice] ""
    record::views $out
} -result {core (schematic), mirror_bank (extracted)}
test record-8 {a run with no netlists fails} -body {
    record::views [file join $out spec]
} -returnCodes error -match glob -result {no netlists under*}
test record-9 {a netlist name of another form fails} -body {
    spill [file join $out netlists ota.spice] ""
    record::views $out
} -returnCodes error -match glob -result {unknown netlist name*}

removeDirectory record_run
cleanupTests
