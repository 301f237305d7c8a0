#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] benches sweeps sweeps.tcl]

namespace eval sheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/calmbias.toml
    variable sweeps_dir doc/sweeps
    variable output_dir doc
    # the model's noise at 1 kHz is noted where it is this far from the transistors'
    variable model_note_db 1.0
    # compliance: every output within this fraction of its current at the 0.9 V load
    variable compliance_tolerance 0.01
    variable load_v 0.9
    variable missing {}
    # benches that sweep temperature themselves, so their figures span the whole range
    variable temperature_sweeps {gm}
}

# TOML, the part that the configurations use: tables, arrays of tables, and one-line values
# (strings, numbers, booleans, arrays, inline tables); anything else is an error
proc sheet::toml_value {text index_name} {
    upvar 1 $index_name index
    set text_length [string length $text]
    while {$index < $text_length && [string is space [string index $text $index]]} {
        incr index
    }
    set char [string index $text $index]
    switch -- $char {
        "\"" {
            set value ""
            incr index
            while {1} {
                if {$index >= $text_length} {
                    error "unclosed string"
                }
                set char [string index $text $index]
                if {$char eq "\""} {
                    incr index
                    return $value
                }
                if {$char eq "\\"} {
                    incr index
                    set escaped [string index $text $index]
                    switch -- $escaped {
                        n {append value \n}
                        t {append value \t}
                        "\"" - "\\" {append value $escaped}
                        default {error "unknown escape \\$escaped"}
                    }
                } else {
                    append value $char
                }
                incr index
            }
        }
        "'" {
            set end [string first ' $text [expr {$index + 1}]]
            if {$end < 0} {
                error "unclosed string"
            }
            set value [string range $text $index+1 $end-1]
            set index [expr {$end + 1}]
            return $value
        }
        "\[" {
            incr index
            set values {}
            while {1} {
                skip_space $text index
                if {[string index $text $index] eq "\]"} {
                    incr index
                    return $values
                }
                lappend values [toml_value $text index]
                skip_space $text index
                set char [string index $text $index]
                if {$char eq ","} {
                    incr index
                } elseif {$char ne "\]"} {
                    error "expected , or \] in an array"
                }
            }
        }
        "\{" {
            incr index
            set values [dict create]
            while {1} {
                skip_space $text index
                if {[string index $text $index] eq "\}"} {
                    incr index
                    return $values
                }
                if {![regexp -start $index {\A([A-Za-z0-9_.-]+)\s*=} $text match key]} {
                    error "expected a key in an inline table"
                }
                incr index [string length $match]
                dict set values $key [toml_value $text index]
                skip_space $text index
                set char [string index $text $index]
                if {$char eq ","} {
                    incr index
                } elseif {$char ne "\}"} {
                    error "expected , or \} in an inline table"
                }
            }
        }
        default {
            if {![regexp -start $index {\A[-+0-9A-Za-z_.]+} $text word]} {
                error "no value"
            }
            incr index [string length $word]
            if {$word in {true false}} {
                return $word
            }
            if {![string is double -strict $word]} {
                error "not a value: '$word'"
            }
            return $word
        }
    }
}

proc sheet::skip_space {text index_name} {
    upvar 1 $index_name index
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
}

# {top {key value ...} tables {name {key value ...}} arrays {name {{key value ...} ...}}}
proc sheet::toml_parse {text} {
    set top [dict create]
    set tables [dict create]
    set arrays [dict create]
    set target {top}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $trimmed -> name]} {
            dict lappend arrays $name [dict create]
            set target [list arrays $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $trimmed -> name]} {
            if {[dict exists $tables $name]} {
                error "line $number: table \[$name\] twice"
            }
            dict set tables $name [dict create]
            set target [list tables $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_.-]+)\s*=(.*)$} $trimmed -> key rest]} {
            error "line $number: garbled line '$trimmed'"
        }
        set index 0
        if {[catch {toml_value $rest index} value]} {
            error "line $number: $value in '$trimmed'"
        }
        set tail [string trim [string range $rest $index end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            error "line $number: garbled line '$trimmed'"
        }
        switch -- [lindex $target 0] {
            top {
                if {[dict exists $top $key]} {
                    error "line $number: key $key twice"
                }
                dict set top $key $value
            }
            tables {
                dict set tables [lindex $target 1] $key $value
            }
            arrays {
                set name [lindex $target 1]
                set entries [dict get $arrays $name]
                set entry [lindex $entries end]
                if {[dict exists $entry $key]} {
                    error "line $number: key $key twice"
                }
                dict set entry $key $value
                lset entries end $entry
                dict set arrays $name $entries
            }
        }
    }
    return [dict create top $top tables $tables arrays $arrays]
}

# a configuration with its includes, which come first and add up
proc sheet::read_config {path} {
    variable root
    set full [file join $root $path]
    if {![file readable $full]} {
        error "no configuration $path"
    }
    if {[catch {toml_parse [sweeps::slurp $full]} parsed]} {
        error "$path: $parsed"
    }
    set config [dict create top {} arrays {}]
    set includes {}
    if {[dict exists $parsed top include]} {
        set includes [dict get $parsed top include]
    }
    foreach include $includes {
        set inner [read_config $include]
        dict for {name entries} [dict get $inner arrays] {
            dict set config arrays $name [concat [array_of $config $name] $entries]
        }
        dict set config top [dict merge [dict get $config top] [dict get $inner top]]
    }
    dict for {name entries} [dict get $parsed arrays] {
        dict set config arrays $name [concat [array_of $config $name] $entries]
    }
    dict set config top [dict merge [dict get $config top] [dict get $parsed top]]
    return $config
}

proc sheet::array_of {config name} {
    if {[dict exists $config arrays $name]} {
        return [dict get $config arrays $name]
    }
    return {}
}

proc sheet::named {config kind name} {
    foreach entry [array_of $config $kind] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no $kind named $name"
}

# the corners at which a row is judged
proc sheet::row_corners {config spec} {
    if {[dict exists $spec corners]} {
        return [dict get $spec corners]
    }
    set corners {}
    foreach corner [array_of $config corner] {
        if {![dict exists $spec samples] || [dict get $corner process] eq "tt"} {
            lappend corners [dict get $corner name]
        }
    }
    return $corners
}

