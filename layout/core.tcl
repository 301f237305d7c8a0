set leaf core
source [file join [file dirname [info script]] primitives.tcl]

# sizes as in xschem/core.sch
set main {nfet_01v8 67.2 12.8}
set mirror {pfet_01v8_lvt 16 12.8}
set unit_w 1
set unit_l 5.25

# an item is its kind, model, W and L, then drain, gate and source (a resistor: foot and head)

# common centroid with M1 in the middle of the sixteen M2 units and a dummy at each end
set array {}
lappend array [list dummy {*}$main vss]
foreach side {left right} {
    if {$side eq "right"} {
        lappend array [list mos {*}$main n1 nb vss]
    }
    for {set i 0} {$i < 8} {incr i} {
        lappend array [list mos {*}$main n2 nb vr]
    }
}
lappend array [list dummy {*}$main vss]

# small nfets with each switch beside the node it pulls, then the Rs units side by side
# between two dummies
set small [list \
    {mos nfet_01v8 1 1 nb enb vss} \
    {mos nfet_01v8 40 1 nb ncas n1} \
    {mos nfet_01v8 40 1 pcg ncas n2} \
    {mos nfet_01v8 2.24 12.8 pcas nb vss} \
    {mos nfet_01v8 5.33 1 ncas ncas x} \
    {mos nfet_01v8 1 1 ncas enb vss} \
    [list res $unit_w $unit_l vss vss] \
    [list res $unit_w $unit_l vr rs1] \
    [list res $unit_w $unit_l rs2 rs1] \
    [list res $unit_w $unit_l rs2 rs3] \
    [list res $unit_w $unit_l vss rs3] \
    [list res $unit_w $unit_l vss vss] \
    {res 1 26 pcg pb} \
    {hres 0.35 150 x vss}]

# mirror units interdigitated ABBA ABBA, so both sides share one centroid
set well [list \
    {mos pfet_01v8 1 1 pb en vdd} \
    {mos pfet_01v8_lvt 40 0.5 pb pcg a2} \
    {mos pfet_01v8_lvt 40 0.5 nb pcg a1} \
    {mos pfet_01v8_lvt 8.64 12.8 ncas pb vdd} \
    [list dummy {*}$mirror vdd]]
foreach drain {a1 a2 a2 a1 a1 a2 a2 a1} {
    lappend well [list mos {*}$mirror $drain pb vdd]
}
lappend well [list dummy {*}$mirror vdd]

set bus_nets {vr n1 n2 nb pcg ncas pb pcas en enb}
set bus_pitch 1.2
set strip 0.6
set tap_gap 0.8
set track_pitch 1.0

# a terminal on metal1 straight to its track, with a via there
proc terminal {bank net x y1 y2 {half 0.115}} {
    set track_y [dict get $::tracks $bank $net]
    set low [tcl::mathfunc::min $y1 $track_y]
    set high [tcl::mathfunc::max $y2 $track_y]
    rect metal1 [expr {$x - $half}] [expr {$low - 0.13}] [expr {$x + $half}] [expr {$high + 0.13}]
    wide_via $x $track_y
    dict lappend ::reach [list $bank $net] $x
}

