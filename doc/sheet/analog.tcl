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

proc sheet::section_pairs {pairs} {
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
        }] "[number $worst] ([number [expr {3 * $worst}]])"]
    }
    append text "Sigma of the difference of each pair of outputs, 100·(Ia - Ib)/mean in %, untrimmed, over fixed-seed mismatch samples. The mismatch row of the figures table holds the sigma of one pair at tt.\n\n"
    append text [table [list corner samples {*}$names {worst (3σ)}] $rows]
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
        append text " The model's supply dependence is the core voltage's slope, fitted from the core alone at 1.62 and 1.98 V, and iptat's own, fitted from the PTAT generator alone; the transistor points check it.\n\n"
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
    append text "The gm of an nfet_01v8 replica diode (W/L = 89.6/12.8, at the density of the core's M1) on output 1, at 1.8 V, and its change from the 27 C value:\n\n"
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

proc sheet::section_startup {corners startup views} {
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
    foreach folder [corners_in [dict get $corners rows]] {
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
    append text "The startup bench of the record gives the supply current less the six delivered outputs at every corner, from the same transient as its settling time, with the PTAT generator and mixer code 11 in. The specification states the supply current at typical, and the project's own row holds it at every corner.\n\n"
    append text "[table {corner code {supply current, uA} {settling after the ramp, us} {injection at the end, nA}} $rows]\n\n"
    append text "Source: [source_text [dict get $views extracted_figures_table] doc/runs/extracted_figures.csv].\n\n"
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
    set views [lsearch -inline -glob $lines "Netlists as simulated: *"]
    if {![regexp {^Netlists as simulated: (.*)\.$} $views -> views]} {
        error "no netlists line in $path"
    }
    append text "$description\n\n[join $rows \n]\n\n"
    append text "Source: [record::source_of_views $views], `make ramps` of $date (`doc/ramps.md`).\n\n"
    return $text
}

