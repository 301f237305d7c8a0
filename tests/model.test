package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice in batch from the root, where the decks find the model and the fixture
proc spice {deck} {
    set here [pwd]
    cd $::root
    try {
        set status [catch {exec ngspice -b -n $deck 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        error "ngspice failed on $deck: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|warning)} $line]} {
            error "ngspice on $deck: $line"
        }
    }
    return $output
}

# each deck runs once; a failed run is not kept, so every test that needs it fails
proc run {name} {
    global runs
    if {![info exists runs($name)]} {
        set runs($name) [spice [file join tests cases $name]]
    }
    return $runs($name)
}

proc rows {output tag width} {
    set rows {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {[llength $words] != $width + 1} {
            error "garbled $tag line: $line"
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word]} {
                error "not a number in $tag line: $line"
            }
        }
        lappend rows [lrange $words 1 end]
    }
    if {[llength $rows] == 0} {
        error "no $tag lines"
    }
    return $rows
}

# the .model card as a dictionary of its parameters
proc card {text} {
    set parameters {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .model { set words [lrange $words 3 end] }
            + { set words [lrange $words 1 end] }
            default { continue }
        }
        foreach word $words {
            if {![regexp {^(\w+)=(\S+)$} $word -> name value] || ![string is double -strict $value]} {
                error "garbled parameter: $word"
            }
            dict set parameters $name $value
        }
    }
    if {[dict size $parameters] == 0} {
        error "no .model card"
    }
    return $parameters
}

# the model's equations by hand
proc quadratic {parameters name dt} {
    expr {[dict get $parameters $name] * (1 + [dict get $parameters ${name}_tc1] * $dt + [dict get $parameters ${name}_tc2] * $dt * $dt)}
}

proc string_r {parameters code dt} {
    expr {[dict get $parameters r$code] * (1 + [dict get $parameters rtc1_$code] * $dt + [dict get $parameters rtc2_$code] * $dt * $dt)}
}

proc reference {parameters code celsius {supply 1.8}} {
    set dt [expr {$celsius - [dict get $parameters tnom]}]
    set vr [expr {[quadratic $parameters vr $dt] * (1 + [dict get $parameters vr_sv] * ($supply - [dict get $parameters vfit]))}]
    return [expr {$vr / [string_r $parameters $code $dt]}]
}

# branch 1 to 4, 5 for imix at mixer code mix, 6 for iptat
proc expected {parameters code celsius branch {mix 3} {supply 1.8}} {
    set dt [expr {$celsius - [dict get $parameters tnom]}]
    switch -- $branch {
        5 { return [expr {[dict get $parameters mix_$mix] * [reference $parameters $code $celsius $supply]}] }
        6 {
            set law [expr {1 + [dict get $parameters iptat_tc1] * $dt + [dict get $parameters iptat_tc2] * $dt * $dt}]
            set slope [expr {1 + [dict get $parameters iptat_sv] * ($supply - [dict get $parameters vfit])}]
            return [expr {[dict get $parameters iptat0] * $law * $slope}]
        }
        default { return [expr {[dict get $parameters m$branch] * [reference $parameters $code $celsius $supply]}] }
    }
}

proc density {parameters code mix celsius branch frequency} {
    set dt [expr {$celsius - [dict get $parameters tnom]}]
    if {$branch == 6} {
        return [expr {sqrt([dict get $parameters kp] / $frequency + [dict get $parameters wp])}]
    }
    if {$branch == 5} {
        set m [dict get $parameters mix_$mix]
        set kb [dict get $parameters kbm_$mix]
        set wb [dict get $parameters wbm_$mix]
    } else {
        set m [dict get $parameters m$branch]
        set kb [dict get $parameters kb$branch]
        set wb [dict get $parameters wb$branch]
    }
    set r [string_r $parameters $code $dt]
    set current [reference $parameters $code $celsius]
    set bank [expr {1 + [dict get $parameters bank_tc1] * $dt + [dict get $parameters bank_tc2] * $dt * $dt}]
    set law_f [expr {($current / [dict get $parameters ifit]) ** [dict get $parameters bank_af]}]
    set law_w [expr {($current / [dict get $parameters ifit]) ** [dict get $parameters bank_aw]}]
    set thermal [expr {4 * 1.3806503e-23 * ($celsius + 273.15) / $r}]
    set flicker [expr {$m * $m * [quadratic $parameters kv $dt] / ($r * $r) + $kb * $bank * $law_f}]
    set white [expr {$m * $m * ([quadratic $parameters wv $dt] / ($r * $r) + $thermal) + $wb * $bank * $law_w}]
    return [expr {sqrt($flicker / $frequency + $white)}]
}

