package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches modelfit.tcl]

proc near {a b {tolerance 1e-9}} {expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}}
proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
proc all_near {values expected {tolerance 1e-9}} {
    foreach a $values b $expected {
        if {![near $a $b $tolerance]} {
            return "$values against $expected"
        }
    }
    return ok
}

# block logs
test figures-1 {a core log gives its named figures} -body {
    set figures [modelfit::figures [case modelfit_core.txt] {vr_v pcas_v vn_1k vn_100k}]
    list [dict keys $figures] [near [dict get $figures vr_v] 0.15640026919] \
        [near [dict get $figures vn_1k] 6.6204557854e-08]
} -result {{vr_v pcas_v vn_1k vn_100k} 1 1}
test figures-2 {a figure the log lacks fails} -body {
    set text [regsub -line {^vn_100k = .*$} [case modelfit_core.txt] {}]
    modelfit::figures $text {vr_v vn_1k vn_100k}
} -returnCodes error -result {no figure vn_100k}
test figures-3 {a garbled figure fails} -body {
    modelfit::figures [case modelfit_core_garbled.txt] {vr_v vn_1k}
} -returnCodes error -match glob -result {not a number*}
test figures-4 {a figure left empty by a failed let fails} -body {
    modelfit::figures "vr_v = 0.13\nvn_1k = \n" {vr_v vn_1k}
} -returnCodes error -result {no figure vn_1k}
test figures-5 {an empty log fails} -body {
    modelfit::figures "" {vr_v}
} -returnCodes error -result {no figure vr_v}

# corner header
test header-1 {temperature of the header} -body {
    modelfit::header_temp [case modelfit_header.spice]
} -result 85.0
test header-2 {a header without .temp fails} -body {
    modelfit::header_temp [regsub -line {^\.temp .*$} [case modelfit_header.spice] {}]
} -returnCodes error -result {the header has 0 .temp lines}
test header-3 {two .temp lines fail} -body {
    modelfit::header_temp "[case modelfit_header.spice].temp 27\n"
} -returnCodes error -result {the header has 2 .temp lines}
test header-4 {a garbled .temp fails} -body {
    modelfit::header_temp ".temp hot\n.param vdd=1.8\n"
} -returnCodes error -match glob -result {not a number*}
test header-5 {the header moved to -40 C keeps every other line} -body {
    set header [case modelfit_header.spice]
    set cold [modelfit::at_temp $header -40]
    list [modelfit::header_temp $cold] [string equal [regsub -line {^\.temp .*$} $cold {}] \
        [regsub -line {^\.temp .*$} $header {}]]
} -result {-40.0 1}
test header-6 {moving a header without .temp fails} -body {
    modelfit::at_temp ".param vdd=1.8\n" 27
} -returnCodes error -result {the header has 0 .temp lines}

