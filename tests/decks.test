package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches decks.tcl]
set work [makeDirectory decks_work]

set divider "divider\nv1 a 0 1.8\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"

test run-1 {a printed figure comes back whole, with the right value} -body {
    set log [ngspice_run $work divider $divider]
    regexp -line {^v\(b\) = (\S+)$} $log -> value
    format %.4f $value
} -result 0.4500
test run-2 {an error that ngspice writes to stderr, exiting 0, still voids the run} -body {
    ngspice_run $work unknown "unknown\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuch + 1\nprint v(a)\n.endc\n.end\n"
} -returnCodes error -match glob -result {*unknown.sp: Error: RHS*}
test run-2b {a failed measure on stderr voids the run} -body {
    ngspice_run $work measure "measure\nv1 a 0 pwl(0 0 1u 1)\nr1 a 0 1k\n.control\ntran 10n 1u\nmeas tran x when v(a)=5\n.endc\n.end\n"
} -returnCodes error -match glob -result {*measure.sp: Error: measure*}
test run-3 {what ngspice writes to stderr stays out of the figures' log} -body {
    ngspice_run $work warned "warned\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nosuch)\nprint v(a)\n.endc\n.end\n"
    list [string match "*checkvalid*" [slurp [file join $work warned.err]]] \
        [string match "*checkvalid*" [slurp [file join $work warned.log]]]
} -result {1 0}

test together-1 {decks run at once each give their own figure} -body {
    set other [string map {3k 1k} $divider]
    set logs [ngspice_together $work [list first $divider second $other]]
    lmap name {first second} {
        regexp -line {^v\(b\) = (\S+)$} [dict get $logs $name] -> value
        format %.4f $value
    }
} -result {0.4500 0.9000}
test together-2 {one failing deck among good ones voids the set and is named} -body {
    ngspice_together $work [list good $divider bad "bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuch + 1\n.endc\n.end\n"]
} -returnCodes error -match glob -result {*bad.sp: Error: RHS*}
test together-3 {an ngspice that exits non-zero voids the set} -body {
    ngspice_together $work [list missing "missing\n.include no_such_file.sp\nv1 a 0 1\n.end\n"]
} -returnCodes error -match glob -result {*missing.sp*}

removeDirectory decks_work
cleanupTests