# currents of the rows against the equations; returns what is off by more than tolerance
proc misses {rows parameters tolerance {mix 3}} {
    set misses {}
    foreach row $rows {
        lassign $row code celsius
        foreach branch {1 2 3 4 5 6} current [lrange $row 2 7] {
            set want [expected $parameters [expr {int($code)}] $celsius $branch $mix]
            if {abs($current - $want) > $tolerance * abs($want)} {
                lappend misses [list code [expr {int($code)}] $celsius branch $branch $current $want]
            }
        }
    }
    return $misses
}

proc at {rows celsius} {
    set picked {}
    foreach row $rows {
        if {[lindex $row 1] == $celsius} {
            lappend picked $row
        }
    }
    if {[llength $picked] == 0} {
        error "no rows at $celsius C"
    }
    return $picked
}

set parameters [card [slurp [file join $cases model_card.inc]]]

# model file
test model-osdi {make model has written the compiled model} -body {
    file size [file join $root build model calmbias.osdi]
} -match regexp -result {^[1-9][0-9]*$}
test model-missing {a deck whose model file is missing fails} -body {
    set folder [file join $root build tests]
    file mkdir $folder
    set deck [file join $folder model_missing.sp]
    set channel [open $deck w]
    puts -nonewline $channel [string map {build/model/calmbias.osdi build/model/missing.osdi} [slurp [file join $cases model_dc.sp]]]
    close $channel
    spice $deck
} -returnCodes error -match glob -result {ngspice*missing.osdi*}

# currents
test model-points {every code at the three temperatures, once each} -body {
    set points [lmap row [rows [run model_dc.sp] point 9] {
        format %d,%g [expr {int([lindex $row 0])}] [lindex $row 1]
    }]
    list [llength $points] [llength [lsort -unique $points]]
} -result {48 48}
test model-known {four currents worked out by hand} -body {
    set found {}
    foreach row [rows [run model_dc.sp] point 9] {
        lassign $row code celsius
        switch -- [expr {int($code)}],[expr {int($celsius)}] {
            5,27 { dict set found a [expr {abs([lindex $row 3] / 2.01209e-5 - 1) < 1e-4}] }
            10,85 { dict set found b [expr {abs([lindex $row 5] / 2.60924e-5 - 1) < 1e-4}] }
            3,-40 { dict set found c [expr {abs([lindex $row 4] / 1.27395e-5 - 1) < 1e-4}] }
            3,85 { dict set found d [expr {abs([lindex $row 6] / 2.92835e-5 - 1) < 1e-4}] }
        }
    }
    lmap key {a b c d} {dict get $found $key}
} -result {1 1 1 1}
test model-27 {each code and output at 27 C, imix at code 11} -body {
    misses [at [rows [run model_dc.sp] point 9] 27] $parameters 1e-4
} -result {}
test model-cold {each code and output at -40 C against the quadratics} -body {
    misses [at [rows [run model_dc.sp] point 9] -40] $parameters 1e-4
} -result {}
test model-hot {each code and output at 85 C against the quadratics} -body {
    misses [at [rows [run model_dc.sp] point 9] 85] $parameters 1e-4
} -result {}
test model-ptat {iptat follows its own law, not the string's: 10 uA at 25 C rises with temperature} -body {
    set rows [rows [run model_dc.sp] point 9]
    lmap celsius {-40 27 85} {
        format %.4e [lindex [lindex [at $rows $celsius] 0] 7]
    }
} -result {7.7478e-06 1.0068e-05 1.2004e-05}
test model-sign {each output sources its current into the load, drawn from vdd} -body {
    set wrong {}
    foreach row [rows [run model_dc.sp] point 9] {
        set outputs [lrange $row 2 7]
        set sum [tcl::mathop::+ {*}$outputs]
        if {[tcl::mathfunc::min {*}$outputs] <= 0 || abs([lindex $row 8] - $sum) > 1e-4 * $sum} {
            lappend wrong $row
        }
    }
    set wrong
} -result {}
test model-levels {pins read against half the supply above vss, with the supply's slope on vr} -body {
    set misses {}
    foreach row [rows [run model_levels.sp] point 9] {
        lassign $row code mix celsius
        foreach branch {1 2 3 4 5 6} current [lrange $row 3 8] {
            set want [expected $parameters [expr {int($code)}] $celsius $branch [expr {int($mix)}] 1.62]
            if {abs($current - $want) > 1e-4 * $want} {
                lappend misses [list $code $mix $branch $current $want]
            }
        }
    }
    set misses
} -result {}
test model-supply {vr's supply slope moves every current, 0.36 percent at 1.62 V} -body {
    set row [lindex [rows [run model_levels.sp] point 9] 0]
    set at_fit [expected $parameters 10 27 1 1 1.8]
    expr {abs(100 * (1 - [lindex $row 3] / $at_fit) - 0.36) < 1e-3}
} -result 1
test model-ptat-supply {iptat's own supply slope, 0.9 percent lower at 1.62 V} -body {
    set row [lindex [rows [run model_levels.sp] point 9] 0]
    set at_fit [expected $parameters 10 27 6 1 1.8]
    expr {abs(100 * (1 - [lindex $row 8] / $at_fit) - 0.9) < 1e-3}
} -result 1
test model-off {en just under half the supply turns every output off} -body {
    lmap current [lindex [rows [run model_levels.sp] off 6] 0] {expr {abs($current) < 1e-15}}
} -result {1 1 1 1 1 1}
test model-nominal {the defaults give 20 uA on every output at code 8, 40 uA on imix and 10 uA on iptat} -body {
    lmap current [lrange [lindex [rows [run model_nominal.sp] point 8] 0] 2 end] want {20e-6 20e-6 20e-6 20e-6 40e-6 10e-6} {
        expr {abs($current / $want - 1) < 1e-4}
    }
} -result {1 1 1 1 1 1}