# quadratic in temperature
proc law {y0 tc1 tc2 temp} {expr {$y0 * (1 + $tc1 * ($temp - 27) + $tc2 * ($temp - 27) ** 2)}}
test quadratic-1 {three points of a known law give it back} -body {
    set points [lmap temp {-40 27 85} {list $temp [law 0.13 2.8e-3 1.2e-6 $temp]}]
    all_near [modelfit::quadratic $points] {0.13 2.8e-3 1.2e-6} 1e-7
} -result ok
test quadratic-2 {points in another order give the same} -body {
    set points [lmap temp {85 -40 27} {list $temp [law 6500 -0.5e-3 3e-6 $temp]}]
    all_near [modelfit::quadratic $points] {6500 -0.5e-3 3e-6} 1e-7
} -result ok
test quadratic-3 {no point at tnom: the value there is interpolated} -body {
    set points [lmap temp {-40 0 85} {list $temp [law 0.12 1e-3 -2e-6 $temp]}]
    all_near [modelfit::quadratic $points] {0.12 1e-3 -2e-6} 1e-7
} -result ok
test quadratic-4 {a straight line has no curvature} -body {
    lassign [modelfit::quadratic {{-40 0.933} {27 1.0} {85 1.058}}] value tc1 tc2
    list [near $value 1.0] [near $tc1 1e-3] [expr {abs($tc2) < 1e-15}]
} -result {1 1 1}
test quadratic-5 {the fit passes through every point} -body {
    set points {{-40 102.59} {27 125.91} {85 147.19}}
    set fit [modelfit::quadratic $points]
    lmap point $points {near [modelfit::evaluate $fit [lindex $point 0]] [lindex $point 1] 1e-12}
} -result {1 1 1}
test quadratic-6 {two points fail} -body {
    modelfit::quadratic {{-40 0.1} {27 0.13}}
} -returnCodes error -result {a quadratic needs 3 points, not 2}
test quadratic-7 {a shared temperature fails} -body {
    modelfit::quadratic {{-40 0.1} {27 0.13} {27 0.14}}
} -returnCodes error -result {two points share a temperature}
test quadratic-8 {a garbled value fails} -body {
    modelfit::quadratic {{-40 0.1} {27 x} {85 0.15}}
} -returnCodes error -match glob -result {not a number*}
test quadratic-9 {a value of zero at tnom fails} -body {
    modelfit::quadratic {{-40 -0.1} {27 0} {85 0.1}}
} -returnCodes error -match {glob} -result {the value at 27 C is not positive*}

# composed density
test exponent-1 {a density twice as large at twice the current has exponent 1} -body {
    format %.6f [modelfit::exponent 3e-22 6e-22 2]
} -result 1.000000
test exponent-2 {a square law at 1.25 times the current} -body {
    format %.6f [modelfit::exponent 1e-22 [expr {1e-22 * 1.25 ** 2}] 1.25]
} -result 2.000000
test exponent-3 {a density that falls with current has a negative exponent} -body {
    format %.6f [modelfit::exponent 4e-22 1e-22 2]
} -result -2.000000
test exponent-4 {two runs at one current fail} -body {
    modelfit::exponent 1e-22 1e-22 1
} -returnCodes error -result {two runs at one current}
test exponent-5 {a zero density fails} -body {
    modelfit::exponent 0 1e-22 1.25
} -returnCodes error -result {not positive: 0}
test exponent-6 {a garbled density fails} -body {
    modelfit::exponent 1e-22 x 1.25
} -returnCodes error -match glob -result {not a number*}

test fit-1 {a 1/f + white pair gives back its kf and sw} -body {
    set kf 1.5e-21
    set sw 4e-24
    all_near [modelfit::flicker_white 1e3 [expr {$kf / 1e3 + $sw}] 1e5 [expr {$kf / 1e5 + $sw}]] \
        [list $kf $sw]
} -result ok
test fit-2 {the same with the frequencies in the other order} -body {
    set kf 1.5e-21
    set sw 4e-24
    all_near [modelfit::flicker_white 1e5 [expr {$kf / 1e5 + $sw}] 1e3 [expr {$kf / 1e3 + $sw}]] \
        [list $kf $sw]
} -result ok
test fit-3 {a pure 1/f density has no white part} -body {
    lassign [modelfit::flicker_white 1e3 1e-24 1e5 1e-26] kf sw
    list [near $kf 1e-21] [expr {abs($sw) < 1e-36}]
} -result {1 1}
test fit-4 {a density rising with frequency fails} -body {
    modelfit::flicker_white 1e3 1e-24 1e5 2e-24
} -returnCodes error -match glob -result {negative flicker coefficient*}
test fit-5 {a density falling faster than 1/f fails} -body {
    modelfit::flicker_white 1e3 1e-22 1e5 1e-25
} -returnCodes error -match glob -result {negative white density*}
test fit-6 {two densities at one frequency fail} -body {
    modelfit::flicker_white 1e3 1e-22 1e3 1e-23
} -returnCodes error -result {two densities at one frequency}
test fit-7 {a zero density fails} -body {
    modelfit::flicker_white 1e3 0 1e5 1e-24
} -returnCodes error -result {not positive: 0}

