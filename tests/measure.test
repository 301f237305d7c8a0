package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

proc near {a b} {expr {abs($a - $b) < 1e-9 * max(1.0, abs($b))}}

# figures
test figures-1 {reads name = number lines, skips prose} -body {
    measure::figures "Circuit: x\nvr_mv = 1.300000e+02\nnote: nothing\ni1_ua = 20.5\n"
} -result {vr_mv 130.0 i1_ua 20.5}
test figures-2 {a garbled figure fails} -body {
    measure::figures "vr_mv = 1.3.0\n"
} -returnCodes error -match glob -result {not a number*}
test figures-3 {nan is no figure} -body {
    measure::figures "in_1k_pa = nan\n"
} -returnCodes error -match glob -result {not a number*}

# running check
test running-1 {core in range runs} -body {
    measure::running 0.13 {20 20.1 19.9 20}
} -result 1
test running-2 {vr too low: dead core} -body {
    measure::running 0.01 {20 20 20 20}
} -result 0
test running-3 {one output above range} -body {
    measure::running 0.13 {20 20 50 20}
} -result 0
test running-4 {one output near zero} -body {
    measure::running 0.13 {0.001 20 20 20}
} -result 0
test running-5 {no currents fails} -body {
    measure::running 0.13 {}
} -returnCodes error -result {no output currents}

# search
proc search_text {currents} {
    set text ""
    set code 0
    foreach current $currents {
        append text "search $code 0.13 $current $current $current $current\n"
        incr code
    }
    return $text
}
set ramp {}
for {set code 0} {$code < 16} {incr code} {
    lappend ramp [expr {14.0 + $code}]
}
test search-1 {sixteen codes read} -body {
    set rows [measure::search_rows [search_text $ramp]]
    list [dict size $rows] [dict get $rows 6]
} -result {16 {0.13 20.0 20.0 20.0 20.0}}
test search-2 {a missing code fails} -body {
    measure::search_rows [search_text [lrange $ramp 0 14]]
} -returnCodes error -result {the search gave 15 of 16 codes}
test search-3 {a garbled line fails} -body {
    measure::search_rows "search 3 0.13 20 20 x 20\n"
} -returnCodes error -match glob -result {not a number*}
test search-4 {a short line fails} -body {
    measure::search_rows "search 3 0.13 20 20\n"
} -returnCodes error -match glob -result {garbled search line*}

# code pick
test pick-1 {known answer on a rising ramp} -body {
    measure::pick_code [measure::search_rows [search_text $ramp]] 20.0
} -result 6
test pick-2 {the same on a falling ramp} -body {
    measure::pick_code [measure::search_rows [search_text [lreverse $ramp]]] 20.0
} -result 9
test pick-3 {nearest wins over the first below} -body {
    set currents [lrepeat 16 10.0]
    lset currents 3 19.0
    lset currents 11 20.4
    measure::pick_code [measure::search_rows [search_text $currents]] 20.0
} -result 11
test pick-4 {nearest wins over the last above} -body {
    set currents [lrepeat 16 10.0]
    lset currents 3 20.4
    lset currents 11 19.0
    measure::pick_code [measure::search_rows [search_text $currents]] 20.0
} -result 3
test pick-5 {codes where the core is dead are passed over} -body {
    set rows [measure::search_rows [search_text $ramp]]
    dict set rows 6 {0.01 20.0 20.0 20.0 20.0}
    measure::pick_code $rows 20.0
} -result 5
test pick-6 {no running code gives -1} -body {
    measure::pick_code [measure::search_rows [search_text [lrepeat 16 0.5]]] 20.0
} -result -1

# worst picks
test worst-1 {largest magnitude, larger value first} -body {
    measure::worst_abs {3.0 -1.0 2.0}
} -result 3.0
test worst-2 {largest magnitude, larger value last} -body {
    measure::worst_abs {1.0 2.0 -3.0}
} -result 3.0
test worst-3 {nothing to pick fails} -body {
    measure::worst_abs {}
} -returnCodes error -result {worst of nothing}
test worst-4 {error in percent: 10% low and 5% high} -body {
    measure::worst_error_pct {18.0 21.0} 20.0
} -result 10.0
test worst-5 {error in percent, other order} -body {
    measure::worst_error_pct {21.0 18.0} 20.0
} -result 10.0