# signoff's values.csv, with its where split into corner, conditions and statistic
proc sheet::read_values {path} {
    set table [sweeps::read_table $path {row where value unit netlist} {value}]
    set values {}
    foreach row [dict get $table rows] {
        lassign $row name where value unit
        lappend values [dict merge [parse_where $where] [dict create row $name value $value unit $unit]]
    }
    dict set table values $values
    return $table
}

proc sheet::parse_where {where} {
    set statistic ""
    if {[regexp {^([^,]+),\s*(.+)$} $where -> head statistic]} {
        set where $head
    }
    set words [regexp -all -inline {\S+} $where]
    if {[llength $words] == 0} {
        error "empty where"
    }
    set at [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([a-z_]+)=([-+0-9.eE]+)$} $word -> name value]} {
            error "garbled where '$where'"
        }
        dict set at $name $value
    }
    return [dict create corner [lindex $words 0] at $at statistic $statistic \
        folder [string map {" " _ = _} [string trim $where]]]
}

# doc/runs/*_figures.csv as bench -> folder -> figure -> value
proc sheet::read_figures {path} {
    set table [sweeps::read_table $path {bench where figure value} {value}]
    set figures [dict create]
    foreach row [dict get $table rows] {
        lassign $row bench where figure value
        dict set figures $bench $where $figure $value
    }
    dict set table figures $figures
    return $table
}

# distance inside the limit, in the row's unit; negative when the limit is missed
proc sheet::margin {spec value} {
    set margins {}
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[llength $margins] == 0} {
        error "row [dict get $spec name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# the entry with the least margin; the first of equals
proc sheet::worst {spec entries} {
    if {[llength $entries] == 0} {
        error "worst of nothing"
    }
    set found ""
    foreach entry $entries {
        set margin [margin $spec [dict get $entry value]]
        if {$found eq "" || $margin < $least} {
            set found $entry
            set least $margin
        }
    }
    return $found
}

proc sheet::limit_text {spec} {
    set parts {}
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]$unit"
    } elseif {[dict exists $spec max]} {
        set text "<= [dict get $spec max]$unit"
    } else {
        set text ">= [dict get $spec min]$unit"
    }
    if {[dict exists $spec statistic]} {
        set text "[dict get $spec statistic] $text"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc sheet::number {value {digits 3}} {
    if {$value != 0 && (abs($value) < 1e-3 || abs($value) >= 1e5)} {
        return [format %.2g $value]
    }
    return [format %.${digits}g $value]
}

proc sheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc sheet::not_recorded {name} {
    return "not recorded, `doc/sweeps/$name` is missing"
}

proc sheet::missing {what} {
    variable missing
    lappend missing $what
    return "not recorded ($what)"
}

# a sweep file of doc/sweeps, or "" when it is not there yet
proc sheet::sweep {name columns numeric} {
    variable root
    variable sweeps_dir
    set path [file join $root $sweeps_dir $name]
    if {![file exists $path]} {
        missing "doc/sweeps/$name is missing"
        return ""
    }
    return [sweeps::read_table $path $columns $numeric]
}

proc sheet::source_text {table path} {
    return "[join [dict get $table sources] { and }], `make [dict get $table target]` on commit [dict get $table commit] (`$path`)"
}

# the code at which a bench ran: a deck's own, or the one its command printed there
proc sheet::code_at {config figures bench folder} {
    variable root
    set entry [named $config bench $bench]
    if {[dict exists $entry deck]} {
        set text [sweeps::slurp [file join $root [dict get $entry deck]]]
        if {[regexp -line {^\.param\s+code\s*=\s*(\d+)\s*$} $text -> code]} {
            return $code
        }
        return ""
    }
    if {[dict exists $figures $bench $folder code]} {
        return [expr {int([dict get $figures $bench $folder code])}]
    }
    return ""
}

proc sheet::conditions {config entry code bench} {
    variable temperature_sweeps
    set corner [named $config corner [dict get $entry corner]]
    set vdd [dict get $corner vdd]
    set temp "[format %g [dict get $corner temp]] C"
    set at [dict get $entry at]
    if {[dict exists $at vdd]} {
        set vdd [dict get $at vdd]
    }
    if {[dict exists $at temp]} {
        set temp "[format %g [dict get $at temp]] C"
    }
    if {$bench in $temperature_sweeps} {
        lassign [temperature_range $config] cold hot
        set temp "[format %g $cold] to [format %g $hot] C"
    }
    set text "[dict get $entry corner], [format %g $vdd] V, $temp"
    if {$code ne ""} {
        append text ", code $code"
    }
    if {[dict get $entry statistic] ne ""} {
        append text ", [dict get $entry statistic]"
    }
    return $text
}

# value with the at-conditions that tell equal corners apart, and 3 sigma for a sampled row
proc sheet::cell {spec entry with_corner} {
    set text [number [dict get $entry value]]
    set tags {}
    if {[dict exists $spec statistic] && [dict get $spec statistic] eq "sigma"} {
        lappend tags "3σ [number [expr {3 * [dict get $entry value]}]]"
    }
    if {$with_corner} {
        lappend tags [dict get $entry corner]
    }
    dict for {name value} [dict get $entry at] {
        if {$name eq "vdd"} {
            lappend tags "$value V"
        } elseif {$name eq "temp"} {
            lappend tags "$value C"
        } else {
            lappend tags "$name $value"
        }
    }
    if {[llength $tags] > 0} {
        append text " ([join $tags {, }])"
    }
    return $text
}

# model.noise_err_db above the note's threshold, as "corner X dB" items
proc sheet::model_differences {values} {
    variable model_note_db
    set found {}
    foreach entry $values {
        if {[dict get $entry row] eq "model_agreement" && [dict get $entry value] > $model_note_db} {
            lappend found "[dict get $entry corner] [number [dict get $entry value]] dB"
        }
    }
    return $found
}

# one line of the figures table for every row of the configuration
proc sheet::figures_table {config views} {
    variable model_note_db
    set typical [lindex [lmap corner [array_of $config corner] {
        expr {[dict get $corner process] eq "tt" ? [dict get $corner name] : [continue]}
    }] 0]
    set extracted [dict get $views extracted]
    set differences [model_differences [dict get $extracted values]]
    set rows {}
    foreach spec [array_of $config spec] {
        set name [dict get $spec name]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set expected [row_corners $config $spec]
        set typicals {}
        set worsts {}
        set notes {}
        foreach view {schematic extracted} {
            set entries [lmap entry [dict get $views $view values] {
                expr {[dict get $entry row] eq $name ? $entry : [continue]}
            }]
            set present [lsort -unique [lmap entry $entries {dict get $entry corner}]]
            set absent [lmap corner $expected {expr {$corner in $present ? [continue] : $corner}}]
            if {[llength $absent] > 0} {
                lappend notes "[missing "$name on the [dict get {schematic schematic extracted {extracted bank}} $view] at [join $absent {, }]"]"
            }
            set at_typical [lmap entry $entries {expr {[dict get $entry corner] eq $typical ? $entry : [continue]}}]
            if {[llength $at_typical] > 0} {
                lappend typicals [cell $spec [worst $spec $at_typical] 0]
            } else {
                lappend typicals none
            }
            if {[llength $entries] > 0} {
                dict set worsts $view [worst $spec $entries]
            }
        }
        set row [list $name [dict get $spec about] [limit_text $spec] {*}$typicals]
        foreach view {schematic extracted} {
            lappend row [expr {[dict exists $worsts $view] ? [cell $spec [dict get $worsts $view] 1] : "none"}]
        }
        if {[dict exists $worsts extracted]} {
            set worst [dict get $worsts extracted]
            set code [code_at $config [dict get $views extracted_figures] $bench [dict get $worst folder]]
            lappend row [conditions $config $worst $code $bench]
            set least [margin $spec [dict get $worst value]]
            if {[dict exists $worsts schematic]} {
                set least [expr {min($least, [margin $spec [dict get [dict get $worsts schematic] value]])}]
            }
            set margin [number $least]
            if {$least < 0} {
                append margin " (missed)"
            }
            lappend row $margin
        } else {
            lappend row "" ""
        }
        if {$bench in {noise model}} {
            if {[llength $differences] > 0} {
                lappend notes "the model's 1 kHz noise differs from the transistors' by more than $model_note_db dB at [join $differences {, }]"
            }
        }
        set what [expr {$bench eq "model" ? "model, " : ""}]
        lappend row "$what[dict get $views run_text]"
        lappend row [join $notes "; "]
        lappend rows $row
    }
    return [table {row figure limit {typical, schematic} {typical, extracted} {worst, schematic} {worst, extracted} {conditions of the worst, extracted} margin source note} $rows]
}

# rows of one corner, in file order
proc sheet::at_corner {rows corner} {
    return [lmap row $rows {expr {[lindex $row 0] eq $corner ? $row : [continue]}}]
}

proc sheet::corners_in {rows} {
    set corners {}
    foreach row $rows {
        if {[lindex $row 0] ni $corners} {
            lappend corners [lindex $row 0]
        }
    }
    return $corners
}

# output voltages over which every output stays within the tolerance of its current at the
# load voltage; rows {vout i1 i2 ...}, the reference is the point nearest the load
proc sheet::compliance {rows} {
    variable compliance_tolerance
    variable load_v
    set rows [lsort -real -index 0 $rows]
    if {[llength $rows] < 2} {
        error "compliance needs at least two points"
    }
    set reference 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {abs([lindex $rows $index 0] - $load_v) < abs([lindex $rows $reference 0] - $load_v)} {
            set reference $index
        }
    }
    set held [lrange [lindex $rows $reference] 1 end]
    set inside [lmap row $rows {
        set ok 1
        foreach current [lrange $row 1 end] target $held {
            if {$current eq "" || $target eq ""} {
                error "compliance rows differ in width"
            }
            if {abs($current - $target) > $compliance_tolerance * abs($target)} {
                set ok 0
            }
        }
        set ok
    }]
    set low $reference
    while {$low > 0 && [lindex $inside $low-1]} {
        incr low -1
    }
    set high $reference
    while {$high < [llength $rows] - 1 && [lindex $inside $high+1]} {
        incr high
    }
    return [list [lindex $rows $low 0] [lindex $rows $high 0]]
}

