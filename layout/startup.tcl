set leaf startup
source [file join [file dirname [info script]] primitives.tcl]

# the weak sink, the enable pull-down and the sense capacitor on the substrate; the sense copy
# and the enable switch in the vdd well; the injectors in a well of their own on inj
set sink {
    {mos nfet_01v8 0.5 20 sns vdd snk}
    {mos nfet_01v8 1 1 sns enb vss}
}
set diode {
    {mos nfet_01v8 0.5 20 snk snk vss}
    {cap cap_mim_m3_1 10 10 sns vss}
}
set sense {
    {mos pfet_01v8_lvt 6.4 12.8 sns pb vdd}
    {mos pfet_01v8 4 0.5 inj enb vdd}
}
set injectors {
    {mos pfet_01v8 2.5 1 nb sns inj}
    {mos pfet_01v8 1 1 ncas sns inj}
}

set bus_nets {sns snk enb inj pb nb ncas}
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

# one row: drains, sources and plates down to the lower tracks, gates up to the upper ones;
# a tap strip on each side of every transistor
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
        set top [expr {max($top, $floor + ($kind eq "cap" ? $l + 1.2 : $w + 0.5))}]
    }
    set y [expr {$top + 1.2}]
    foreach net $upper {
        dict set ::tracks $name.upper $net $y
        set y [expr {$y + 1.0}]
    }
    set ceiling [expr {$y + 0.3}]

    set x $x0
    foreach item $items {
        lassign $item kind model w l
        if {$kind eq "cap"} {
            # both plates come down to the lower tracks and stop at the capacitor's edge,
            # because paint over it would replace its layers; the top plate's via3 sits
            # 1.8 um below the bottom plate (capm.11)
            lassign [lrange $item 4 5] plate bottom
            set xc [expr {$x + $w / 2.0 + 2.5}]
            device $model $w $l $xc [expr {$floor + $l / 2.0 + 0.5}]
            set stub [expr {$xc - $w / 2.0 + 0.5}]
            set track [dict get $::tracks $name.lower $bottom]
            rect metal3 [expr {$stub - 0.3}] [expr {$track - 0.3}] [expr {$stub + 0.3}] [expr {$floor + 0.5}]
            via2 $stub $track
            dict lappend ::reach [list $name.lower $bottom] $stub
            set stub [expr {$xc + 1.0}]
            set track [dict get $::tracks $name.lower $plate]
            rect metal4 [expr {$stub - 0.3}] [expr {$floor - 2.1}] [expr {$stub + 0.3}] [expr {$floor + 0.7}]
            via3 $stub [expr {$floor - 1.8}]
            rect metal3 [expr {$stub - 0.3}] [expr {min($track, $floor - 1.8) - 0.3}] [expr {$stub + 0.3}] [expr {max($track + 0.3, $floor - 1.5)}]
            via2 $stub $track
            dict lappend ::reach [list $name.lower $plate] $stub
            set x [expr {$xc + $w / 2.0 + 2.5}]
            continue
        }
        tap $type $x $base [expr {$x + 0.6}] $ceiling 0 0.8
        set nfet [string match nfet* $model]
        set shift [expr {$nfet ? 0.155 : 0.18}]
        set pad [expr {$floor + $w + $shift + ($nfet ? 0.12 : 0.14)}]
        set half [expr {($l + 0.58) / 2.0}]
        set xc [expr {$x + 1.4 + $half}]
        set side [expr {$l / 2.0 + 0.145}]
        device $model $w $l $xc [expr {$floor + $w / 2.0 + $shift}]
        lassign [lrange $item 4 6] drain gate source
        terminal $name.lower $source [expr {$xc - $side}] $floor [expr {$floor + 0.3}]
        terminal $name.lower $drain [expr {$xc + $side}] $floor [expr {$floor + 0.3}]
        terminal $name.upper $gate $xc $pad $pad 0.13
        set x [expr {$xc + $half + 0.8}]
        tap $type $x $base [expr {$x + 0.6}] $ceiling 0 0.8
    }
    return [list $ceiling [expr {$x + 0.6}]]
}

load $leaf -silent
set tracks {}
set reach {}

# rows, bottom up
set base_a 0.3
lassign [row a $sink {vss snk sns} {vdd enb} $base_a $x0 p] base_b right_a
lassign [row b $diode {vss snk sns} {snk} $base_b $x0 p] top_b right_b
set base_c [expr {$top_b + 3.0}]
lassign [row c $sense {vdd sns inj} {pb enb} $base_c $x0 n] top_c right_c
set base_d [expr {$top_c + 6.0}]
lassign [row d $injectors {inj nb ncas} {sns} $base_d $x0 n] top_d right_d
set top [expr {$top_d + 3.0}]
set right [expr {max($right_a, $right_b, $right_c + 2.5, $right_d + 2.5)}]

# substrate ring on vss, with a strip between its rows and one between the two wells
ring p 0 $base_a $right $top
foreach y [list $base_b $top_b [expr {$top_c + 3.0}]] {
    tap p 0 [expr {$y - 0.3}] [expr {$right + 0.6}] [expr {$y + 0.3}]
}

# each well ringed on its own net; the vdd ring's left side runs down as the substrate rows' vdd
foreach {low high edge} [list $base_c $top_c $right_c $base_d $top_d $right_d] {
    ring n $x0 $low $edge $high
    rect nwell [expr {$x0 - 0.4}] [expr {$low - 0.7}] [expr {$edge + 1.0}] [expr {$high + 0.7}]
}
rect metal1 $x0 [expr {[dict get $tracks a.upper vdd] - 0.3}] [expr {$x0 + 0.6}] $base_c
via [expr {$x0 + 0.3}] [dict get $tracks d.lower inj]
dict lappend reach {d.lower inj} [expr {$x0 + 0.3}]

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
dict set pins vdd [list [expr {$x0 + 0.3}] [expr {($base_c + $top_c) / 2.0}]]
dict set pins vss [list 0.3 [expr {($base_a + $base_b) / 2.0}]]

# ports in the schematic's order
set index 0
foreach name {vdd vss pb nb ncas enb} {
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
