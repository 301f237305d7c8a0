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
    spill [file join $out netlists mirror_bank.spice] "* mirror_bank, extracted by Magic\n.subckt mirror_bank vdd iref\n"
    record::views $out
} -result {core (schematic), mirror_bank (extracted)}
test record-source-1 {every leaf extracted, the bank alone, or none} -body {
    set leaves [makeDirectory record_source_leaves]
    spill [file join $leaves netlists core.spice] "* core, extracted by Magic\n"
    spill [file join $leaves netlists mirror_bank.spice] "* mirror_bank, extracted by Magic\n"
    set bank [makeDirectory record_source_bank]
    spill [file join $bank netlists core.schematic.spice] "* core\n"
    spill [file join $bank netlists mirror_bank.spice] "* mirror_bank, extracted by Magic\n"
    set none [makeDirectory record_source_none]
    spill [file join $none netlists core.schematic.spice] "* core\n"
    spill [file join $none netlists mirror_bank.schematic.spice] "* mirror_bank\n"
    list [record::source $leaves] [record::source $bank] [record::source $none]
} -result {{extracted leaves} {extracted bank} schematic}
test record-source-2 {another leaf extracted alone beside schematics fails} -body {
    set mixed [makeDirectory record_source_mixed]
    spill [file join $mixed netlists core.spice] "* core, extracted by Magic\n"
    spill [file join $mixed netlists mirror_bank.schematic.spice] "* mirror_bank\n"
    record::source $mixed
} -returnCodes error -match glob -result {a run with some leaves extracted and others not*}
test record-8 {a run with no netlists fails} -body {
    record::views [file join $out spec]
} -returnCodes error -match glob -result {no netlists under*}
test record-7b {a plain netlist of another cell's extraction fails} -body {
    set other [makeDirectory record_other]
    spill [file join $other netlists vtoi.spice] "* core, extracted by Magic\n"
    record::views $other
} -returnCodes error -match glob -result {unknown netlist name*}
test record-9 {a netlist name of another form fails} -body {
    spill [file join $out netlists ota.spice] ""
    record::views $out
} -returnCodes error -match glob -result {unknown netlist name*}

# crossings: one block bench and one row bench at two corners
spill [file join $out block_ota spec block_ota tt_rlow_hot run.log] "gain_db = 85.25\nugf_mhz = 12.5\npm_deg = 71\nout_v = 0.812\n"
spill [file join $out block_ota spec block_ota ff_low_hot run.log] "gain_db = 61\nugf_mhz = 20\n"
spill [file join $out trim spec values.csv] "row,where,value,unit,netlist\ntrim_accuracy,tt_rlow_hot temp=27 vdd=1.62,0.147363,%,schematic\ntrim_accuracy,tt_rlow_hot temp=27 vdd=1.98,5.5,%,schematic\n"
spill [file join $out trim.log] "trim tt_rlow_hot: code=3\nrow trim_accuracy, missed on the schematic: 5.5 % (at most 5)\n"

test record-10 {block figures in their columns, in the corners' order} -body {
    lrange [split [record::block_table $out block_ota {tt_rlow_hot ff_low_hot} {gain_db pm_deg out_v}] \n] 2 end
} -result {{| tt_rlow_hot | 85.2 | 71 | 0.812 |} {| ff_low_hot | 61 | none | none |}}
test record-11 {a block bench with no log at a corner fails} -body {
    record::block_table $out block_ota {tt_rhigh_cold} {gain_db}
} -returnCodes error -match glob -result {no log of block_ota at tt_rhigh_cold*}
test record-12 {values with the verdict, a corner that printed nothing as none} -body {
    split [record::row_table $out trim {tt_rlow_hot ss_rlow_cold}] \n
} -result {{| row | where | value | unit | netlist |} |---|---|---|---|---| {| trim_accuracy | tt_rlow_hot temp=27 vdd=1.62 | 0.147 | % | schematic |} {| trim_accuracy | tt_rlow_hot temp=27 vdd=1.98 | 5.5 | % | schematic |} {| - | ss_rlow_cold | none | - | - |} {} {- row trim_accuracy, missed on the schematic: 5.5 % (at most 5)}}
test record-13 {values of a corner not asked for fail} -body {
    record::row_table $out trim {ss_rlow_cold}
} -returnCodes error -match glob -result {values of trim at a corner not asked for*}
test record-14 {a garbled values line fails} -body {
    spill [file join $out noise spec values.csv] "row,where,value,unit,netlist\nnoise_1k,tt_rlow_hot,12.5,pA/rtHz\n"
    spill [file join $out noise.log] "row noise_1k, met\n"
    record::row_table $out noise {tt_rlow_hot}
} -returnCodes error -match glob -result {garbled values line*}
test record-15 {a value that is not a number fails} -body {
    spill [file join $out noise spec values.csv] "row,where,value,unit,netlist\nnoise_1k,tt_rlow_hot,nan?,pA/rtHz,schematic\n"
    record::row_table $out noise {tt_rlow_hot}
} -returnCodes error -result {not a number: 'nan?'}
test record-16 {another values header fails} -body {
    spill [file join $out gm spec values.csv] "name,value\n"
    record::row_table $out gm {tt_rlow_hot}
} -returnCodes error -match glob -result {unknown values header*}
test record-17 {a run with no verdict line fails} -body {
    spill [file join $out loop spec values.csv] "row,where,value,unit,netlist\nphase_margin,tt_rlow_hot,80,deg,schematic\n"
    spill [file join $out loop.log] "loop tt_rlow_hot: pm_deg=80\n"
    record::row_table $out loop {tt_rlow_hot}
} -returnCodes error -result {signoff judged no row of loop}
test record-18 {a row bench that left no values fails} -body {
    record::row_table $out startup {tt_rlow_hot}
} -returnCodes error -match glob -result {no values of startup*}

removeDirectory record_run
cleanupTests
