namespace eval sheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable sweeps_dir doc/sweeps
    variable runs_dir doc/runs
    variable output_dir doc
    # compliance: every output within this fraction of its current at the 0.9 V load
    variable compliance_tolerance 0.01
    variable load_v 0.9
    variable missing {}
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

proc sheet::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc sheet::missing {what} {
    variable missing
    lappend missing $what
    return "not recorded ($what)"
}

proc sheet::not_recorded {name} {
    return [missing "`$name` is missing"]
}

# a generated file of doc/sweeps or doc/runs, or "" when it is not there yet
proc sheet::recorded {folder name columns numeric} {
    variable root
    set path [file join $root $folder $name]
    if {![file exists $path]} {
        not_recorded $folder/$name
        return ""
    }
    return [sweeps::read_table $path $columns $numeric]
}

proc sheet::sweep {name columns numeric} {
    variable sweeps_dir
    return [recorded $sweeps_dir $name $columns $numeric]
}

proc sheet::source_text {table path} {
    return "[join [dict get $table sources] { and }], `make [dict get $table target]` on commit [dict get $table commit] (`$path`)"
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

# doc/runs/NAME_figures.csv as bench -> folder -> figure -> value
proc sheet::bench_figures {table} {
    set figures [dict create]
    foreach row [dict get $table rows] {
        lassign $row bench where figure value
        dict set figures $bench $where $figure $value
    }
    return $figures
}

# one figure of a bench at each corner that printed it, as {corner value} in corner order
proc sheet::per_corner {figures bench name corners} {
    set found {}
    foreach corner $corners {
        if {[dict exists $figures $bench $corner $name]} {
            lappend found $corner [dict get $figures $bench $corner $name]
        }
    }
    return $found
}
