proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# a deck as signoff would run it: title, corner header, cells, then the body with rooted includes;
# each name of values replaces the value of its one '.param NAME=' line. A file written into the
# run folder (a model card) is included from there.
proc compose {deck header netlist {values {}}} {
    global root dir
    set lines [split [slurp $deck] \n]
    set body {}
    set seen [dict map {name value} $values {string cat 0}]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative" && ![file exists [file join $dir $path]]} {
            set line ".include [file join $root $path]"
        } elseif {[regexp {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> name] && [dict exists $values $name]} {
            set line ".param $name=[dict get $values $name]"
            dict incr seen $name
        }
        lappend body $line
    }
    dict for {name count} $seen {
        if {$count != 1} {
            fail "$deck needs exactly one '.param $name=' line"
        }
    }
    return "[lindex $lines 0]\n$header\n.include $netlist\n[join $body \n]\n"
}

# ngspice in dir, where the deck writes its files; any error line voids the run
proc ngspice_run {dir name text} {
    return [dict get [ngspice_together $dir [list $name $text]] $name]
}

# several decks at once, each its own ngspice process on one thread, in dir; their logs by name.
# stderr has a file of its own: ngspice buffers stdout, so a note on stderr can land inside a
# printed figure when both share one file
proc ngspice_together {dir jobs} {
    set dir [file normalize $dir]
    set running {}
    foreach {name text} $jobs {
        spill [file join $dir $name.sp] $text
        set command "cd [list $dir] && exec ngspice -b [list $name.sp] > [list $name.log] 2> [list $name.err]"
        dict set running $name [open |[list sh -c "( $command ); echo \$?"] r]
    }
    set logs {}
    set failures {}
    dict for {name channel} $running {
        set status [string trim [read $channel]]
        close $channel
        if {$status ne "0"} {
            lappend failures "ngspice failed on [file join $dir $name.sp]: exit status '$status'"
            continue
        }
        set log [slurp [file join $dir $name.log]]
        set notes [slurp [file join $dir $name.err]]
        foreach line [split "$log\n$notes" \n] {
            if {[regexp -nocase {^\s*error\y} $line] || [string match "*simulation(s) aborted*" $line]} {
                lappend failures "[file join $dir $name.sp]: $line"
                break
            }
        }
        dict set logs $name $log
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $logs
}

proc simulate {name text} {
    global dir
    if {[catch {ngspice_run $dir $name $text} log]} {
        fail $log
    }
    return $log
}

# decks that do not depend on each other, run at once
proc simulate_together {jobs} {
    global dir
    if {[catch {ngspice_together $dir $jobs} logs]} {
        fail $logs
    }
    return $logs
}