# pass current and transfer error from the string's resistance
test transfer-1 {6.25 kohm at 125 mV passes 20 uA, and vr at 120 mV sets 19.2 uA} -body {
    set result [measure::transfer 0.120 0.125 6250.0 {19.392 19.104}]
    list [format %.4f [dict get $result ipass_ua]] [format %.4f [dict get $result ideal_ua]] \
        [format %.4f [dict get $result transfer_err_pct]]
} -result {20.0000 19.2000 1.0000}
test transfer-2 {the worst output wins in either order} -body {
    set first [dict get [measure::transfer 0.120 0.125 6250.0 {19.2 19.584}] transfer_err_pct]
    set second [dict get [measure::transfer 0.120 0.125 6250.0 {19.584 19.2}] transfer_err_pct]
    list [format %.4f $first] [format %.4f $second]
} -result {2.0000 2.0000}
test transfer-3 {half the resistance doubles the ideal current} -body {
    format %.4f [dict get [measure::transfer 0.120 0.125 3125.0 {38.4}] ideal_ua]
} -result 38.4000
test transfer-4 {vr and v(fb) are not swapped: vr sets the ideal current} -body {
    format %.4f [dict get [measure::transfer 0.100 0.125 6250.0 {16.0}] ideal_ua]
} -result 16.0000
test transfer-5 {a zero resistance fails} -body {
    measure::transfer 0.120 0.125 0 {19.2}
} -returnCodes error -match glob -result {transfer needs positive*}
test transfer-6 {a garbled resistance fails} -body {
    measure::transfer 0.120 0.125 6.2k {19.2}
} -returnCodes error -result {not a number: '6.2k'}
test transfer-7 {no currents fails} -body {
    measure::transfer 0.120 0.125 6250.0 {}
} -returnCodes error -result {no output currents}

# injection from the held start-up leaf
test injection-1 {both ports add in magnitude} -body {
    format %.3f [measure::injection [dict create inject_nb_na -2.5 inject_ncas_na 0.5]]
} -result 3.000
test injection-2 {a missing port fails} -body {
    measure::injection [dict create inject_nb_na 1.0]
} -returnCodes error -result {held start-up run printed no inject_ncas_na}

# budget ranking
test budget-1 {reads the budget's order} -body {
    measure::budget_ranking "# Noise\ntext\n\nranking: core > mirrors > ota > string\n"
} -result {core mirrors ota string}
test budget-2 {no ranking line fails} -body {
    measure::budget_ranking "# Noise\nnothing here\n"
} -returnCodes error -result {no ranking line}
test budget-3 {a garbled ranking fails} -body {
    measure::budget_ranking "ranking: core >> ota\n"
} -returnCodes error -match glob -result {garbled ranking line*}
test budget-4 {a repeated block fails} -body {
    measure::budget_ranking "ranking: core > core\n"
} -returnCodes error -match glob -result {garbled ranking line*}