# code at which the trim bench ran at a corner, the same at each of its supplies
proc sheet::trimmed_code {figures corner} {
    set codes {}
    if {[dict exists $figures trim]} {
        dict for {folder names} [dict get $figures trim] {
            if {($folder eq $corner || [string match ${corner}_* $folder]) && [dict exists $names code]} {
                lappend codes [expr {int([dict get $names code])}]
            }
        }
    }
    set codes [lsort -integer -unique $codes]
    if {[llength $codes] != 1} {
        error "the trim bench at $corner trimmed to '$codes'"
    }
    return [lindex $codes 0]
}

# a branch as its pin: 1 or iout1 is iout1
proc sheet::output_name {branch} {
    return [expr {[string is integer -strict $branch] ? "iout$branch" : $branch}]
}

# rows {corner branch value} as a table of corners against branches
proc sheet::branch_table {rows} {
    set branches [lsort -dictionary -unique [lmap entry $rows {lindex $entry 1}]]
    set lines {}
    foreach corner [corners_in $rows] {
        set values [dict create]
        foreach entry [at_corner $rows $corner] {
            dict set values [lindex $entry 1] [number [lindex $entry 2]]
        }
        lappend lines [list $corner {*}[lmap branch $branches {
            expr {[dict exists $values $branch] ? [dict get $values $branch] : "none"}
        }]]
    }
    return [table [list corner {*}[lmap branch $branches {output_name $branch}]] $lines]
}

