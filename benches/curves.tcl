source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval curves {}

# two columns a line, "x y", as wrdata writes one real vector
proc curves::pairs_of {text} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "garbled line: '$line'"
        }
        lappend rows [lmap field $fields {measure::number $field}]
    }
    if {[llength $rows] < 2} {
        error "[llength $rows] points"
    }
    return $rows
}

proc curves::run_folder {out bench corner} {
    set folder [file join $out spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run of $bench at $corner under $out"
    }
    return $folder
}

proc curves::read_file {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    return [record::slurp $path]
}

proc curves::csv {rows} {
    return [join [lmap row $rows {join $row ,}] \n]
}

proc curves::format {value} {
    return [::format %.5g $value]
}

# the four branches' densities on one frequency grid, in pA/rtHz
proc curves::spectrum {out corners} {
    set rows [list {corner freq_hz in1_pa in2_pa in3_pa in4_pa}]
    foreach corner $corners {
        set folder [run_folder $out spectrum $corner]
        set branches {}
        foreach branch {1 2 3 4} {
            lappend branches [pairs_of [read_file [file join $folder spectrum$branch.txt]]]
        }
        set grid [lmap row [lindex $branches 0] {lindex $row 0}]
        foreach spectrum [lrange $branches 1 end] {
            if {[lmap row $spectrum {lindex $row 0}] ne $grid} {
                error "the branches' frequencies differ at $corner"
            }
        }
        for {set index 0} {$index < [llength $grid]} {incr index} {
            set row [list $corner [format [lindex $grid $index]]]
            foreach spectrum $branches {
                lappend row [format [expr {[lindex $spectrum $index 1] * 1e12}]]
            }
            lappend rows $row
        }
    }
    return [csv $rows]
}

# one figure a branch, NAME_1 to NAME_4, as a bench printed it at each corner
proc curves::branch_figures {out bench name corners} {
    set rows [list [list corner branch $name]]
    foreach corner $corners {
        set figures [record::corner_figures $out $bench $corner]
        foreach branch {1 2 3 4} {
            if {![dict exists $figures ${name}_$branch]} {
                error "$bench at $corner printed no ${name}_$branch"
            }
            lappend rows [list $corner $branch [format [dict get $figures ${name}_$branch]]]
        }
    }
    return [csv $rows]
}

proc curves::integrated {out corners} {
    return [branch_figures $out spectrum in_rms_na $corners]
}

proc curves::loop {out corners} {
    set rows [list {corner freq_hz gain_db phase_deg}]
    foreach corner $corners {
        set folder [run_folder $out loop $corner]
        set voltage [measure::spectra [read_file [file join $folder voltage.txt]] 2]
        set current [measure::spectra [read_file [file join $folder current.txt]] 1]
        foreach row [measure::bode [measure::loop_gain $voltage $current]] {
            lassign $row logf gain phase
            lappend rows [list $corner [format [expr {10.0 ** $logf}]] [format $gain] [format $phase]]
        }
    }
    return [csv $rows]
}

# supply and outputs on a grid of step seconds, each the last point at or before the grid time
proc curves::startup {out corners step} {
    set rows [list {corner time_us vdd_v i1_ua i2_ua i3_ua i4_ua}]
    foreach corner $corners {
        set folder [run_folder $out startup $corner]
        set outputs [measure::waveform [read_file [file join $folder outputs.txt]]]
        set supply [measure::waveform [read_file [file join $folder supply.txt]]]
        if {[llength [lindex $outputs 0]] != 7 || [llength [lindex $supply 0]] != 2} {
            error "startup at $corner: expected six outputs and one supply"
        }
        set end [lindex $outputs end 0]
        for {set index 0} {$index * $step <= $end * (1 + 1e-9)} {incr index} {
            set time [expr {$index * $step}]
            set row [list $corner [format [expr {$time * 1e6}]] [format [lindex [measure::at_time $supply $time] 1]]]
            # the curve shows iout1..4; imix and iptat are in the file for the settling figure
            foreach value [lrange [measure::at_time $outputs $time] 1 4] {
                lappend row [format [expr {$value * 1e6}]]
            }
            lappend rows $row
        }
    }
    return [csv $rows]
}

