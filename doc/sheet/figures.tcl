# a limit as signoff's table writes it ("at most 40", "at least 0.3, at most 3") as {min max},
# an absent bound empty
proc sheet::parse_limit {text} {
    set low ""
    set high ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at most (\S+)$} $part -> value] && $high eq ""} {
            set high [measure::number $value]
        } elseif {[regexp {^at least (\S+)$} $part -> value] && $low eq ""} {
            set low [measure::number $value]
        } else {
            error "garbled limit '$text'"
        }
    }
    return [list $low $high]
}

# distance inside the limit, in the row's unit; negative when the limit is missed
proc sheet::margin {limit value} {
    lassign [parse_limit $limit] low high
    set margins {}
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# the rows of both recorded runs, in the same order and with the same rows
proc sheet::paired_rows {schematic extracted} {
    set left [dict get $schematic rows]
    set right [dict get $extracted rows]
    if {[llength $left] != [llength $right]} {
        error "the schematic run has [llength $left] rows and the extracted run [llength $right]"
    }
    set pairs {}
    foreach a $left b $right {
        if {[lindex $a 0] ne [lindex $b 0] || [lindex $a 1] ne [lindex $b 1]} {
            error "the runs' rows differ: '[lindex $a 0]' against '[lindex $b 0]'"
        }
        lappend pairs [list $a $b]
    }
    return $pairs
}

proc sheet::worst_cell {row} {
    lassign $row - - worst - where
    if {$worst eq ""} {
        return "none"
    }
    return "[number $worst] ($where)"
}

proc sheet::figures_table {schematic extracted} {
    set lines {}
    foreach pair [paired_rows $schematic $extracted] {
        lassign $pair left right
        lassign $right about limit worst unit where least greatest status
        set margins {}
        foreach row $pair {
            if {[lindex $row 2] ne ""} {
                lappend margins [margin $limit [lindex $row 2]]
            }
        }
        if {[llength $margins] == 0} {
            set margin "none"
        } else {
            set least_margin [tcl::mathfunc::min {*}$margins]
            set margin [number $least_margin]
            if {$least_margin < 0} {
                append margin " (missed)"
            }
        }
        set span [expr {$least eq "" ? "none" : "[number $least] to [number $greatest]"}]
        lappend lines [list $about $limit $unit [worst_cell $left] [worst_cell $right] $span $margin $status]
    }
    return [table {row limit unit {worst, schematic} {worst, extracted} {range over corners, extracted} margin {status, extracted}} $lines]
}

# what the extracted record put in place of the schematic
proc sheet::extracted_words {sources} {
    switch -- $sources {
        {{extracted leaves}} {return "one with every leaf's extraction in place of its schematic"}
        {{extracted bank}} {return "one with the drawn mirror bank's extraction in place of its schematic"}
    }
    error "the extracted record simulated '[join $sources {, }]'"
}

proc sheet::section_figures {views} {
    set schematic [dict get $views schematic]
    set extracted [dict get $views extracted]
    return "## Figures

Every row of the specification and the project's own rows, from the two recorded runs: one on the schematic of every leaf, and [extracted_words [dict get $extracted sources]] (extracted). The worst is the value with the least margin over the corners at which the row is held, with the corner and conditions where it fell. The margin is the distance inside the limit, the smaller of the two runs'. A mismatch row is a sigma over fixed-seed samples.

[figures_table $schematic $extracted]

Source: [source_text $schematic doc/runs/schematic_rows.csv] and [source_text $extracted doc/runs/extracted_rows.csv].

"
}