proc sheet::section_noise {integrated spectrum} {
    set text "## Output noise\n\n"
    if {$integrated ne ""} {
        append text "The noise current of each output, integrated from 10 Hz to 1 MHz, is given in nA rms.\n\n"
        append text [branch_table [dict get $integrated rows]]
        append text "\n\nSource: [source_text $integrated doc/sweeps/noise_integrated.csv].\n\n"
    } else {
        append text "Integrated noise: [not_recorded noise_integrated.csv].\n\n"
    }
    if {$spectrum ne ""} {
        append text "The spectrum shows the worst output at each frequency.\n\n!\[output noise spectrum\](plots/spectrum.png)\n\n"
        append text "Source: [source_text $spectrum doc/sweeps/spectrum.csv].\n\n"
    } else {
        append text "Spectrum: [not_recorded spectrum.csv].\n\n"
    }
    return $text
}

proc sheet::section_output {zout compliance} {
    variable compliance_tolerance
    variable load_v
    set text "## Output impedance and compliance\n\n"
    if {$zout ne ""} {
        append text "Output impedance of each branch, in Mohm:\n\n[branch_table [dict get $zout rows]]\n\n"
        append text "Source: [source_text $zout doc/sweeps/zout.csv].\n\n"
    } else {
        append text "Output impedance: [not_recorded zout.csv].\n\n"
    }
    if {$compliance ne ""} {
        set rows {}
        foreach corner [corners_in [dict get $compliance rows]] {
            set points [lmap entry [at_corner [dict get $compliance rows] $corner] {lrange $entry 1 end}]
            set swept [lmap point $points {lindex $point 0}]
            set ends [list [tcl::mathfunc::min {*}$swept] [tcl::mathfunc::max {*}$swept]]
            set row [list $corner]
            foreach value [compliance $points] end $ends {
                lappend row [expr {$value == $end ? "[number $value] (end of the sweep)" : [number $value]}]
            }
            lappend rows $row
        }
        append text "The compliance range is the span of output voltage over which every output stays within [number [expr {100 * $compliance_tolerance}]] % of its current at $load_v V.\n\n"
        append text "[table {corner {lowest output, V} {highest output, V}} $rows]\n\n"
        append text "Source: [source_text $compliance doc/sweeps/compliance.csv].\n\n"
    } else {
        append text "Compliance: [not_recorded compliance.csv].\n\n"
    }
    return $text
}

proc sheet::section_pairs {config pairs} {
    set spec [named $config spec mismatch]
    set text "## Output matching\n\n"
    if {$pairs eq ""} {
        return "$text[string totitle [not_recorded pairs.csv]].\n\n"
    }
    set names [lsort -unique [lmap entry [dict get $pairs rows] {lindex $entry 1}]]
    set rows {}
    foreach corner [corners_in [dict get $pairs rows]] {
        set entries [at_corner [dict get $pairs rows] $corner]
        set samples [lsort -unique [lmap entry $entries {expr {int([lindex $entry 3])}}]]
        set values [dict create]
        foreach entry $entries {
            dict set values [lindex $entry 1] [lindex $entry 2]
        }
        set worst [tcl::mathfunc::max {*}[dict values $values]]
        lappend rows [list $corner [join $samples /] {*}[lmap name $names {
            expr {[dict exists $values $name] ? [number [dict get $values $name]] : "none"}
        }] "[number $worst] ([number [expr {3 * $worst}]])" [number [margin $spec $worst]]]
    }
    append text "Sigma of the difference of each pair of outputs, 100·(Ia - Ib)/mean in %, untrimmed, over fixed-seed mismatch samples. The specification's limit is [limit_text $spec].\n\n"
    append text [table [list corner samples {*}$names {worst (3σ)} margin] $rows]
    append text "\n\nSource: [source_text $pairs doc/sweeps/pairs.csv].\n\n"
    return $text
}

proc sheet::section_codes {codes_transistor codes_model figures} {
    set text "## Trim\n\n"
    if {$codes_transistor eq ""} {
        return "$text[string totitle [not_recorded codes_transistor.csv]].\n\n"
    }
    set rows [dict get $codes_transistor rows]
    set corners [corners_in $rows]
    set summary {}
    set means [dict create]
    foreach corner $corners {
        set entries [lsort -index 1 -real [at_corner $rows $corner]]
        if {[llength $entries] != 16} {
            error "codes_transistor.csv has [llength $entries] codes at $corner"
        }
        set currents [lmap entry $entries {sweeps::mean [lrange $entry 2 end]}]
        dict set means $corner $currents
        set figures_of [sweeps::code_figures $currents]
        set trimmed [trimmed_code $figures $corner]
        set row [list $corner $trimmed [number [dict get $figures_of low] 4] [number [dict get $figures_of high] 4] \
            [number [dict get $figures_of smallest_step_pct]] [number [dict get $figures_of largest_step_pct]] \
            [expr {[dict get $figures_of monotonic] ? "yes" : "no"}]]
        if {$codes_model ne ""} {
            set differences {}
            foreach entry [at_corner [dict get $codes_model rows] $corner] {
                lassign $entry - code source current
                if {$source eq "model"} {
                    set code [expr {int($code)}]
                    lappend differences [expr {100.0 * abs($current / [lindex $currents $code] - 1.0)}]
                }
            }
            if {[llength $differences] != 16} {
                error "codes.csv has [llength $differences] model codes at $corner"
            }
            lappend row [number [tcl::mathfunc::max {*}$differences]]
        }
        lappend summary $row
    }
    append text "A part is trimmed once, at 27 C and 1.8 V, to the code whose mean output is nearest 20 uA, and keeps that code at every supply and temperature. A higher code gives more current. A step is the change of the mean output from one code to the next, in percent of the lower code's current.\n\n"
    set header {corner {trimmed code} {code 0, uA} {code 15, uA} {smallest step, %} {largest step, %} monotonic}
    if {$codes_model ne ""} {
        lappend header {model against transistors, largest difference, %}
    }
    append text "[table $header $summary]\n\n"
    set table_rows {}
    for {set code 0} {$code < 16} {incr code} {
        set row [list $code]
        foreach corner $corners {
            set value [number [lindex [dict get $means $corner] $code] 4]
            if {$code == [trimmed_code $figures $corner]} {
                set value "**$value**"
            }
            lappend row $value
        }
        lappend table_rows $row
    }
    append text "Mean output current in uA at every code, 27 C and 1.8 V; the trimmed code is in bold.\n\n"
    append text "[table [list code {*}$corners] $table_rows]\n\n"
    if {$codes_model ne ""} {
        append text "!\[output current against code\](plots/codes.png)\n\n"
    }
    append text "Source: [source_text $codes_transistor doc/sweeps/codes_transistor.csv]"
    if {$codes_model ne ""} {
        append text "; the model's codes, [source_text $codes_model doc/sweeps/codes.csv]"
    } else {
        append text "; the model's codes: [not_recorded codes.csv]"
    }
    append text ".\n\n"
    return $text
}