proc curves::compliance {out corners} {
    set rows [list {corner vout_v i1_ua i2_ua i3_ua i4_ua}]
    foreach corner $corners {
        set folder [run_folder $out compliance $corner]
        foreach row [measure::waveform [read_file [file join $folder compliance.txt]]] {
            if {[llength $row] != 5} {
                error "compliance at $corner: expected four outputs"
            }
            lappend rows [list $corner {*}[lmap value $row scale {1 1e6 1e6 1e6 1e6} {format [expr {$value * $scale}]}]]
        }
    }
    return [csv $rows]
}

proc curves::zout {out corners} {
    return [branch_figures $out compliance zout_mohm $corners]
}

proc curves::pairs {out corners} {
    set names {1-2 pair_pct 1-3 pair_13_pct 1-4 pair_14_pct 2-3 pair_23_pct 2-4 pair_24_pct 3-4 pair_34_pct}
    set rows [list {corner pair sigma_pct samples}]
    foreach corner $corners {
        set samples [record::sample_figures $out mismatch $corner]
        foreach figures $samples {
            foreach name [dict values $names] {
                if {![dict exists $figures $name]} {
                    error "a sample at $corner printed no $name"
                }
            }
        }
        foreach {pair name} $names {
            set values [lmap figures $samples {dict get $figures $name}]
            lappend rows [list $corner $pair [format [measure::sigma $values]] [llength $values]]
        }
    }
    return [csv $rows]
}

# iout1 and imix while the mixer code steps, on a grid of step seconds
proc curves::mix_step {out corners step} {
    set rows [list {corner time_us i1_ua imix_ua}]
    foreach corner $corners {
        set folder [run_folder $out mix_step $corner]
        set wave [measure::waveform [read_file [file join $folder steps.txt]]]
        if {[llength [lindex $wave 0]] != 4} {
            error "mix_step at $corner: expected iout1, imix and iref"
        }
        set end [lindex $wave end 0]
        for {set index 0} {$index * $step <= $end * (1 + 1e-9)} {incr index} {
            set time [expr {$index * $step}]
            lassign [measure::at_time $wave $time] - i1 imix
            lappend rows [list $corner [format [expr {$time * 1e6}]] [format [expr {$i1 * 1e6}]] [format [expr {$imix * 1e6}]]]
        }
    }
    return [csv $rows]
}

# iptat at each temperature that the ptat bench swept, at each supply, from its "at T C:" lines
proc curves::ptat {out corners} {
    set rows [list {corner vdd temp_c source iptat_ua}]
    foreach corner $corners {
        foreach supply {1.62 1.8 1.98} {
            set log [read_file [file join [run_folder $out ptat ${corner}_vdd_$supply] run.log]]
            set points [regexp -all -inline -line {^at (\S+) C: iptat (\S+) uA} $log]
            if {[llength $points] < 6 * 3} {
                error "ptat at $corner, $supply V: [expr {[llength $points] / 3}] temperatures"
            }
            foreach {- temp current} $points {
                lappend rows [list $corner $supply [format [measure::number $temp]] transistors [format [measure::number $current]]]
            }
        }
    }
    return [csv $rows]
}

# what the run simulated, from its netlists
proc curves::source_of {out} {
    return [record::source $out]
}

proc curves::commit {} {
    set hash [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append hash +dirty
    }
    return $hash
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv kind out target
    set corners [lrange $argv 3 end]
    if {[llength $corners] == 0 || $kind ni {spectrum integrated loop startup compliance zout pairs mix_step ptat}} {
        puts stderr "curves.tcl: spectrum|integrated|loop|startup|compliance|zout|pairs|mix_step|ptat OUT TARGET CORNER..."
        exit 2
    }
    if {[catch {
        if {$kind eq "startup"} {
            set body [curves::startup $out $corners 0.5e-6]
        } elseif {$kind eq "mix_step"} {
            set body [curves::mix_step $out $corners 0.2e-6]
        } else {
            set body [curves::$kind $out $corners]
        }
        set header "# generated by make $target on commit [curves::commit] (source: [curves::source_of $out])"
    } message]} {
        puts stderr "curves.tcl: $message"
        exit 1
    }
    puts $header
    puts $body
}
