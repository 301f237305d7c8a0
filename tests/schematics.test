package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the bank's sheet is what its script types out
test typed-mirror_bank {xschem/mirror_bank.sch equals the output of xschem/mirror_bank.tcl} -body {
    set typed [exec tclsh [file join $root xschem mirror_bank.tcl]]
    expr {"$typed\n" eq [slurp [file join $root xschem mirror_bank.sch]] || $typed eq [slurp [file join $root xschem mirror_bank.sch]]}
} -result 1

test typeout-1 {a terminal count that does not fit the symbol fails} -body {
    source [file join $root xschem typeout.tcl]
    typeout::schematic x {a} {{M1 nfet_01v8 1 1 1 {d g s} {}}}
} -returnCodes error -result {M1: 3 terminals for nfet_01v8}
test typeout-2 {an unknown device fails} -body {
    typeout::schematic x {a} {{X1 npn_05v5 1 1 1 {c b e} {}}}
} -returnCodes error -result {no symbol for npn_05v5}
test typeout-3 {a pfet's drain label sits below its origin} -body {
    set text [typeout::schematic x {a} {{M1 pfet_01v8 2 1 1 {dn gt sr bk} {}}}]
    list [regexp {lab_pin.sym\} 20 30 0 1 \{name=l1 lab=dn\}} $text] [regexp {lab_pin.sym\} 20 -30 0 1 \{name=l3 lab=sr\}} $text]
} -result {1 1}

cleanupTests