# contributions
set report {frequency = 1.0000000000e+03
inoise_spectrum = 1.0e-03
onoise.m.xdut.x1.xcore.xm1.msky130_fd_pr__nfet_01v8 = 3.0e-12
onoise.m.xdut.x1.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf = 2.9e-12
onoise.m.xdut.x1.xcore.xm1.msky130_fd_pr__nfet_01v8.id = 0.8e-12
onoise.m.xdut.x1.xstart.xm2.msky130_fd_pr__pfet_01v8 = 4.0e-12
onoise.m.xdut.x1.xota.xm5.msky130_fd_pr__pfet_01v8_lvt = 2.0e-12
onoise.m.xdut.x1.xota.xm5.msky130_fd_pr__pfet_01v8_lvt.rbpb = 1.0e-15
onoise_r.xdut.x1.xvtoi.xr1.rsky130_fd_pr__res_high_po = 1.0e-12
onoise_r.xdut.x1.xvtoi.xr1.rsky130_fd_pr__res_high_po_thermal = 1.0e-12
onoise.m.xdut.x1.xbank.xm1_1.msky130_fd_pr__pfet_01v8 = 6.0e-12
onoise.m.xdut.x1.xbank.xm1_2.msky130_fd_pr__pfet_01v8 = 8.0e-12
onoise.m.xdut.x1.xbank.xm1_2.msky130_fd_pr__pfet_01v8.igs = 0.0e+00
onoise.m.xdut.x1.xvtoi.xm2.msky130_fd_pr__nfet_01v8.id = -nan
onoise.r.xl1.r1 = 1.0e-9
onoise_spectrum = 1.2e-11
}
test contrib-1 {devices add in power within a block} -body {
    set sums [measure::contributions $report]
    list [near [dict get $sums core] 5.0e-12] [near [dict get $sums mirrors] 10.0e-12] \
        [near [dict get $sums ota] 2.0e-12] [near [dict get $sums string] 1.0e-12]
} -result {1 1 1 1}
test contrib-2 {the ranking falls from the largest} -body {
    measure::ranking [measure::contributions $report]
} -result {mirrors core ota string}
test contrib-3 {match only in the budget's order} -body {
    set sums [measure::contributions $report]
    list [measure::ranking_match {mirrors core ota string} $sums] \
        [measure::ranking_match {core mirrors ota string} $sums]
} -result {1 0}
test contrib-4 {ranking with the two largest swapped} -body {
    measure::ranking {core 2.0 ota 1.0 string 0.5 mirrors 3.0}
} -result {mirrors core ota string}
test contrib-5 {ranking, other order} -body {
    measure::ranking {core 3.0 ota 1.0 string 0.5 mirrors 2.0}
} -result {core mirrors ota string}
test contrib-6 {a report with no source of the ip fails} -body {
    measure::contributions "onoise_spectrum = 1e-12\nonoise_r.xl1.r1 = 1e-9\n"
} -returnCodes error -result {no noise source of the IP in the report}
test contrib-7 {a garbled density fails} -body {
    measure::contributions "onoise_m.xdut.x1.xcore.xm1.m = abc\n"
} -returnCodes error -match glob -result {not a number*}

# settling
proc step_wave {values} {
    set text ""
    set time 0.0
    foreach value $values {
        append text "$time $value $time [expr {2.0 * $value}]\n"
        set time [expr {$time + 1e-6}]
    }
    return $text
}
test wave-1 {two columns read with their time} -body {
    lassign [lindex [measure::waveform [step_wave {0 1 2}]] 2] time first second
    list [near $time 2e-6] $first $second
} -result {1 2.0 4.0}
test wave-2 {a garbled line fails} -body {
    measure::waveform "0 1 0 2\n1e-6 x 1e-6 2\n"
} -returnCodes error -match glob -result {not a number*}
test wave-3 {an odd column count fails} -body {
    measure::waveform "0 1 0\n1e-6 1 1e-6\n"
} -returnCodes error -match glob -result {garbled waveform line*}
test wave-4 {an empty waveform fails} -body {
    measure::waveform ""
} -returnCodes error -result {waveform has 0 points}
test settle-1 {rising step settles at the first point within 1%} -body {
    set rows [measure::waveform [step_wave {0 0.5 0.9 0.995 1 1 1 1}]]
    near [measure::settle_time $rows 1e-6 0.01] 2e-6
} -result 1
test settle-2 {a late excursion counts, not the first entry} -body {
    set rows [measure::waveform [step_wave {0 1 1 1.05 1 1 1 1}]]
    near [measure::settle_time $rows 1e-6 0.01] 3e-6
} -result 1
test settle-3 {a falling step settles alike} -body {
    set rows [measure::waveform [step_wave {2 1.5 1.1 1.005 1 1 1 1}]]
    near [measure::settle_time $rows 1e-6 0.01] 2e-6
} -result 1
test settle-4 {settled before the start gives zero} -body {
    set rows [measure::waveform [step_wave {1 1 1 1}]]
    measure::settle_time $rows 1e-6 0.01
} -result 0.0