# one row. Drains, sources and resistor feet run down to the lower tracks, gates and
# resistor heads up to the upper ones, and a tap strip stands beside every transistor.
# With an edge width the lower tracks run over the transistors instead, and a row of
# short dummies of the same length lines them below and above.
proc row {name items lower upper base x0 type {edge 0}} {
    set y [expr {$base + 1.0}]
    if {$edge} {
        set bottom_edge [expr {$base + 1.1}]
        set y [expr {$bottom_edge + $edge + 1.4}]
    } else {
        foreach net $lower {
            dict set ::tracks $name.lower $net $y
            set y [expr {$y + $::track_pitch}]
        }
    }
    set floor [expr {$y + 0.2}]
    set top $floor
    set tallest 0
    foreach item $items {
        lassign $item kind model w l
        switch $kind {
            res {lassign $item kind w l; set height [expr {$floor + $l + 4.16}]}
            hres {set height [expr {$floor + 1.0}]}
            default {set height [expr {$floor + $w + 0.5}]; set tallest [tcl::mathfunc::max $tallest $w]}
        }
        set top [tcl::mathfunc::max $top $height]
    }
    if {$edge} {
        set step [expr {$tallest / [llength $lower]}]
        foreach net $lower {
            dict set ::tracks $name.lower $net [expr {$floor + ([lsearch $lower $net] + 0.5) * $step}]
        }
    }
    set y [expr {$top + 1.2}]
    foreach net $upper {
        dict set ::tracks $name.upper $net $y
        set y [expr {$y + $::track_pitch}]
    }
    if {$edge} {
        set top_edge [expr {$y + 0.2}]
        set y [expr {$top_edge + $edge + 1.4}]
        dict set ::tracks $name.edge vss [expr {$bottom_edge + $edge / 2.0}]
        dict set ::tracks $name.top_edge vss [expr {$top_edge + $edge / 2.0}]
    }
    set ceiling [expr {$y + 0.3}]

    set x $x0
    set strips {}
    set bare 1
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind in {mos dummy}} {
            lassign $item kind model w l
            if {$bare} {
                lappend strips $x
                set x [expr {$x + $::strip}]
            }
            set nfet [string match nfet* $model]
            set shift [expr {$nfet ? 0.155 : 0.18}]
            set pad [expr {$floor + $w + $shift + ($nfet ? 0.12 : 0.14)}]
            set half [expr {($l + 0.58) / 2.0}]
            set xc [expr {$x + $::tap_gap + $half}]
            device $model $w $l $xc [expr {$floor + $w / 2.0 + $shift}]
            set side [expr {$l / 2.0 + 0.145}]
            if {$edge} {
                foreach bank {edge top_edge} low [list $bottom_edge $top_edge] {
                    # every terminal of the short dummy on its own vss strap
                    device $model $edge $l $xc [expr {$low + $edge / 2.0 + $shift}]
                    rect metal1 [expr {$xc - $side - 0.115}] $low [expr {$xc + $side + 0.115}] [expr {$low + $edge + $shift + 0.235}]
                    terminal $name.$bank vss $xc $low $low
                }
            }
            if {$kind eq "dummy"} {
                # gate, drain and source shorted to one rail, so lvs drops the dummy
                rect metal1 [expr {$xc - $side - 0.115}] $floor [expr {$xc + $side + 0.115}] [expr {$pad + 0.115}]
                terminal $name.lower [lindex $item 4] [expr {$xc - $side}] $floor [expr {$floor + 0.3}]
            } else {
                lassign [lrange $item 4 6] drain gate source
                terminal $name.lower $source [expr {$xc - $side}] $floor [expr {$floor + 0.3}]
                terminal $name.lower $drain [expr {$xc + $side}] $floor [expr {$floor + 0.3}]
                terminal $name.upper $gate $xc $pad $pad 0.13
            }
            set x [expr {$xc + $half + $::tap_gap}]
            set bare 1
        } elseif {$kind eq "res"} {
            lassign $item kind w l foot head
            set xc [expr {$x + 1.5 + $w / 2.0}]
            device res $w $l $xc [expr {$floor + $l / 2.0 + 2.08}]
            terminal $name.lower $foot $xc $floor [expr {$floor + 1.0}]
            terminal $name.upper $head $xc [expr {$floor + $l + 3.2}] [expr {$floor + $l + 3.2}]
            set x [expr {$xc + $w / 2.0 + 1.5}]
            set bare 0
        } else {
            lassign $item kind w l left right
            set length [expr {$l + 4.16}]
            set xc [expr {$x + 1.5 + $length / 2.0}]
            set yc [expr {$floor + 0.5}]
            device res $w $l $xc $yc 90
            terminal $name.lower $left [expr {$xc - $l / 2.0 - 1.04}] $yc $yc
            terminal $name.lower $right [expr {$xc + $l / 2.0 + 1.04}] $yc $yc
            set x [expr {$xc + $length / 2.0 + 1.5}]
            set bare 0
        }
    }
    lappend strips $x
    foreach strip_x $strips {
        # contacts stop short of the crossing strips, whose own contacts would crowd them
        tap $type $strip_x $base [expr {$strip_x + $::strip}] $ceiling 0 0.8
    }
    return [list $ceiling [expr {$x + $::strip}]]
}

