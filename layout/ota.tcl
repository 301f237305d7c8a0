set leaf ota
source [file join [file dirname [info script]] primitives.tcl]

# R1 and R2 as two 1.41/55 units each, interleaved; R3 and R4 as chains of eight, joined
# head to head and foot to foot in turn. lvs merges the series units into the schematic's one.
set wide {res res_high_po_1p41 1.41 55}
set narrow {res res_high_po_0p35 0.35 46.25}
set resistors [list [list {*}$wide vss vss] [list {*}$wide vss r1m] [list {*}$wide vss r2m] \
    [list {*}$wide s2 r2m] [list {*}$wide s1 r1m]]
foreach {foot head} {vss r3a r3b r3a r3b r3c r3d r3c r3d r3e r3f r3e r3f r3g s3 r3g} {
    lappend resistors [list {*}$wide $foot $head]
}
lappend resistors [list {*}$wide vss vss] [list {*}$narrow vss vss]
foreach {foot head} {vss r4a r4b r4a r4b r4c r4d r4c r4d r4e r4f r4e r4f r4g s4 r4g} {
    lappend resistors [list {*}$narrow $foot $head]
}
lappend resistors [list {*}$narrow vss vss]

# folding sinks as 20/5 units in ABBA between dummies, then the cascodes and bias nfets
set sinks {
    {dummy nfet_01v8_lvt 20 5 vss}
    {mos nfet_01v8_lvt 20 5 f1 vbn s1}
    {mos nfet_01v8_lvt 20 5 f2 vbn s2}
    {mos nfet_01v8_lvt 20 5 f2 vbn s2}
    {mos nfet_01v8_lvt 20 5 f1 vbn s1}
    {dummy nfet_01v8_lvt 20 5 vss}
    {mos nfet_01v8_lvt 20 3 mg vcn f1}
    {mos nfet_01v8_lvt 20 3 out vcn f2}
    {mos nfet_01v8_lvt 10 5 vbn vbn s3}
    {mos nfet_01v8_lvt 0.7 4.5 vcn vcn s4}
    {mos nfet_01v8 1.4 8 vcp nb vss}
}

# input pair as 25/3 units, A = M1 and B = M2: ABBA in one row and BAAB in the next, so
# both centroids sit at the array's centre; M12 and M14 beyond the dummies
set unit(a) {mos pfet_01v8_lvt 25 3 f1 inp tail}
set unit(b) {mos pfet_01v8_lvt 25 3 f2 inn tail}
foreach order {{a b b a a b b a a b b a} {b a a b b a a b b a a b}} \
        bias {{mos pfet_01v8_lvt 4.333 8 vbn pb vdd} {mos pfet_01v8_lvt 1.333 8 vcn pb vdd}} {
    set units [list {dummy pfet_01v8_lvt 25 3 vdd}]
    foreach name $order {
        lappend units $unit($name)
    }
    lappend pair [lappend units {dummy pfet_01v8_lvt 25 3 vdd} $bias]
}

# tail, output cascodes, the load mirror as 1.25/5 units in ABBA between dummies, vcp's diode
set loads {
    {mos pfet_01v8_lvt 26.667 8 tail pb vdd}
    {mos pfet_01v8_lvt 20 2 mg vcp ml}
    {mos pfet_01v8_lvt 20 2 out vcp mr}
    {dummy pfet_01v8_lvt 1.25 5 vdd}
    {mos pfet_01v8_lvt 1.25 5 ml mg vdd}
    {mos pfet_01v8_lvt 1.25 5 mr mg vdd}
    {mos pfet_01v8_lvt 1.25 5 mr mg vdd}
    {mos pfet_01v8_lvt 1.25 5 ml mg vdd}
    {dummy pfet_01v8_lvt 1.25 5 vdd}
    {mos pfet_01v8_lvt 0.42 8 vcp vcp vdd}
}