# wake after en rises: start 2 us, the first output within 1% from 6 us, the second from 9 us
proc wake_wave {} {
    set text ""
    foreach time {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6 10e-6} \
            first {20 20 0 10 18 19.7 19.9 20 20 20 20} \
            second {20 20 0 5 10 15 18 19 19.7 20 20} {
        append text "$time [expr {$first * 1e-6}] $time [expr {$second * 1e-6}]\n"
    }
    return [measure::waveform $text]
}
test wake-1 {the slower output decides} -body {
    near [measure::wake_time [wake_wave] 2e-6 0.01 1e-6] 7e-6
} -result 1
test wake-2 {the same with the columns swapped} -body {
    set swapped [lmap row [wake_wave] {list [lindex $row 0] [lindex $row 2] [lindex $row 1]}]
    near [measure::wake_time $swapped 2e-6 0.01 1e-6] 7e-6
} -result 1
test wake-3 {1.5% off counts as outside at 1%} -body {
    set first [lmap row [wake_wave] {lrange $row 0 1}]
    near [measure::wake_time $first 2e-6 0.01 1e-6] 4e-6
} -result 1
test wake-4 {the same column at 2% settles a point earlier} -body {
    set first [lmap row [wake_wave] {lrange $row 0 1}]
    near [measure::wake_time $first 2e-6 0.02 1e-6] 3e-6
} -result 1
test wake-5 {outputs of either sign are judged by magnitude} -body {
    set negative [lmap row [wake_wave] {list [lindex $row 0] [expr {-[lindex $row 1]}] [expr {-[lindex $row 2]}]}]
    near [measure::wake_time $negative 2e-6 0.01 1e-6] 7e-6
} -result 1
test wake-6 {the points before start do not count} -body {
    set late [lmap row [wake_wave] {list [lindex $row 0] [lindex $row 1]}]
    near [measure::wake_time $late 5e-6 0.01 1e-6] 1e-6
} -result 1
test wake-7 {an output that ends dead gives -1} -body {
    set dead [lmap row [wake_wave] {list {*}$row 2e-17}]
    measure::wake_time $dead 2e-6 0.01 1e-6
} -result -1
test wake-8 {no output column fails} -body {
    measure::wake_time {{0.0} {1e-6}} 0 0.01 1e-6
} -returnCodes error -result {no output columns}
test wake-9 {a start after the last point fails} -body {
    measure::wake_time [wake_wave] 11e-6 0.01 1e-6
} -returnCodes error -match glob -result {window * holds 0 points}

# windows and reach
proc ramp_wave {} {
    set text ""
    foreach time {0 1e-6 2e-6 3e-6 4e-6 5e-6} first {0 1 2 4 4 4} second {0 2 6 8 8 8} {
        append text "$time $first $time $second\n"
    }
    return [measure::waveform $text]
}
test window-1 {keeps the points inside, ends included} -body {
    lmap row [measure::window [ramp_wave] 1e-6 3e-6] {lindex $row 1}
} -result {1.0 2.0 4.0}
test window-2 {a window with one point fails} -body {
    measure::window [ramp_wave] 4.5e-6 4.9e-6
} -returnCodes error -match glob -result {window * holds 0 points}
test at-1 {the point at or just before a time} -body {
    lrange [measure::at_time [ramp_wave] 2.5e-6] 1 end
} -result {2.0 6.0}
test at-2 {a time before the first point fails} -body {
    measure::at_time [ramp_wave] -1e-6
} -returnCodes error -match glob -result {no point at or before*}
test reach-1 {every column must reach: the slower one decides} -body {
    near [measure::first_reach [ramp_wave] {4 8} 0.5] 2e-6
} -result 1
test reach-2 {the same with the columns swapped} -body {
    set swapped [lmap row [ramp_wave] {list [lindex $row 0] [lindex $row 2] [lindex $row 1]}]
    near [measure::first_reach $swapped {8 4} 0.5] 2e-6
} -result 1
test reach-3 {a falling column is judged by magnitude} -body {
    set negative [lmap row [ramp_wave] {list [lindex $row 0] [expr {-[lindex $row 1]}]}]
    near [measure::first_reach $negative {-4} 0.9] 3e-6
} -result 1
test reach-4 {never reached fails} -body {
    measure::first_reach [ramp_wave] {8 8} 0.9
} -returnCodes error -match glob -result {never reached*}
test reach-5 {a missing reference fails} -body {
    measure::first_reach [ramp_wave] {4} 0.5
} -returnCodes error -result {column count differs from the references}

