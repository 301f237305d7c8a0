package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches curves.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc row_of {csv corner column} {
    foreach line [split $csv \n] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $corner && [lindex $fields 1] eq $column} {
            return $fields
        }
    }
    error "no row $corner $column"
}

set out [makeDirectory curves_run]

# spectra: branch 3 twice branch 1, branch 2 and 4 a tenth
set folder [file join $out spec spectrum tt]
foreach branch {1 2 3 4} scale {1.0 0.1 2.0 0.1} {
    write [file join $folder spectrum$branch.txt] " 1.0e+01 [expr {1e-10 * $scale}]\n 1.0e+03 [expr {1e-11 * $scale}]\n"
}
write [file join $folder command.log] "code = 9\nin_rms_na_1 = 4.5\nin_rms_na_2 = 4.6\nin_rms_na_3 = 4.7\nin_rms_na_4 = 4.8\n"

test curves-1 {densities in pA/rtHz, each branch in its own column} -body {
    row_of [curves::spectrum $out tt] tt 1000
} -result {tt 1000 10 1 20 1}
test curves-2 {frequencies that differ between branches fail} -body {
    set other [file join $out spec spectrum ff_hot]
    foreach branch {1 2 3 4} top {1e3 1e3 2e3 1e3} {
        write [file join $other spectrum$branch.txt] "10 1e-10\n$top 1e-11\n"
    }
    curves::spectrum $out ff_hot
} -returnCodes error -match glob -result {the branches' frequencies differ at ff_hot}
test curves-3 {a missing branch fails} -body {
    file delete [file join $out spec spectrum ff_hot spectrum4.txt]
    curves::spectrum $out ff_hot
} -returnCodes error -match glob -result {missing *spectrum4.txt}
test curves-4 {a garbled density fails} -body {
    write [file join $out spec spectrum ss_rlow spectrum1.txt] "10 1e-10\n1e3 nan\n"
    curves::spectrum $out ss_rlow
} -returnCodes error -match glob -result {not a number*}
test curves-5 {a corner never run fails} -body {
    curves::spectrum $out ff_rhigh
} -returnCodes error -match glob -result {no run of spectrum at ff_rhigh*}
test curves-6 {integrated noise of every branch, in order} -body {
    lrange [split [curves::integrated $out tt] \n] 1 end
} -result {tt,1,4.5 tt,2,4.6 tt,3,4.7 tt,4,4.8}
test curves-7 {a branch without its integral fails} -body {
    write [file join $out spec spectrum ss_cold command.log] "in_rms_na_1 = 4.5\nin_rms_na_2 = 4.6\nin_rms_na_4 = 4.8\n"
    curves::integrated $out ss_cold
} -returnCodes error -match glob -result {*printed no in_rms_na_3}

# loop: a driver of gain -a behind 1 ohm into 1 Mohm, a = 1000/(1 + j f/1 kHz), as the
# two injections of the loop bench would see it
proc injection_files {folder frequencies} {
    set voltage ""
    set current ""
    foreach frequency $frequencies {
        set a [measure::cdiv {1000.0 0.0} [list 1.0 [expr {$frequency / 1e3}]]]
        set tv [list [expr {[lindex $a 0] + 1e-6}] [lindex $a 1]]
        set inn [measure::cdiv {1.0 0.0} [list [expr {1.0 + [lindex $tv 0]}] [lindex $tv 1]]]
        set ti [list [expr {(1.0 + [lindex $a 0]) * 1e6}] [expr {[lindex $a 1] * 1e6}]]
        set ib [measure::cdiv {-1.0 0.0} [list [expr {1.0 + [lindex $ti 0]}] [lindex $ti 1]]]
        append voltage "$frequency [expr {[lindex $inn 0] - 1.0}] [lindex $inn 1] $frequency [lindex $inn 0] [lindex $inn 1]\n"
        append current "$frequency [lindex $ib 0] [lindex $ib 1]\n"
    }
    write [file join $folder voltage.txt] $voltage
    write [file join $folder current.txt] $current
}
injection_files [file join $out spec loop ss_rlow] {10.0 1000.0 1e6}

test curves-8 {loop gain and phase of a known pole} -body {
    set row [row_of [curves::loop $out ss_rlow] ss_rlow 1000]
    list [format %.2f [lindex $row 2]] [format %.1f [lindex $row 3]]
} -result {56.99 -45.0}
test curves-9 {far above the pole the phase is near -90 deg and the gain near 0 dB} -body {
    set row [row_of [curves::loop $out ss_rlow] ss_rlow 1e+06]
    list [expr {abs([lindex $row 2]) < 0.05}] [format %.0f [lindex $row 3]]
} -result {1 -90}
test curves-10 {a missing current injection fails} -body {
    file delete [file join $out spec loop ss_rlow current.txt]
    curves::loop $out ss_rlow
} -returnCodes error -match glob -result {missing *current.txt}

# start-up: outputs step at 2 us, the supply ramps to 1.8 V by 1 us; imix and iptat follow iout1..4
set folder [file join $out spec startup ss_cold]
write [file join $folder outputs.txt] "0 0 0 0 0 0 0 0 0 0 0 0\n2e-6 1e-5 2e-6 2e-5 2e-6 3e-5 2e-6 4e-5 2e-6 7e-5 2e-6 9e-6\n3e-6 2e-5 3e-6 2e-5 3e-6 2e-5 3e-6 2e-5 3e-6 4e-5 3e-6 1e-5\n"
write [file join $folder supply.txt] "0 0\n1e-6 1.8\n3e-6 1.8\n"

test curves-11 {the last point at or before each grid time, in us and uA} -body {
    lrange [split [curves::startup $out ss_cold 1e-6] \n] 1 end
} -result {ss_cold,0,0,0,0,0,0 ss_cold,1,1.8,0,0,0,0 ss_cold,2,1.8,10,20,30,40 ss_cold,3,1.8,20,20,20,20}
test curves-12 {a supply file with two columns of outputs fails} -body {
    write [file join $folder supply.txt] "0 0 0 0\n3e-6 1.8 3e-6 1.8\n"
    curves::startup $out ss_cold 1e-6
} -returnCodes error -match glob -result {*expected six outputs and one supply}
test curves-12b {an outputs file of iout1..4 alone fails} -body {
    write [file join $folder supply.txt] "0 0\n1e-6 1.8\n3e-6 1.8\n"
    write [file join $folder outputs.txt] "0 0 0 0 0 0 0 0\n3e-6 2e-5 3e-6 2e-5 3e-6 2e-5 3e-6 2e-5\n"
    curves::startup $out ss_cold 1e-6
} -returnCodes error -match glob -result {*expected six outputs and one supply}

# compliance and output resistance
set folder [file join $out spec compliance tt]
write [file join $folder compliance.txt] "0 2e-5 0 2.1e-5 0 1.9e-5 0 2e-5\n1 1.99e-5 1 2.09e-5 1 1.89e-5 1 1.98e-5\n"
write [file join $folder command.log] "zout_mohm_1 = 120\nzout_mohm_2 = 130\nzout_mohm_3 = 140\nzout_mohm_4 = 150\n"

test curves-13 {currents in uA against the output voltage} -body {
    row_of [curves::compliance $out tt] tt 1
} -result {tt 1 19.9 20.9 18.9 19.8}
test curves-14 {output resistance of each branch} -body {
    lrange [split [curves::zout $out tt] \n] 1 end
} -result {tt,1,120 tt,2,130 tt,3,140 tt,4,150}
test curves-15 {a compliance file with three outputs fails} -body {
    write [file join $out spec compliance ff_hot compliance.txt] "0 2e-5 0 2e-5 0 2e-5\n1 2e-5 1 2e-5 1 2e-5\n"
    curves::compliance $out ff_hot
} -returnCodes error -match glob -result {*expected four outputs}

# pairs: pair 1-2 with sigma 0.1, pair 3-4 with sigma 1, the others 0
foreach sample {1 2 3} first {0.1 0.3 0.2} last {1.0 -1.0 0.0} {
    set text "pair_pct = $first\npair_13_pct = 0.5\npair_14_pct = 0.5\npair_23_pct = 0.5\npair_24_pct = 0.5\npair_34_pct = $last\n"
    write [file join $out spec mismatch tt_sample_$sample run.log] $text
}

test curves-16 {sigma of every pair over the samples} -body {
    lrange [split [curves::pairs $out tt] \n] 1 end
} -result {tt,1-2,0.1,3 tt,1-3,0,3 tt,1-4,0,3 tt,2-3,0,3 tt,2-4,0,3 tt,3-4,1,3}
test curves-17 {a sample without a pair fails} -body {
    write [file join $out spec mismatch ss_cold_sample_1 run.log] "pair_pct = 0.1\n"
    curves::pairs $out ss_cold
} -returnCodes error -match glob -result {a sample at ss_cold printed no pair_13_pct}

# source of a run from its netlists
test curves-18 {an extracted bank is named, a plain schematic is not} -body {
    set extracted [makeDirectory curves_views_extracted]
    write [file join $extracted netlists core.schematic.spice] "* core\n"
    write [file join $extracted netlists mirror_bank.spice] "* mirror_bank, extracted by Magic\n"
    set plain [makeDirectory curves_views_plain]
    write [file join $plain netlists core.schematic.spice] "* core\n"
    write [file join $plain netlists mirror_bank.schematic.spice] "* mirror_bank\n"
    list [curves::source_of $extracted] [curves::source_of $plain]
} -result {{extracted bank} schematic}

# mixer step: iout1 dips while imix rises
set folder [file join $out spec mix_step tt]
write [file join $folder steps.txt] " 0 2.0e-05 0 1.0e-05 0 0.4\n 1.0e-07 1.99e-05 1.0e-07 2.0e-05 1.0e-07 0.41\n 3.0e-07 2.0e-05 3.0e-07 4.0e-05 3.0e-07 0.4\n"
test curves-19 {iout1 and imix in uA on the grid, the last point at or before each time} -body {
    lrange [split [curves::mix_step $out tt 0.2e-6] \n] 1 end
} -result {tt,0,20,10 tt,0.2,19.9,20}
test curves-20 {a step file without imix fails} -body {
    set other [file join $out spec mix_step ff_hot]
    write [file join $other steps.txt] " 0 2.0e-05 0 0.4\n 1.0e-07 1.99e-05 1.0e-07 0.41\n"
    curves::mix_step $out ff_hot 0.2e-6
} -returnCodes error -result {mix_step at ff_hot: expected iout1, imix and iref}

# ptat: six temperatures at each supply
foreach supply {1.62 1.8 1.98} {
    set text ""
    foreach temp {-40 -15 0 27 50 85} {
        append text "at $temp C: iptat [expr {10.0 * ($temp + 273.15) / 300.15 + ($supply - 1.8)}] uA, vr 125 mV, iout 19 to 20 uA\n"
    }
    write [file join $out spec ptat tt_vdd_$supply run.log] $text
}
test curves-21 {iptat of every temperature and supply, in file order} -body {
    set lines [split [curves::ptat $out tt] \n]
    list [llength $lines] [lindex $lines 4] [lindex $lines 14]
} -result {19 tt,1.62,27,transistors,9.82 tt,1.98,-15,transistors,8.7807}
test curves-22 {a supply with a temperature short fails} -body {
    set other [file join $out spec ptat ss_cold_vdd_1.62]
    write [file join $other run.log] "at -40 C: iptat 8 uA\nat 27 C: iptat 10 uA\n"
    foreach supply {1.8 1.98} {
        write [file join $out spec ptat ss_cold_vdd_$supply run.log] [curves::read_file [file join $out spec ptat tt_vdd_$supply run.log]]
    }
    curves::ptat $out ss_cold
} -returnCodes error -result {ptat at ss_cold, 1.62 V: 2 temperatures}
test curves-23 {a supply never run fails} -body {
    curves::ptat $out ff_hot
} -returnCodes error -match glob -result {no run of ptat at ff_hot_vdd_1.62*}

cleanupTests