proc sheet::section_temperature {temperature gm} {
    set text "## Temperature\n\n"
    if {$temperature eq ""} {
        append text "Current against temperature: [not_recorded temperature.csv].\n\n"
    } else {
        set rows [dict get $temperature rows]
        set points {}
        set model [dict create]
        foreach row $rows {
            lassign $row corner vdd temp source current
            set key [list $corner [format %.2f $vdd] [expr {int($temp)}]]
            if {$source eq "model"} {
                dict set model $key $current
            } else {
                dict set points $key $current
            }
        }
        set table_rows {}
        set cold {}
        foreach corner [corners_in $rows] {
            foreach temp {-40 27 85} {
                set row [list $corner $temp]
                set key [list $corner 1.80 $temp]
                lappend row [expr {[dict exists $model $key] ? [number [dict get $model $key] 4] : "none"}]
                foreach vdd {1.62 1.80 1.98} {
                    set other [list $corner $vdd $temp]
                    lappend row [expr {[dict exists $points $other] ? [number [dict get $points $other] 4] : "none"}]
                }
                if {[dict exists $model $key] && [dict exists $points $key]} {
                    lappend row [number [expr {100.0 * ([dict get $model $key] / [dict get $points $key] - 1.0)}]]
                } else {
                    lappend row "none"
                }
                if {$temp == -40 && [dict exists $points $key]} {
                    lappend cold [dict get $points $key]
                }
                lappend table_rows $row
            }
        }
        append text "A trimmed part holds the replica's gm, not its current, over temperature, so the current follows vr/R and moves away from 20 uA at both ends of the range."
        if {[llength $cold] > 0} {
            append text " At -40 C and 1.8 V a trimmed part carries [number [tcl::mathfunc::min {*}$cold]] to [number [tcl::mathfunc::max {*}$cold]] uA over the corners."
        }
        append text " The model has no supply dependence, so its curves at 1.62 and 1.98 V equal the one at 1.8 V and only the transistor points check the supply.\n\n"
        append text "!\[output current against temperature\](plots/temperature.png)\n\n"
        append text "Mean output current in uA, at the trimmed code:\n\n"
        append text "[table {corner {temperature, C} {model, 1.8 V} {transistors, 1.62 V} {transistors, 1.8 V} {transistors, 1.98 V} {model against transistors at 1.8 V, %}} $table_rows]\n\n"
        append text "Source: [source_text $temperature doc/sweeps/temperature.csv].\n\n"
    }
    if {$gm eq ""} {
        append text "Replica gm against temperature: [not_recorded gm.csv].\n\n"
        return $text
    }
    set values [dict create]
    foreach row [dict get $gm rows] {
        lassign $row corner temp source conductance
        dict set values [list $corner [expr {$source eq "model" ? "model" : "transistors"}] [expr {int($temp)}]] $conductance
    }
    set table_rows {}
    foreach corner [corners_in [dict get $gm rows]] {
        foreach temp {-40 27 85} {
            set row [list $corner $temp]
            foreach kind {model transistors} {
                set key [list $corner $kind $temp]
                set room [list $corner $kind 27]
                if {[dict exists $values $key] && [dict exists $values $room]} {
                    set value [dict get $values $key]
                    lappend row [number $value 4] [number [expr {100.0 * ($value / [dict get $values $room] - 1.0)}]]
                } else {
                    lappend row none none
                }
            }
            lappend table_rows $row
        }
    }
    append text "The gm of an nfet_01v8 replica diode (W/L = 56/8, at the density of the core's M1) on output 1, at 1.8 V, and its change from the 27 C value:\n\n"
    append text "[table {corner {temperature, C} {model gm, uS} {model change, %} {transistor gm, uS} {transistor change, %}} $table_rows]\n\n"
    append text "Source: [source_text $gm doc/sweeps/gm.csv].\n\n"
    return $text
}

proc sheet::section_loop {loop} {
    set text "## V-to-I loop\n\n"
    if {$loop eq ""} {
        return "$text[string totitle [not_recorded loop.csv]].\n\n"
    }
    append text "Loop gain and phase with the output lines attached, broken at the OTA's inverting input by double injection. The phase margin, crossover and gain margin at every corner are rows of the figures table.\n\n"
    append text "!\[loop gain and phase\](plots/loop.png)\n\n"
    append text "Source: [source_text $loop doc/sweeps/loop.csv].\n\n"
    return $text
}

proc sheet::section_startup {config startup views} {
    set figures [dict get $views extracted_figures]
    set text "## Start-up and supply current\n\n"
    if {$startup eq ""} {
        append text "Start-up waveform: [not_recorded startup.csv].\n\n"
    } else {
        append text "Each output from power-up on a 10 us supply ramp at [join [corners_in [dict get $startup rows]] {, }], with no help from outside the IP.\n\n"
        append text "!\[start-up\](plots/startup.png)\n\n"
        append text "Source: [source_text $startup doc/sweeps/startup.csv].\n\n"
    }
    set rows {}
    foreach corner [array_of $config corner] {
        set folder [dict get $corner name]
        if {![dict exists $figures startup $folder]} {
            lappend rows [list $folder [missing "startup figures at $folder"] "" "" ""]
            continue
        }
        set names [dict get $figures startup $folder]
        foreach name {code iq_ua settle_us inject_na} {
            if {![dict exists $names $name]} {
                error "the startup bench at $folder printed no $name"
            }
        }
        lappend rows [list $folder [expr {int([dict get $names code])}] [number [dict get $names iq_ua]] \
            [number [dict get $names settle_us]] [number [dict get $names inject_na]]]
    }
    append text "The startup bench of the record gives the supply current less the four outputs at every corner, from the same transient as its settling time. The specification states the supply current at typical only, and the hot corners draw more.\n\n"
    append text "[table {corner code {supply current, uA} {settling after the ramp, us} {injection at the end, nA}} $rows]\n\n"
    append text "Source: [join [dict get $views extracted_table sources] { and }], [dict get $views run_text] (`doc/runs/extracted_figures.csv`).\n\n"
    return $text
}