# worst branch
test worst-1 {the larger of two, second} -body {
    modelfit::worst {12.9 13.4}
} -result {2 13.4}
test worst-2 {the larger of two, first} -body {
    modelfit::worst {13.4 12.9}
} -result {1 13.4}
test worst-3 {a middle branch} -body {
    modelfit::worst {12.0 12.5 14.1 12.2}
} -result {3 14.1}
test worst-4 {nothing fails} -body {
    modelfit::worst {}
} -returnCodes error -result {worst of nothing}
test worst-5 {a garbled value fails} -body {
    modelfit::worst {12.0 x 13.0}
} -returnCodes error -match glob -result {not a number*}

# model against transistors
test error-1 {twice the reference is 6.02 dB} -body {
    near [modelfit::error_db {20.0} {10.0}] [expr {20 * log10(2)}]
} -result 1
test error-2 {half the reference is 6.02 dB too} -body {
    near [modelfit::error_db {5.0} {10.0}] [expr {20 * log10(2)}]
} -result 1
test error-3 {the worst pair wins, in either order} -body {
    set a [modelfit::error_db {10.0 13.0} {10.0 10.0}]
    set b [modelfit::error_db {13.0 10.0} {10.0 10.0}]
    list [near $a [expr {20 * log10(1.3)}]] [near $b $a]
} -result {1 1}
test error-4 {unequal lists fail} -body {
    modelfit::error_db {10 10 10} {10 10}
} -returnCodes error -result {3 model values against 2}
test error-5 {a zero density fails} -body {
    modelfit::error_db {10 0} {10 10}
} -returnCodes error -result {not positive: 0 against 10}
test error-6 {percent error of a current either side} -body {
    list [near [modelfit::error_pct 20.2 20.0] 1.0] [near [modelfit::error_pct 19.8 20.0] 1.0]
} -result {1 1}
test error-7 {a zero reference fails} -body {
    modelfit::error_pct 20.0 0
} -returnCodes error -result {zero reference}

# model card
proc full_parameters {} {
    set parameters [dict create]
    set index 0
    foreach name [modelfit::parameter_names] {
        dict set parameters $name [expr {1.5 + $index}]
        incr index
    }
    return $parameters
}
test card-1 {every parameter of the model, in order} -body {
    set names [modelfit::parameter_names]
    list [llength $names] [lrange $names 0 4] [lindex $names 19] [lindex $names 22] \
        [lrange $names end-3 end]
} -result {95 {tnom vfit vr vr_tc1 vr_tc2} r13 rtc1_0 {iptat_tc2 iptat_sv kp wp}}
test card-2 {a card begins with its origin and corner, then one line a parameter} -body {
    set lines [split [string trim [modelfit::card ss_rlow [full_parameters]]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end]
} -result {97 {* generated by benches/model.tcl from the block runs at corner ss_rlow} {.model calmbias_fit calmbias} {+ tnom=1.5} {+ wp=95.5}}
test card-3 {small values keep their digits} -body {
    set parameters [full_parameters]
    dict set parameters kb2 1.234567891e-21
    expr {[string first "+ kb2=1.234567891e-21\n" [modelfit::card tt $parameters]] >= 0}
} -result 1
test card-4 {a missing parameter fails} -body {
    modelfit::card tt [dict remove [full_parameters] rtc2_7]
} -returnCodes error -result {no parameter rtc2_7}
test card-5 {an unknown parameter fails} -body {
    modelfit::card tt [dict replace [full_parameters] r16 6000]
} -returnCodes error -result {unknown parameter r16}
test card-6 {a garbled value fails} -body {
    modelfit::card tt [dict replace [full_parameters] m3 nan]
} -returnCodes error -match glob -result {not a number*}

cleanupTests