# sigma
test sigma-1 {sample sigma of a known set} -body {
    near [measure::sigma {2 4 4 4 5 5 7 9}] [expr {sqrt(32.0 / 7)}]
} -result 1
test sigma-2 {a sign flip of every value keeps sigma, a scale of 2 doubles it} -body {
    list [near [measure::sigma {-2 -4 -9}] [measure::sigma {2 4 9}]] \
        [near [measure::sigma {4 8 18}] [expr {2 * [measure::sigma {2 4 9}]}]]
} -result {1 1}
test sigma-3 {one value has no sigma} -body {
    measure::sigma {1.0}
} -returnCodes error -result {sigma of 1 values}
test sigma-4 {a garbled value fails} -body {
    measure::sigma {1.0 x 2.0}
} -returnCodes error -match glob -result {not a number*}

# double injection
proc spectrum_text {rows} {
    set text ""
    foreach row $rows {
        set frequency [lindex $row 0]
        foreach {real imaginary} [lrange $row 1 end] {
            append text "$frequency $real $imaginary "
        }
        append text \n
    }
    return $text
}

# a driver of open-circuit gain -a behind zs into a load zl: t = a·zl/(zs + zl),
# tv = a + zs/zl and ti = (1 + a)·zl/zs, written as the bench's two runs would see them
proc injections {frequencies gain source load} {
    set voltage {}
    set current {}
    foreach frequency $frequencies {
        set a [{*}$gain $frequency]
        set zs [{*}$source $frequency]
        set zl [{*}$load $frequency]
        lassign [measure::cdiv $zs $zl] ratio_re ratio_im
        set tv [list [expr {[lindex $a 0] + $ratio_re}] [expr {[lindex $a 1] + $ratio_im}]]
        set inn [measure::cdiv {1.0 0.0} [list [expr {1.0 + [lindex $tv 0]}] [lindex $tv 1]]]
        set fb [list [expr {[lindex $inn 0] - 1.0}] [lindex $inn 1]]
        lappend voltage [list $frequency {*}$fb {*}$inn]
        set ti [measure::cmul [list [expr {1.0 + [lindex $a 0]}] [lindex $a 1]] [measure::cdiv $zl $zs]]
        set ib [measure::cdiv {-1.0 0.0} [list [expr {1.0 + [lindex $ti 0]}] [lindex $ti 1]]]
        lappend current [list $frequency {*}$ib]
    }
    list [measure::spectra [spectrum_text $voltage] 2] [measure::spectra [spectrum_text $current] 1]
}

proc decades {from to {points 40}} {
    set frequencies {}
    for {set index [expr {$from * $points}]} {$index <= $to * $points} {incr index} {
        lappend frequencies [expr {10.0 ** ($index / double($points))}]
    }
    return $frequencies
}

# single pole: a0 = 1000 at 1 kHz, so ugf 1 MHz and pm 90 deg
proc one_pole {frequency} {
    measure::cdiv {1000.0 0.0} [list 1.0 [expr {$frequency / 1e3}]]
}
# three equal poles at 1 MHz, a0 = 4: -180 deg at sqrt(3) MHz where the gain is 4/8
proc three_poles {frequency} {
    set pole [list 1.0 [expr {$frequency / 1e6}]]
    measure::cdiv {4.0 0.0} [measure::cmul $pole [measure::cmul $pole $pole]]
}
proc resistor {value frequency} {
    list $value 0.0
}
# a resistor in parallel with a capacitor
proc shunt {resistance capacitance frequency} {
    measure::cdiv [list $resistance 0.0] [list 1.0 [expr {2 * acos(-1) * $frequency * $resistance * $capacitance}]]
}