load core -silent
set drawn {}
set tracks {}
set reach {}

set bus_left 1.4
set x0 [expr {$bus_left + [llength $bus_nets] * $bus_pitch + 1.2}]
foreach net $bus_nets {
    dict set bus_x $net [expr {$bus_left + 0.25 + [lsearch $bus_nets $net] * $bus_pitch}]
}

# rows, bottom up: the main array and the small nfets with the resistors on the
# substrate, then the pfets in their own well
set base_a 0.3
lassign [row a $array {vss vr n2 n1} {nb} $base_a $x0 p 4] base_b right_a
lassign [row b $small {nb n1 pcg n2 ncas x pcas vss vr rs2} {ncas nb enb rs1 rs3 vss pb} \
    $base_b $x0 p] top_b right_b
set base_c [expr {$top_b + 3.0}]
lassign [row c $well {vdd pb a2 a1 nb ncas} {en pcg pb} $base_c $x0 n] top_c right_c
set top [expr {$top_c + 3.0}]
set right [expr {[tcl::mathfunc::max $right_a $right_b $right_c] + 1.0}]

# substrate ring and strips between the rows, vss
ring p 0 $base_a $right $top
foreach y [list $base_b $top_b] {
    tap p 0 [expr {$y - 0.3}] [expr {$right + $strip}] [expr {$y + 0.3}]
}

# the well's ring, vdd
foreach y [list $base_c $top_c] {
    tap n $x0 [expr {$y - 0.3}] $right_c [expr {$y + 0.3}]
}
tap n $x0 [expr {$base_c - 0.3}] [expr {$x0 + $strip}] [expr {$top_c + 0.3}] 1 0.215
rect nwell [expr {$x0 - 0.4}] [expr {$base_c - 0.7}] [expr {$right_c + 0.4}] [expr {$top_c + 0.7}]

# each track spans its own vias, and reaches the bus or the ring on the left
set bus_ys {}
dict for {key xs} $reach {
    lassign $key bank net
    set y [dict get $tracks $bank $net]
    if {[dict exists $bus_x $net]} {
        set left [dict get $bus_x $net]
        dict lappend bus_ys $net $y
    } elseif {$net eq "vss"} {
        set left [expr {$strip / 2.0}]
    } elseif {$net eq "vdd"} {
        set left [expr {$x0 + $strip / 2.0}]
    } else {
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    }
    if {$net in {vss vdd} || [dict exists $bus_x $net]} {
        wide_via $left $y
    }
    rect metal2 [expr {$left - 0.25}] [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + 0.25}]
}

# bus of one metal1 line a net, joining its tracks in every row, with the port label below
dict for {net ys} $bus_ys {
    set x [dict get $bus_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 1.5}]
    rect metal1 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    dict set pins $net [list $x $low]
}
dict set pins vdd [list [expr {$x0 + $strip / 2.0}] [expr {($base_c + $top_c) / 2.0}]]
dict set pins vss [list [expr {$strip / 2.0}] [expr {($base_a + $base_b) / 2.0}]]

# ports in the schematic's order
set index 0
foreach name {vdd vss vr pb nb ncas pcas en enb} {
    lassign [dict get $pins $name] x y
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c metal1
    port make [incr index]
}

file mkdir build/layout
cd build/layout
writeall force
gds write core.gds
quit -noprompt