# the slow ramp and brown-out page of make ramps, its table carried over as it stands
proc sheet::section_ramps {path} {
    set text "## Slow supply ramp and brown-out\n\n"
    if {![file readable $path]} {
        return "${text}Not recorded, `doc/ramps.md` is missing.\n\n"
    }
    set lines [split [sweeps::slurp $path] \n]
    set rows [lsearch -all -inline -glob $lines "|*"]
    set made [lsearch -inline -glob $lines "Generated by `make ramps`*"]
    set description [lsearch -inline -regexp $lines {^[A-Z]}]
    if {[llength $rows] < 3 || $description eq $made || ![regexp {on (\d{4}-\d\d-\d\d)\.} $made -> date]} {
        error "no description, table or generated line in $path"
    }
    append text "$description\n\n[join $rows \n]\n\n"
    append text "Source: extracted bank, `make ramps` of $date (`doc/ramps.md`).\n\n"
    return $text
}

# plots: data files and gnuplot scripts under build/datasheet, pictures under doc/plots
proc sheet::gnuplot {name key script} {
    variable root
    set work [file join $root build datasheet]
    set path [file join $work $name.gp]
    set picture [file join $root $sheet::output_dir plots $name.png]
    file mkdir [file dirname $picture]
    sweeps::spill $path "set terminal pngcairo size 640,400 font 'sans,9'\nset output '$picture'\nset grid\nset key inside $key box opaque\n$script"
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $path: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no $picture"
    }
}

proc sheet::data {name rows} {
    variable root
    set path [file join $root build datasheet $name.dat]
    sweeps::spill $path "[join [lmap row $rows {join $row { }}] \n]\n"
    return $path
}

# the model as a line and the transistor points on it, a colour a corner, from rows
# {corner x source y}
proc sheet::model_series {rows name} {
    set series {}
    set index 0
    foreach corner [corners_in $rows] {
        incr index
        set model {}
        set points {}
        foreach row [at_corner $rows $corner] {
            lassign $row - x source y
            if {$source eq "model"} {
                lappend model [list $x $y]
            } else {
                lappend points [list $x $y]
            }
        }
        lappend series "'[data ${name}_model_$corner $model]' with lines linecolor $index title '$corner' noenhanced"
        lappend series "'[data ${name}_points_$corner $points]' with points linecolor $index pointtype 7 notitle"
    }
    return [join $series {, }]
}

proc sheet::plot_temperature {temperature} {
    set rows {}
    foreach row [dict get $temperature rows] {
        lassign $row corner vdd temp source current
        if {abs($vdd - 1.8) < 1e-6} {
            lappend rows [list $corner $temp $source $current]
        }
    }
    gnuplot temperature {left top} "set xrange \[-45:90\]\nset xlabel 'temperature, C'\nset ylabel 'output current, uA'\nset title 'trimmed output current at 1.8 V (lines: model, points: transistors)'\nplot [model_series $rows temperature]\n"
}

proc sheet::plot_codes {codes} {
    gnuplot codes {left top} "set xlabel 'trim code'\nset ylabel 'output current, uA'\nset title 'output current at 27 C and 1.8 V (lines: model, points: transistors)'\nset xrange \[-0.5:15.5\]\nplot [model_series [dict get $codes rows] codes]\n"
}

proc sheet::plot_spectrum {spectrum} {
    set series {}
    set index 0
    foreach corner [corners_in [dict get $spectrum rows]] {
        incr index
        set rows [lmap row [at_corner [dict get $spectrum rows] $corner] {
            list [lindex $row 1] [tcl::mathfunc::max {*}[lrange $row 2 end]]
        }]
        lappend series "'[data spectrum_$corner [lsort -real -index 0 $rows]]' with lines linecolor $index title '$corner' noenhanced"
    }
    gnuplot spectrum {right top} "set logscale xy\nset format x '10^{%T}'\nset xlabel 'frequency, Hz'\nset ylabel 'output noise, pA/rtHz'\nset title 'worst output current noise'\nplot [join $series {, }]\n"
}

proc sheet::plot_loop {loop} {
    set gains {}
    set phases {}
    set index 0
    foreach corner [corners_in [dict get $loop rows]] {
        incr index
        set path [data loop_$corner [lmap row [lsort -real -index 1 [at_corner [dict get $loop rows] $corner]] {lrange $row 1 end}]]
        lappend gains "'$path' using 1:2 with lines linecolor $index title '$corner' noenhanced"
        lappend phases "'$path' using 1:3 with lines linecolor $index notitle"
    }
    gnuplot loop {right top} "set multiplot layout 2,1\nset logscale x\nset format x '10^{%T}'\nset ylabel 'gain, dB'\nset title 'V-to-I loop gain and phase'\nplot [join $gains {, }]\nset xlabel 'frequency, Hz'\nset ylabel 'phase, deg'\nunset title\nunset key\nplot [join $phases {, }]\nunset multiplot\n"
}