test spectra-1 {vectors of a wrdata ac file, frequency kept once} -body {
    measure::spectra "1e3 1 2 1e3 3 4\n2e3 5 6 2e3 7 8\n" 2
} -result {{1000.0 1.0 2.0 3.0 4.0} {2000.0 5.0 6.0 7.0 8.0}}
test spectra-2 {a missing column fails} -body {
    measure::spectra "1e3 1 2 1e3 3\n2e3 5 6 2e3 7 8\n" 2
} -returnCodes error -match glob -result {garbled spectrum line*}
test spectra-3 {a garbled value fails} -body {
    measure::spectra "1e3 1 2\n2e3 nan 6\n" 1
} -returnCodes error -match glob -result {not a number*}
test spectra-4 {frequencies that differ on one line fail} -body {
    measure::spectra "1e3 1 2 1e3 3 4\n2e3 5 6 3e3 7 8\n" 2
} -returnCodes error -match glob -result {frequencies differ*}
test spectra-5 {a falling frequency fails} -body {
    measure::spectra "2e3 1 2\n1e3 5 6\n" 1
} -returnCodes error -match glob -result {frequency does not rise*}
test spectra-6 {an empty file fails} -body {
    measure::spectra "" 1
} -returnCodes error -result {spectrum has 0 points}

test complex-1 {product and quotient} -body {
    list [measure::cmul {1 2} {3 -1}] [measure::cdiv {5.0 5.0} {3.0 -1.0}]
} -result {{5 5} {1.0 2.0}}
test complex-2 {division by zero fails} -body {
    measure::cdiv {1.0 0.0} {0.0 0.0}
} -returnCodes error -result {division by zero}

test inject-1 {middlebrook recovers t when neither side is ideal} -body {
    lassign [injections {1e3 1e6 1e8} {resistor 100.0} {resistor 1e3} {shunt 1e4 1e-12}] voltage current
    set results {}
    foreach row [measure::loop_gain $voltage $current] frequency {1e3 1e6 1e8} {
        set zl [shunt 1e4 1e-12 $frequency]
        set t [measure::cdiv [measure::cmul {100.0 0.0} $zl] [list [expr {1e3 + [lindex $zl 0]}] [lindex $zl 1]]]
        lappend results [near [lindex $row 1] [lindex $t 0]] [near [lindex $row 2] [lindex $t 1]]
    }
    set results
} -result {1 1 1 1 1 1}
test inject-2 {the voltage run alone is far off there, so the current run counts} -body {
    lassign [injections {1e7 1e8} {resistor 100.0} {resistor 1e4} {shunt 1e4 1e-12}] voltage current
    lassign [lindex $voltage end] frequency fb_re fb_im inn_re inn_im
    set tv [measure::cdiv [list [expr {-$fb_re}] [expr {-$fb_im}]] [list $inn_re $inn_im]]
    set t [lrange [lindex [measure::loop_gain $voltage $current] end] 1 2]
    set error [expr {hypot([lindex $tv 0] - [lindex $t 0], [lindex $tv 1] - [lindex $t 1])}]
    expr {$error > 2 * hypot([lindex $t 0], [lindex $t 1])}
} -result 1
test inject-3 {runs of different length fail} -body {
    lassign [injections [decades 3 5] {resistor 100.0} {resistor 1e3} {shunt 1e4 1e-12}] voltage current
    measure::loop_gain $voltage [lrange $current 1 end]
} -returnCodes error -match glob -result {the two injections have * points}
test inject-4 {runs at different frequencies fail} -body {
    lassign [injections {1e3 1e4} {resistor 100.0} {resistor 1e3} {shunt 1e4 1e-12}] voltage
    lassign [injections {1e3 2e4} {resistor 100.0} {resistor 1e3} {shunt 1e4 1e-12}] - current
    measure::loop_gain $voltage $current
} -returnCodes error -match glob -result {the two injections differ in frequency*}

proc figures_of {gain} {
    lassign [injections [decades 0 9] $gain {resistor 1.0} {resistor 1e12}] voltage current
    measure::loop_figures [measure::loop_gain $voltage $current]
}
test loop-1 {single pole: dc gain, ugf, pm, 20 dB at 10x ugf, no -180 deg crossing} -body {
    set figures [figures_of one_pole]
    list [format %.3f [dict get $figures dc_gain_db]] [format %.3f [dict get $figures ugf_mhz]] \
        [format %.1f [dict get $figures pm_deg]] [format %.2f [dict get $figures atten_10x_db]] \
        [dict get $figures crossings_180] [dict exists $figures gain_margin_db]
} -result {60.000 1.000 90.1 20.00 0 0}
test loop-2 {three poles: gain margin 6 dB at sqrt(3) MHz, pm from the crossover} -body {
    set figures [figures_of three_poles]
    set crossover [expr {sqrt(4.0 ** (2.0 / 3) - 1)}]
    set pm [expr {180.0 - 3 * atan($crossover) * 180 / acos(-1)}]
    list [expr {abs([dict get $figures gain_margin_db] - 20 * log10(2)) < 0.02}] [dict get $figures crossings_180] \
        [expr {abs([dict get $figures ugf_mhz] - $crossover) < 0.002}] \
        [expr {abs([dict get $figures pm_deg] - $pm) < 0.2}] [format %.3f [dict get $figures dc_gain_db]]
} -result {1 1 1 1 12.041}
test loop-3 {positive feedback at the lowest frequency fails} -body {
    measure::loop_figures {{1.0 -10.0 0.0} {10.0 -1.0 -1.0}}
} -returnCodes error -match glob -result {loop gain is not negative feedback*}

