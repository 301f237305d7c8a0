source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval modelfit {
    variable codes 16
    variable branches 4
}

# the named figures of a deck's log; a missing or garbled one is an error
proc modelfit::figures {text names} {
    set found [measure::figures $text]
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

# the temperature of a corner header's one .temp line
proc modelfit::header_temp {header} {
    set lines [regexp -all -inline -line {^\.temp\s.*$} $header]
    if {[llength $lines] != 1} {
        error "the header has [llength $lines] .temp lines"
    }
    if {![regexp {^\.temp\s+(\S+)\s*$} [lindex $lines 0] -> value]} {
        error "garbled .temp line: '[lindex $lines 0]'"
    }
    return [measure::number $value]
}

# the same header at another temperature
proc modelfit::at_temp {header temp} {
    header_temp $header
    set temp [measure::number $temp]
    return [regsub -line {^\.temp\s.*$} $header ".temp $temp"]
}

# y = y0 (1 + tc1 dT + tc2 dT^2), dT = T - tnom, exactly through three points {T y}
proc modelfit::quadratic {points {tnom 27}} {
    if {[llength $points] != 3} {
        error "a quadratic needs 3 points, not [llength $points]"
    }
    set ts {}
    set ys {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "garbled point '$point'"
        }
        lappend ts [expr {[measure::number [lindex $point 0]] - $tnom}]
        lappend ys [measure::number [lindex $point 1]]
    }
    if {[llength [lsort -real -unique $ts]] != 3} {
        error "two points share a temperature"
    }

    # Lagrange form, expanded in powers of dT
    set c0 0.0
    set c1 0.0
    set c2 0.0
    foreach i {0 1 2} {
        set others [lreplace {0 1 2} $i $i]
        set a [lindex $ts [lindex $others 0]]
        set b [lindex $ts [lindex $others 1]]
        set ti [lindex $ts $i]
        set weight [expr {[lindex $ys $i] / (($ti - $a) * ($ti - $b))}]
        set c0 [expr {$c0 + $weight * $a * $b}]
        set c1 [expr {$c1 - $weight * ($a + $b)}]
        set c2 [expr {$c2 + $weight}]
    }
    if {$c0 <= 0} {
        error "the value at $tnom C is not positive: $c0"
    }
    return [list $c0 [expr {$c1 / $c0}] [expr {$c2 / $c0}]]
}

proc modelfit::evaluate {fit temp {tnom 27}} {
    lassign $fit value tc1 tc2
    set dt [expr {$temp - $tnom}]
    return [expr {$value * (1.0 + $tc1 * $dt + $tc2 * $dt * $dt)}]
}

# the power-law exponent of a density that goes from s1 to s2 when the current grows by ratio
proc modelfit::exponent {s1 s2 ratio} {
    foreach value [list $s1 $s2 $ratio] {
        if {[measure::number $value] <= 0} {
            error "not positive: $value"
        }
    }
    if {$ratio == 1} {
        error "two runs at one current"
    }
    return [expr {log($s2 / $s1) / log($ratio)}]
}

# kf and sw of kf/f + sw through two densities in A^2/Hz
proc modelfit::flicker_white {f1 s1 f2 s2} {
    foreach value [list $f1 $s1 $f2 $s2] {
        if {[measure::number $value] <= 0} {
            error "not positive: $value"
        }
    }
    if {$f1 == $f2} {
        error "two densities at one frequency"
    }
    set kf [expr {($s1 - $s2) / (1.0 / $f1 - 1.0 / $f2)}]
    set sw [expr {$s1 - $kf / $f1}]
    if {$kf < 0} {
        error "negative flicker coefficient $kf: the density rises with frequency"
    }
    if {$sw < 0} {
        error "negative white density $sw: the density falls faster than 1/f"
    }
    return [list $kf $sw]
}

# {position value} of the largest of values, positions from 1
proc modelfit::worst {values} {
    if {[llength $values] == 0} {
        error "worst of nothing"
    }
    set best 0
    set position 0
    foreach value $values {
        incr position
        set value [measure::number $value]
        if {$best == 0 || $value > $largest} {
            set best $position
            set largest $value
        }
    }
    return [list $best $largest]
}

# the largest |20 log10(model/reference)| over pairs
proc modelfit::error_db {model reference} {
    if {[llength $model] != [llength $reference] || [llength $model] == 0} {
        error "[llength $model] model values against [llength $reference]"
    }
    set errors {}
    foreach a $model b $reference {
        if {[measure::number $a] <= 0 || [measure::number $b] <= 0} {
            error "not positive: $a against $b"
        }
        lappend errors [expr {abs(20.0 * log10($a / $b))}]
    }
    return [lindex [worst $errors] 1]
}

proc modelfit::error_pct {value reference} {
    if {[measure::number $reference] == 0} {
        error "zero reference"
    }
    return [expr {abs(100.0 * ([measure::number $value] / $reference - 1.0))}]
}

proc modelfit::parameter_names {} {
    variable codes
    variable branches
    set names {tnom vfit vr vr_tc1 vr_tc2 vr_sv}
    foreach prefix {r rtc1_ rtc2_} {
        for {set code 0} {$code < $codes} {incr code} {
            lappend names $prefix$code
        }
    }
    for {set branch 1} {$branch <= $branches} {incr branch} {
        lappend names m$branch
    }
    lappend names mix_0 mix_1 mix_2 mix_3
    lappend names kv kv_tc1 kv_tc2 wv wv_tc1 wv_tc2
    lappend names ifit bank_af bank_aw bank_tc1 bank_tc2
    foreach prefix {kb wb} {
        for {set branch 1} {$branch <= $branches} {incr branch} {
            lappend names $prefix$branch
        }
        lappend names ${prefix}m_0 ${prefix}m_1 ${prefix}m_2 ${prefix}m_3
    }
    lappend names iptat0 iptat_tc1 iptat_tc2 iptat_sv kp wp
    return $names
}

# the .model card of every parameter, in the model's order
proc modelfit::card {corner parameters} {
    set names [parameter_names]
    dict for {name value} $parameters {
        if {$name ni $names} {
            error "unknown parameter $name"
        }
    }
    set text "* generated by benches/model.tcl from the block runs at corner $corner\n"
    append text ".model calmbias_fit calmbias\n"
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "no parameter $name"
        }
        append text "+ $name=[format %.10g [measure::number [dict get $parameters $name]]]\n"
    }
    return $text
}