proc sheet::plot_startup {startup} {
    set series {}
    set index 0
    foreach corner [corners_in [dict get $startup rows]] {
        incr index
        set path [data startup_$corner [lmap row [at_corner [dict get $startup rows] $corner] {lrange $row 1 end}]]
        foreach column {3 4 5 6} {
            set title [expr {$column == 3 ? "title '$corner, outputs' noenhanced" : "notitle"}]
            lappend series "'$path' using 1:$column with lines linecolor $index $title"
        }
        lappend series "'$path' using 1:2 axes x1y2 with lines dashtype 2 linecolor $index title '$corner, vdd' noenhanced"
    }
    gnuplot startup {right bottom} "set xlabel 'time, us'\nset ylabel 'output current, uA'\nset y2label 'vdd, V'\nset y2tics\nset y2range \[0:2\]\nset xrange \[0:60\]\nset title 'start-up on a 10 us supply ramp'\nplot [join $series {, }]\n"
}

# a, b and c
proc sheet::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc sheet::supply_range {config} {
    set supplies {}
    foreach corner [array_of $config corner] {
        lappend supplies [dict get $corner vdd]
    }
    foreach spec [array_of $config spec] {
        if {[dict exists $spec at vdd]} {
            lappend supplies {*}[dict get $spec at vdd]
        }
    }
    return [list [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]]
}

proc sheet::temperature_range {config} {
    set temps [lmap corner [array_of $config corner] {dict get $corner temp}]
    return [list [tcl::mathfunc::min {*}$temps] [tcl::mathfunc::max {*}$temps]]
}

# estimated wire loads of the top, as "name value" pairs
proc sheet::wire_loads {} {
    variable root
    set loads {}
    foreach line [split [sweeps::slurp [file join $root spice calmbias.spice]] \n] {
        if {[regexp {^(cw_\w+)\s+\S+\s+\S+\s+(\S+)} $line -> name value]} {
            lappend loads "$name $value"
        }
    }
    if {[llength $loads] == 0} {
        error "no estimated wire loads in spice/calmbias.spice"
    }
    return $loads
}

proc sheet::section_front {config} {
    lassign [supply_range $config] low high
    lassign [temperature_range $config] cold hot
    set text "# libcalmbias datasheet

libcalmbias is a low-noise constant-gm bias for the LNA and VCO of a SKY130 2.4 GHz receiver. A beta-multiplier core (K = 16) sets a voltage vr across its res_high_po resistor. A folded-cascode OTA and an nfet_01v8 pass device force vr across a 4-bit trimmed res_high_po string R, and a wide-swing cascoded pfet_01v8 bank copies the string's current to four outputs. Each output carries I = m·vr/R, where m is its copy ratio of 1. Because vr comes from a constant-gm core, an nfet biased by one output holds its gm nearly constant over temperature (the table under Temperature), while the current itself follows vr/R. The OTA's only load is a MIM capacitor with a series resistor on the pass gate, which sets the loop's dominant pole and filters the OTA's noise.

The Verilog-A model (`model/calmbias.va`) gives each output I_k = m_k·vr(T)/R(code, T) with a noise density kf_k/f + sw_k. Its parameters come from block runs at each corner (the `model` bench), and its sweeps below carry the transistor points that check them.

## Pins

| pin | direction | level |
|---|---|---|
| vdd | supply | [format %g $low] to [format %g $high] V |
| vss | supply | ground |
| trim0 .. trim3 | input | static code, vss or vdd; trim3 is the most significant bit and a higher code gives more current |
| iout1 .. iout4 | output | 20 uA after trim, sourced from vdd into a load near $sheet::load_v V |

## Operating conditions

The IP runs from [format %g $low] to [format %g $high] V over [format %g $cold] to [format %g $hot] C. Each output drives 20 pF of line (four sections of 25 ohm and 5 pF) into a cascode load held at $sheet::load_v V, and every figure below is taken with that load unless its section says otherwise. The trim pins are driven from the supply through 1 kohm. The figures are held at these corners:

"
    set rows {}
    foreach corner [array_of $config corner] {
        set passives typical
        if {[dict exists $corner res]} {
            set passives "[dict get $corner res] resistors, [dict get $corner cap] capacitors"
        }
        lappend rows [list [dict get $corner name] [dict get $corner process] [format %g [dict get $corner vdd]] [format %g [dict get $corner temp]] $passives]
    }
    append text "[table {corner process {supply, V} {temperature, C} passives} $rows]\n\n"
    return $text
}

proc sheet::section_limits {config views temperature pairs} {
    set spec [named $config spec mismatch]
    set loads [join [lmap load [wire_loads] {join $load { = }}] {, }]
    set text "## What the figures leave out

- The kit's res_high_po model carries no 1/f noise, so the noise of the core's resistor and of the trim string is thermal only.
- Only the mirror bank is drawn. Its extraction carries capacitance only, and the core, start-up, OTA and V-to-I blocks are simulated from their schematics. The wiring between blocks is estimated in `spice/calmbias.spice` ($loads).
- Mismatch is sampled at [join [row_corners $config $spec] {, }] in CI ([dict get $spec samples] samples)"
    if {$pairs ne ""} {
        set corners [corners_in [dict get $pairs rows]]
        set samples [lsort -unique [lmap entry [dict get $pairs rows] {expr {int([lindex $entry 3])}}]]
        append text " and for every pair at [words $corners] with [join $samples /] samples by `make mismatch-corners` (`doc/mismatch.md`)"
    } else {
        append text " and for every pair by `make mismatch-corners` (`doc/mismatch.md`)"
    }
    append text ".
- The supply current row is the specification's figure at typical. The hot corners draw more (the table under Start-up and supply current).
"
    if {$temperature ne ""} {
        set cold {}
        foreach row [dict get $temperature rows] {
            lassign $row corner vdd temp source current
            if {$source ne "model" && $temp == -40 && abs($vdd - 1.8) < 1e-6} {
                lappend cold $current
            }
        }
        if {[llength $cold] > 0} {
            append text "- A trimmed part carries [number [tcl::mathfunc::min {*}$cold]] to [number [tcl::mathfunc::max {*}$cold]] uA at -40 C, because a constant-gm bias holds gm, not current. The 20 uA of the trim rows holds at 27 C.\n"
        }
    } else {
        append text "- A trimmed part carries less than 20 uA at -40 C, because a constant-gm bias holds gm, not current (the figures: [not_recorded temperature.csv]).\n"
    }
    append text "- The model has no supply dependence and no start-up, so its temperature curves at 1.62 and 1.98 V are checked by the transistor points only.\n\n"
    return $text
}