set bus_nets {inp inn out pb nb tail f1 f2 mg vbn vcn vcp s1 s2 s3 s4}
set bus_left 1.4
set x0 [expr {$bus_left + [llength $bus_nets] * 1.2 + 1.2}]
foreach net $bus_nets {
    dict set bus_x $net [expr {$bus_left + 0.25 + [lsearch $bus_nets $net] * 1.2}]
}
dict set anchor vss 0.3
dict set anchor vdd [expr {$x0 + 0.3}]

# a terminal on metal1 straight to its track, with a via there
proc terminal {bank net x y1 y2 {half 0.115}} {
    set track [dict get $::tracks $bank $net]
    set low [expr {min($y1 - 0.1, $track - 0.16)}]
    set high [expr {max($y2 + 0.1, $track + 0.16)}]
    rect metal1 [expr {$x - $half}] $low [expr {$x + $half}] $high
    via $x $track
    dict lappend ::reach [list $bank $net] $x
}

# one row: drains, sources and resistor feet down to the lower tracks, gates and heads up to
# the upper ones; a tap strip on each side of every transistor. A resistor end whose net has
# no track is joined to its neighbour's on the same side.
proc row {name items lower upper base x0 type} {
    set y [expr {$base + 1.0}]
    foreach net $lower {
        dict set ::tracks $name.lower $net $y
        set y [expr {$y + 1.0}]
    }
    set floor [expr {$y + 0.2}]
    set top $floor
    foreach item $items {
        lassign $item kind model w l
        set top [expr {max($top, $floor + ($kind eq "res" ? $l + 4.2 : $w + 0.5))}]
    }
    set y [expr {$top + 1.2}]
    foreach net $upper {
        dict set ::tracks $name.upper $net $y
        set y [expr {$y + 1.0}]
    }
    set ceiling [expr {$y + 0.3}]

    set x $x0
    set last {}
    foreach item $items {
        lassign $item kind model w l
        if {$kind eq "res"} {
            if {$last eq ""} {
                set x [expr {$x + 0.9}]
            }
            set xc [expr {$x + $w / 2.0 + 0.6}]
            set yc [expr {$floor + $l / 2.0 + 2.1}]
            device $model $w $l $xc $yc
            foreach net [lrange $item 4 5] bank {lower upper} sign {-1 1} {
                set end [expr {$yc + $sign * ($l / 2.0 + 1.0)}]
                if {[dict exists $::tracks $name.$bank $net]} {
                    terminal $name.$bank $net $xc $end $end [expr {min($w - 0.1, 0.23) / 2.0}]
                } elseif {$last ne "" && [dict get $last $bank] eq $net} {
                    set half [expr {min($w / 2.0 - 0.05, 0.6)}]
                    rect metal1 [expr {[dict get $last x] - $half}] [expr {$end - 0.4}] [expr {$xc + $half}] [expr {$end + 0.4}]
                }
            }
            set last [dict create x $xc lower [lindex $item 4] upper [lindex $item 5]]
            set x [expr {$xc + $w / 2.0 + 0.6}]
            continue
        }
        if {$last ne ""} {
            set x [expr {$x + 0.9}]
        }
        set last {}
        tap $type $x $base [expr {$x + 0.6}] $ceiling 0 0.8
        set nfet [string match nfet* $model]
        set shift [expr {$nfet ? 0.155 : 0.18}]
        set pad [expr {$floor + $w + $shift + ($nfet ? 0.12 : 0.14)}]
        set half [expr {($l + 0.58) / 2.0}]
        set xc [expr {$x + 1.4 + $half}]
        set side [expr {$l / 2.0 + 0.145}]
        device $model $w $l $xc [expr {$floor + $w / 2.0 + $shift}]
        if {$kind eq "dummy"} {
            # gate, drain and source on the rail, so lvs drops the dummy
            rect metal1 [expr {$xc - $side - 0.115}] $floor [expr {$xc + $side + 0.115}] [expr {$pad + 0.115}]
            terminal $name.lower [lindex $item 4] [expr {$xc - $side}] $floor [expr {$floor + 0.3}]
        } else {
            lassign [lrange $item 4 6] drain gate source
            terminal $name.lower $source [expr {$xc - $side}] $floor [expr {$floor + 0.3}]
            terminal $name.lower $drain [expr {$xc + $side}] $floor [expr {$floor + 0.3}]
            terminal $name.upper $gate $xc $pad $pad 0.13
        }
        set x [expr {$xc + $half + 0.8}]
        tap $type $x $base [expr {$x + 0.6}] $ceiling 0 0.8
    }
    if {$last ne ""} {
        set x [expr {$x + 0.9}]
    }
    return [list $ceiling [expr {$x + 0.6}]]
}

