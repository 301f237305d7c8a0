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
proc expected {parameters code celsius branch} {
    set dt [expr {$celsius - [dict get $parameters tnom]}]
    set vr [expr {[dict get $parameters vr] * (1 + [dict get $parameters vr_tc1] * $dt + [dict get $parameters vr_tc2] * $dt * $dt)}]
    set r [expr {[dict get $parameters r$code] * (1 + [dict get $parameters rtc1_$code] * $dt + [dict get $parameters rtc2_$code] * $dt * $dt)}]
    return [expr {[dict get $parameters m$branch] * $vr / $r}]
}

proc density {parameters branch frequency} {
    expr {sqrt([dict get $parameters kf$branch] / $frequency + [dict get $parameters sw$branch])}
}

# currents of the rows against the equations; returns what is off by more than tolerance
proc misses {rows parameters tolerance} {
    set misses {}
    foreach row $rows {
        lassign $row code celsius
        foreach branch {1 2 3 4} current [lrange $row 2 5] {
            set want [expected $parameters [expr {int($code)}] $celsius $branch]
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
    set points [lmap row [rows [run model_dc.sp] point 7] {
        format %d,%g [expr {int([lindex $row 0])}] [lindex $row 1]
    }]
    list [llength $points] [llength [lsort -unique $points]]
} -result {48 48}
test model-known {three currents worked out by hand} -body {
    set found {}
    foreach row [rows [run model_dc.sp] point 7] {
        lassign $row code celsius
        switch -- [expr {int($code)}],[expr {int($celsius)}] {
            5,27 { dict set found a [expr {abs([lindex $row 3] / 2.01209e-5 - 1) < 1e-4}] }
            10,85 { dict set found b [expr {abs([lindex $row 5] / 2.60924e-5 - 1) < 1e-4}] }
            3,-40 { dict set found c [expr {abs([lindex $row 4] / 1.27395e-5 - 1) < 1e-4}] }
        }
    }
    lmap key {a b c} {dict get $found $key}
} -result {1 1 1}
test model-27 {each code and branch at 27 C} -body {
    misses [at [rows [run model_dc.sp] point 7] 27] $parameters 1e-4
} -result {}
test model-cold {each code and branch at -40 C against the quadratics} -body {
    misses [at [rows [run model_dc.sp] point 7] -40] $parameters 1e-4
} -result {}
test model-hot {each code and branch at 85 C against the quadratics} -body {
    misses [at [rows [run model_dc.sp] point 7] 85] $parameters 1e-4
} -result {}
test model-sign {each output sources its current into the load, drawn from vdd} -body {
    set wrong {}
    foreach row [rows [run model_dc.sp] point 7] {
        set outputs [lrange $row 2 5]
        set sum [tcl::mathop::+ {*}$outputs]
        if {[tcl::mathfunc::min {*}$outputs] <= 0 || abs([lindex $row 6] - $sum) > 1e-4 * $sum} {
            lappend wrong $row
        }
    }
    set wrong
} -result {}
test model-levels {pins read against half the supply above vss, codes 10 and 5} -body {
    set rows [rows [run model_levels.sp] point 6]
    list [llength $rows] [misses $rows $parameters 1e-4]
} -result {2 {}}
test model-nominal {the defaults give 20 uA on every output at code 8} -body {
    lmap current [lrange [lindex [rows [run model_nominal.sp] point 6] 0] 2 end] {
        expr {abs($current / 20e-6 - 1) < 1e-4}
    }
} -result {1 1 1 1}

# noise
test model-noise {each branch at 1 and 100 kHz against sqrt(kf/f + sw)} -body {
    set misses {}
    set seen {}
    foreach row [rows [run model_noise.sp] noise 3] {
        lassign $row branch frequency value
        set branch [expr {int($branch)}]
        set want [density $parameters $branch $frequency]
        lappend seen $branch,[expr {int($frequency)}]
        if {abs($value - $want) > 1e-3 * $want} {
            lappend misses [list branch $branch $frequency $value $want]
        }
    }
    list [lsort $seen] $misses
} -result {{1,1000 1,100000 2,1000 2,100000 3,1000 3,100000 4,1000 4,100000} {}}
test model-noise-terms {both terms count: flicker leads at 1 kHz, white at 100 kHz} -body {
    lmap branch {1 2 3 4} {
        expr {[dict get $parameters kf$branch] / 1e3 > [dict get $parameters sw$branch] &&
              [dict get $parameters kf$branch] / 1e5 < [dict get $parameters sw$branch]}
    }
} -result {1 1 1 1}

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
    set card [card ".model x calmbias tnom=27 vr=0.1 vr_tc1=1e-3 vr_tc2=0\n+ r2=1000 rtc1_2=0 rtc2_2=1e-4 m3=2\n"]
    format %.6g [expected $card 2 85 3]
} -result 0.000158336

cleanupTests