proc sheet::section_sources {config views tables} {
    set rows {}
    foreach view {schematic extracted} command [list \
            "signoff sim signoff/calmbias.toml [join [row_benches $config] { }] --schematic" \
            "signoff run signoff/calmbias.toml --only spec"] {
        set table [dict get $views ${view}_table]
        lappend rows [list "`doc/runs/$view.csv`" "`make record` (`$command`)" [dict get $table commit] [join [dict get $table sources] { and }]]
    }
    dict for {name table} $tables {
        if {$table eq ""} {
            lappend rows [list "`doc/sweeps/$name`" "" "" "missing"]
        } else {
            lappend rows [list "`doc/sweeps/$name`" "`make [dict get $table target]`" [dict get $table commit] [join [dict get $table sources] { and }]]
        }
    }
    return "## Sources\n\nEvery figure on this page is read from these files, and none is typed in.\n\n[table {file {made by} commit source} $rows]\n"
}

proc sheet::section_figures {config views} {
    set typical [lindex [lmap corner [array_of $config corner] {
        expr {[dict get $corner process] eq "tt" ? [dict get $corner name] : [continue]}
    }] 0]
    set spec [named $config spec mismatch]
    return "## Figures

Every row of the specification and the project's own rows, from the recorded runs. Each figure is given on the schematic and with the mirror bank's extraction in its place (extracted), at typical ($typical) and at its worst corner. The worst is the value with the least margin over the corners at which the row is held, and the margin is the distance inside the limit in the row's unit, the smaller of the two views'. The mismatch row is a sigma over [dict get $spec samples] samples, given with its 3 sigma. The code is the trim code at which the bench ran.

[figures_table $config $views]

"
}

# the benches that the rows use, in the order of the rows
proc sheet::row_benches {config} {
    set benches {}
    foreach spec [array_of $config spec] {
        set bench [lindex [split [dict get $spec figure] .] 0]
        if {$bench ni $benches} {
            lappend benches $bench
        }
    }
    return $benches
}

proc sheet::record_views {} {
    variable root
    set views [dict create]
    foreach view {schematic extracted} {
        set table [read_values [file join $root doc runs $view.csv]]
        set figures [read_figures [file join $root doc runs ${view}_figures.csv]]
        dict set views $view $table
        dict set views ${view}_table $table
        dict set views ${view}_figures [dict get $figures figures]
    }
    set commits [lsort -unique [list [dict get $views schematic commit] [dict get $views extracted commit]]]
    dict set views run_text "`make record` on [join $commits { and }]"
    return $views
}

proc sheet::generate {} {
    variable root
    variable config
    variable missing
    set missing {}
    set settings [read_config $config]
    set views [record_views]

    set tables [dict create]
    foreach {name columns numeric} {
        temperature.csv {corner vdd temp_c source i_ua} {vdd temp_c i_ua}
        codes.csv {corner code source i_ua} {code i_ua}
        gm.csv {corner temp_c source gm_us} {temp_c gm_us}
        codes_transistor.csv {corner code i1_ua i2_ua i3_ua i4_ua} {code i1_ua i2_ua i3_ua i4_ua}
        spectrum.csv {corner freq_hz in1_pa in2_pa in3_pa in4_pa} {freq_hz in1_pa in2_pa in3_pa in4_pa}
        noise_integrated.csv {corner branch in_rms_na} {in_rms_na}
        loop.csv {corner freq_hz gain_db phase_deg} {freq_hz gain_db phase_deg}
        startup.csv {corner time_us vdd_v i1_ua i2_ua i3_ua i4_ua} {time_us vdd_v i1_ua i2_ua i3_ua i4_ua}
        compliance.csv {corner vout_v i1_ua i2_ua i3_ua i4_ua} {vout_v i1_ua i2_ua i3_ua i4_ua}
        zout.csv {corner branch zout_mohm} {zout_mohm}
        pairs.csv {corner pair sigma_pct samples} {sigma_pct samples}
    } {
        dict set tables $name [sweep $name $columns $numeric]
    }
    set extracted_figures [dict get $views extracted_figures]

    set page [section_front $settings]
    append page [section_figures $settings $views]
    append page [section_noise [dict get $tables noise_integrated.csv] [dict get $tables spectrum.csv]]
    append page [section_output [dict get $tables zout.csv] [dict get $tables compliance.csv]]
    append page [section_pairs $settings [dict get $tables pairs.csv]]
    append page [section_codes [dict get $tables codes_transistor.csv] [dict get $tables codes.csv] $extracted_figures]
    append page [section_temperature [dict get $tables temperature.csv] [dict get $tables gm.csv]]
    append page [section_loop [dict get $tables loop.csv]]
    append page [section_startup $settings [dict get $tables startup.csv] $views]
    append page [section_ramps [file join $root doc ramps.md]]
    append page [section_limits $settings $views [dict get $tables temperature.csv] [dict get $tables pairs.csv]]
    append page [section_sources $settings $views $tables]

    foreach {name plot} {
        temperature.csv plot_temperature codes.csv plot_codes spectrum.csv plot_spectrum
        loop.csv plot_loop startup.csv plot_startup
    } {
        if {[dict get $tables $name] ne ""} {
            $plot [dict get $tables $name]
        }
    }

    set first "<!-- generated by make datasheet (tclsh doc/datasheet.tcl) on commit [sweeps::commit] from doc/runs and doc/sweeps; do not edit by hand -->"
    sweeps::spill [file join $root $sheet::output_dir datasheet.md] "$first\n$page"
    return $missing
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            benches {
                puts [join [sheet::row_benches [sheet::read_config $sheet::config]] { }]
                set missing {}
            }
            "" {
                set missing [sheet::generate]
            }
            default {
                error "usage: datasheet.tcl \[benches\]"
            }
        }
    } message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
    if {[llength $missing] > 0} {
        puts stderr "datasheet.tcl: doc/datasheet.md is written, but these figures are not recorded:"
        foreach item $missing {
            puts stderr "  $item"
        }
        exit 1
    }
}