load $leaf -silent
set tracks {}
set reach {}

# rows, bottom up: resistors and nfets on the substrate, the pair and the loads in the well
set base_a 0.3
lassign [row a $resistors {vss s1 s2 s3 s4} {r1m vss} $base_a $x0 p] base_b right_a
lassign [row b $sinks {vss s1 s2 s3 s4 f1 f2 mg out vbn vcn vcp} {vbn vcn nb} $base_b $x0 p] top_b right_b
set base_c [expr {$top_b + 3.0}]
lassign [row c [lindex $pair 0] {vdd tail f1 f2 vbn} {inp inn pb} $base_c $x0 n] base_d right_c
lassign [row d [lindex $pair 1] {vdd tail f1 f2 vcn} {inp inn pb} $base_d $x0 n] base_e right_d
lassign [row e $loads {vdd tail mg ml mr out vcp} {pb vcp mg} $base_e $x0 n] top_e right_e
set edge [expr {max($right_c, $right_d, $right_e)}]
set top [expr {$top_e + 3.0}]
set right [expr {max($right_a, $right_b, $edge + 2.5)}]

# substrate ring on vss with a strip between its rows; the well's ring on vdd
ring p 0 $base_a $right $top
foreach y [list $base_b $top_b] {
    tap p 0 [expr {$y - 0.3}] [expr {$right + 0.6}] [expr {$y + 0.3}]
}
ring n $x0 $base_c $edge $top_e
foreach y [list $base_d $base_e] {
    tap n $x0 [expr {$y - 0.3}] [expr {$edge + 0.6}] [expr {$y + 0.3}]
}
rect nwell [expr {$x0 - 0.4}] [expr {$base_c - 0.7}] [expr {$edge + 1.0}] [expr {$top_e + 0.7}]

# each track spans its own vias, from the bus or the rail where the net comes in
set bus_ys {}
dict for {key xs} $reach {
    lassign $key bank net
    set y [dict get $tracks $bank $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    if {[dict exists $bus_x $net]} {
        set left [dict get $bus_x $net]
        dict lappend bus_ys $net $y
        via $left $y
    } elseif {[dict exists $anchor $net]} {
        set left [dict get $anchor $net]
        via $left $y
    }
    rect metal2 [expr {$left - 0.25}] [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + 0.25}]
}

# bus: one metal1 line a net, joining its tracks in every row; the port label sits below
dict for {net ys} $bus_ys {
    set x [dict get $bus_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 1.5}]
    rect metal1 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    dict set pins $net [list $x $low]
}
dict set pins vdd [list [expr {$x0 + 0.3}] [expr {($base_c + $base_d) / 2.0}]]
dict set pins vss [list 0.3 [expr {($base_a + $base_b) / 2.0}]]

# ports in the schematic's order
set index 0
foreach name {vdd vss inp inn out pb nb} {
    lassign [dict get $pins $name] x y
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c metal1
    port make [incr index]
}

file mkdir build/layout
cd build/layout
writeall force
gds write $leaf.gds
quit -noprompt