# bode tables drawn as straight lines in log f through breakpoints {f db deg}, 40 points a decade
proc drawn {breakpoints} {
    set gain {}
    foreach frequency [decades 0 9] {
        set position [expr {log10($frequency)}]
        for {set index 0} {$index < [llength $breakpoints] - 1} {incr index} {
            lassign [lindex $breakpoints $index] f0 db0 deg0
            lassign [lindex $breakpoints $index+1] f1 db1 deg1
            if {$position <= log10($f1) + 1e-12} {
                break
            }
        }
        set share [expr {($position - log10($f0)) / (log10($f1) - log10($f0))}]
        set db [expr {$db0 + $share * ($db1 - $db0)}]
        set deg [expr {$deg0 + $share * ($deg1 - $deg0)}]
        set magnitude [expr {10.0 ** ($db / 20.0)}]
        set radians [expr {$deg * acos(-1) / 180.0}]
        lappend gain [list $frequency [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    return $gain
}
# the gain falls through 0 dB at 1 MHz, the phase passes -180 deg at 10^7.5 and back at
# 10^8.5 Hz, and the gain climbs past 0 dB again above the second crossing
set climb {{1 60 0} {1e3 60 -45} {1e6 0 -90} {1e7 -20 -170} {1e8 -20 -190} {1e9 10 -170}}
test loop-4 {every -180 deg crossing counts: the later, worse one wins} -body {
    set figures [measure::loop_figures [drawn $climb]]
    list [dict get $figures crossings_180] [format %.3f [dict get $figures gain_margin_db]]
} -result {2 5.000}
test loop-5 {the same with the worse crossing first} -body {
    set early {{1 60 0} {1e3 60 -45} {1e6 0 -90} {1e7 -4 -170} {1e8 -4 -190} {1e9 -24 -170}}
    set figures [measure::loop_figures [drawn $early]]
    list [dict get $figures crossings_180] [format %.3f [dict get $figures gain_margin_db]]
} -result {2 4.000}
test loop-6 {a -180 deg crossing above 0 dB gives a negative margin} -body {
    set above {{1 60 0} {1e3 60 -45} {1e6 0 -90} {1e7 -10 -170} {1e8 20 -190} {1e9 -30 -200}}
    set figures [measure::loop_figures [drawn $above]]
    format %.3f [dict get $figures gain_margin_db]
} -result -5.000
test loop-7 {ugf is the last 0 dB crossing and pm the worst over all of them} -body {
    set figures [measure::loop_figures [drawn $climb]]
    list [format %.3f [dict get $figures pm_deg]] [format %.2f [dict get $figures ugf_mhz]]
} -result {3.333 464.16}
test loop-8 {pm in the other order: the first crossing is the worse} -body {
    set late {{1 60 0} {1e3 60 -45} {1e5 20 -160} {1e7 -20 -170} {1e8 10 -120} {1e9 -10 -160}}
    set figures [measure::loop_figures [drawn $late]]
    list [format %.3f [dict get $figures pm_deg]] [format %.2f [dict get $figures ugf_mhz]]
} -result {15.000 316.23}
test loop-9 {no 0 dB crossing leaves ugf, pm and the attenuation out} -body {
    set figures [measure::loop_figures [drawn {{1 -10 0} {1e9 -40 -90}}]]
    lsort [dict keys $figures]
} -result {crossings_180 dc_gain_db}
test loop-10 {a zero gain fails} -body {
    measure::loop_figures {{1.0 10.0 0.0} {10.0 0.0 0.0}}
} -returnCodes error -match glob -result {loop gain is zero*}

# wrong-way excursions at code changes: a rise at 2 us and a fall at 6 us, points each 1 us
proc live_wave {args} {
    set text ""
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6 10e-6}
    foreach time $times index [lsearch -all $times *] {
        set line ""
        foreach column $args {
            append line "$time [expr {[lindex $column $index] * 1e-6}] "
        }
        append text "[string trim $line]\n"
    }
    return [measure::waveform $text]
}
set live_first {10 10 10 9.7 11 12 12 12.4 11.5 11 11}
set live_second {10 10 10 9.9 11 12 12 12.1 11.5 11 11}
test live-1 {a rise judged by its dip, a fall by its bump} -body {
    lmap value [measure::wrong_way [live_wave $live_first] {2e-6 6e-6}] {near $value 0.4e-6}
} -result {0 1}
test live-2 {the same: the dip at the rise is 0.3 uA} -body {
    near [lindex [measure::wrong_way [live_wave $live_first] {2e-6 6e-6}] 0] 0.3e-6
} -result 1
test live-3 {the worse column wins in either order} -body {
    set one [measure::wrong_way [live_wave $live_first $live_second] {2e-6 6e-6}]
    set two [measure::wrong_way [live_wave $live_second $live_first] {2e-6 6e-6}]
    list [near [lindex $one 0] 0.3e-6] [near [lindex $one 1] 0.4e-6] [expr {$one eq $two}]
} -result {1 1 1}
test live-4 {overshoot past a rise and undershoot past a fall are the right way} -body {
    measure::wrong_way [live_wave {10 10 10 12.5 12 12 12 11 10.5 11 11}] {2e-6 6e-6}
} -result {0.0 0.0}
test live-5 {a change that ends where it began counts a dip and a bump alike} -body {
    set dip [measure::wrong_way [live_wave {10 10 10 10 10 10 10 8 10 10 10}] {2e-6 6e-6}]
    set bump [measure::wrong_way [live_wave {10 10 10 10 10 10 10 11.5 10 10 10}] {2e-6 6e-6}]
    list [near [lindex $dip 1] 2e-6] [near [lindex $bump 1] 1.5e-6]
} -result {1 1}
test live-6 {currents far smaller than the times: the last span still runs to the end} -body {
    set rows [lmap row [live_wave $live_first] {list [lindex $row 0] [expr {[lindex $row 1] * 1e-3}]}]
    lmap value [measure::wrong_way $rows {2e-6 6e-6}] expected {0.3e-9 0.4e-9} {expr {abs($value - $expected) < 1e-15}}
} -result {1 1}
test live-7 {no code changes fail} -body {
    measure::wrong_way [live_wave $live_first] {}
} -returnCodes error -result {no code changes}
test live-8 {a change after the last point fails} -body {
    measure::wrong_way [live_wave $live_first] {2e-6 11e-6}
} -returnCodes error -match glob -result {window * holds 0 points}
test live-9 {changes out of order fail} -body {
    measure::wrong_way [live_wave $live_first] {6e-6 2e-6}
} -returnCodes error -match glob -result {code changes out of order*}
test live-10 {a missing waveform fails} -body {
    measure::wrong_way [measure::waveform ""] {2e-6}
} -returnCodes error -match glob -result {waveform has 0 points}
test live-11 {a garbled value fails} -body {
    measure::waveform "0 0 0 1e-5\n1e-6 1e-6 1e-6 x\n"
} -returnCodes error -match glob -result {not a number*}
test live-12 {a line missing a column fails} -body {
    measure::waveform "0 0 0 1e-5\n1e-6 1e-6 1e-6\n"
} -returnCodes error -match glob -result {garbled waveform line*}
test live-13 {rows of unequal width fail} -body {
    measure::wrong_way {{0 1e-5} {1e-6 1e-5 2e-5} {2e-6 1e-5}} {1e-6}
} -returnCodes error -match glob -result {rows of*}
test live-14 {a time column alone fails} -body {
    measure::wrong_way {{0} {1e-6}} {0}
} -returnCodes error -result {no output columns}

cleanupTests