# noise
test model-noise {every output at two codes, two temperatures and two mixer codes, 1 and 100 kHz} -body {
    set misses {}
    set seen 0
    foreach row [rows [run model_noise.sp] noise 6] {
        lassign $row code mix celsius branch frequency value
        set want [density $parameters [expr {int($code)}] [expr {int($mix)}] $celsius [expr {int($branch)}] $frequency]
        incr seen
        if {abs($value - $want) > 1e-3 * $want} {
            lappend misses [list $code $mix $celsius $branch $frequency $value $want]
        }
    }
    list $seen $misses
} -result {96 {}}
test model-noise-code {a code with a larger string resistance gives less noise on every output} -body {
    set rows [rows [run model_noise.sp] noise 6]
    set lower {}
    foreach row $rows {
        lassign $row code mix celsius branch frequency value
        if {$code == 8 && $mix == 3 && $celsius == 25 && $frequency == 1000 && $branch <= 4} {
            foreach other $rows {
                if {[lindex $other 0] == 2 && [lindex $other 1] == 3 && [lindex $other 2] == 25 &&
                    [lindex $other 3] == $branch && [lindex $other 4] == 1000} {
                    lappend lower [expr {[lindex $other 5] < $value}]
                }
            }
        }
    }
    set lower
} -result {1 1 1 1}
test model-noise-terms {both terms count: flicker leads at 1 kHz, white at 100 kHz} -body {
    set parameters_1 $parameters
    set r [string_r $parameters 8 0]
    set flicker [expr {[dict get $parameters kv] / ($r * $r) + [dict get $parameters kb1]}]
    set white [expr {[dict get $parameters wv] / ($r * $r) + 4 * 1.38e-23 * 298.15 / $r + [dict get $parameters wb1]}]
    list [expr {$flicker / 1e3 > $white}] [expr {$flicker / 1e5 < $white}]
} -result {1 1}

# reading the runs
test rows-1 {a garbled figure fails} -body {
    rows "point 1 27 1e-5 x 1e-5 1e-5 4e-5\n" point 7
} -returnCodes error -match glob -result {not a number*}
test rows-2 {a short line fails} -body {
    rows "point 1 27 1e-5 1e-5\n" point 7
} -returnCodes error -match glob -result {garbled point line*}
test rows-3 {no lines at all fails} -body {
    rows "Circuit: model\n" point 7
} -returnCodes error -result {no point lines}
test at-1 {no rows at a temperature fails} -body {
    at {{1 27 1 1 1 1 4}} 85
} -returnCodes error -result {no rows at 85 C}
test rows-4 {an error line from ngspice fails the run} -body {
    set folder [file join $root build tests]
    file mkdir $folder
    set deck [file join $folder model_error.sp]
    set channel [open $deck w]
    puts $channel "model: an unknown option\nr1 a 0 1k\ni1 0 a 1m\n.control\noption temp=hot\nop\n.endc\n.end"
    close $channel
    spice $deck
} -returnCodes error -match glob -result {ngspice on *: Error*}
test card-1 {the card reads its parameters} -body {
    card ".model x calmbias tnom=27\n+ vr=0.13 r8=6500\n"
} -result {tnom 27 vr 0.13 r8 6500}
test card-2 {a garbled parameter fails} -body {
    card ".model x calmbias tnom=27\n+ vr=0.1.3\n"
} -returnCodes error -result {garbled parameter: vr=0.1.3}
test card-3 {no card fails} -body {
    card "* nothing\n"
} -returnCodes error -result {no .model card}
test expected-1 {the equations by hand at 85 C} -body {
    set card [card ".model x calmbias tnom=27 vfit=1.8 vr=0.1 vr_tc1=1e-3 vr_tc2=0 vr_sv=0\n+ r2=1000 rtc1_2=0 rtc2_2=1e-4 m3=2\n"]
    format %.6g [expected $card 2 85 3]
} -result 0.000158336

cleanupTests
