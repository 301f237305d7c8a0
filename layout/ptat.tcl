set leaf ptat
source [file join [file dirname [info script]] primitives.tcl]

# sizes as in xschem/ptat.sch, each pair unit of 240/2 drawn as four fingers of 60
set pair {nfet_01v8 60 2}
set finger_count 4
set unit {pfet_01v8_lvt 13.2 8}
set segment_w 1.41
set segment_l 0.52
set body_l 8.59

# an item is its kind, model, W and L, then drain, gate, source and fingers (a resistor: foot
# and head)

# 1 : 8 pair in common centroid with M1 in the middle and a dummy at each end
set pair_row [list [list dummy {*}$pair vss $finger_count]]
foreach side {left right} {
    if {$side eq "right"} {
        lappend pair_row [list mos {*}$pair n1 nb vss $finger_count]
    }
    for {set i 0} {$i < 4} {incr i} {
        lappend pair_row [list mos {*}$pair n2 nb vr $finger_count]
    }
}
lappend pair_row [list dummy {*}$pair vss $finger_count]

# Rs beside the pair in seven like columns, each a body piece between three head segments
# on either side, so that heads and body share every column's temperature, and a column
# shorted to vss at each end as the dummy
set column [lrepeat 3 $segment_l]
lappend column $body_l {*}[lrepeat 3 $segment_l]
lappend pair_row [list stack $segment_w $column vss vss]
foreach {foot head} {vr j1 j2 j1 j2 j3 j4 j3 j4 j5 j6 j5 j6 vss} {
    lappend pair_row [list stack $segment_w $column $foot $head]
}
lappend pair_row [list stack $segment_w $column vss vss]

# cascodes, the ncas replica, the start-up sink and the power-down switches
set small {
    {mos nfet_01v8 1 0.5 nb enb vss}
    {mos nfet_01v8 16 1 nb ncas n1}
    {mos nfet_01v8 16 1 pcg ncas n2}
    {mos nfet_01v8 0.5 20 ncas ncas vss}
    {mos nfet_01v8 1 0.5 ncas enb vss}
    {mos nfet_01v8 0.5 20 sns vdd snk}
    {mos nfet_01v8 0.5 20 snk snk vss}
    {mos nfet_01v8 1 0.5 sns enb vss}
    {mos nfet_01v8 1 0.5 inj enb vss}
    {mos nfet_01v8 1 1 ao enb vss}
    {hres 0.35 100 pcg pb}
}

# mirror and output stacks, the upper devices in the top row and the lower ones below them.
# The two mirror stacks cross, so that each of them and the five output stacks share the centre.
set upper_row [list [list dummy {*}$unit vdd]]
set lower_row [list [list dummy {*}$unit vdd]]
foreach top {o1 o2 p1 o3 p2 o4 o5} bottom {o1 o2 p2 o3 p1 o4 o5} {
    lappend upper_row [list mos {*}$unit $top pb vdd]
    set drain [dict get {o1 ao o2 ao o3 ao o4 ao o5 ao p1 a1 p2 a2} $bottom]
    lappend lower_row [list mos {*}$unit $drain pb $bottom]
}
lappend upper_row [list dummy {*}$unit vdd]
lappend lower_row [list dummy {*}$unit vdd]
lappend upper_row \
    {mos pfet_01v8_lvt 8 1 nb pcg a1} \
    {mos pfet_01v8_lvt 8 1 pb pcg a2} \
    {mos pfet_01v8_lvt 0.42 8 ncas pb vdd} \
    {mos pfet_01v8_lvt 40 1 iptat pcg ao}
lappend lower_row \
    {mos pfet_01v8_lvt 8 8 sns pb vdd} \
    {mos pfet_01v8 1 1 inj enb vinj} \
    {mos pfet_01v8 1 1 nb sns inj} \
    {mos pfet_01v8 1 1 ncas sns inj} \
    {mos pfet_01v8 1 0.5 pb en vdd}

set bus_nets {n1 n2 nb ncas pcg pb sns snk inj ao o1 o2 o3 o4 o5 p1 p2 a1 a2 iptat en enb vinj vdd}
set bus_pitch 1.2
set strip 0.6
set tap_gap 0.8
set track_pitch 1.0
set segment_gap 1.3

# a terminal on metal1 straight to its track, with a via there
proc terminal {bank net x y1 y2 {half 0.115}} {
    set track_y [dict get $::tracks $bank $net]
    set low [tcl::mathfunc::min $y1 $track_y]
    set high [tcl::mathfunc::max $y2 $track_y]
    rect metal1 [expr {$x - $half}] [expr {$low - 0.13}] [expr {$x + $half}] [expr {$high + 0.13}]
    wide_via $x $track_y
    dict lappend ::reach [list $bank $net] $x
}

proc stack_height {lengths} {
    set height [expr {([llength $lengths] - 1) * $::segment_gap}]
    foreach l $lengths {
        set height [expr {$height + $l + 4.16}]
    }
    return $height
}

# one row. Drains, sources and resistor feet run down to the lower tracks, gates and
# resistor heads up to the upper ones, and a tap strip stands beside every transistor
proc row {name items lower upper base x0 type} {
    set y [expr {$base + 1.0}]
    foreach net $lower {
        dict set ::tracks $name.lower $net $y
        set y [expr {$y + $::track_pitch}]
    }
    set floor [expr {$y + 0.2}]
    set top $floor
    foreach item $items {
        lassign $item kind model w l
        switch $kind {
            res {lassign $item kind w l; set height [expr {$floor + $l + 4.16}]}
            stack {set height [expr {$floor + [stack_height [lindex $item 2]]}]}
            hres {set height [expr {$floor + 1.0}]}
            default {set height [expr {$floor + $w + 0.5}]}
        }
        set top [tcl::mathfunc::max $top $height]
    }
    set y [expr {$top + 1.2}]
    foreach net $upper {
        dict set ::tracks $name.upper $net $y
        set y [expr {$y + $::track_pitch}]
    }
    set ceiling [expr {$y + 0.3}]

    set x $x0
    set strips {}
    set bare 1
    foreach item $items {
        set kind [lindex $item 0]
        if {$bare} {
            lappend strips $x
            set x [expr {$x + $::strip}]
            set bare 0
        }
        if {$kind in {mos dummy}} {
            lassign $item kind model w l
            set fingers [expr {$kind eq "mos" ? [lindex $item 7] : [lindex $item 5]}]
            if {$fingers eq ""} {
                set fingers 1
            }
            set nfet [string match nfet* $model]
            set shift [expr {$nfet ? 0.155 : 0.18}]
            set pad [expr {$floor + $w + $shift + ($nfet ? 0.12 : 0.14)}]
            set pitch [expr {$l + 0.29}]
            set half [expr {$fingers * $pitch / 2.0 + 0.145}]
            set xc [expr {$x + $::tap_gap + $half}]
            device $model $w $l $xc [expr {$floor + $w / 2.0 + $shift}] {} $fingers
            if {$kind eq "dummy"} {
                # every terminal shorted to one rail, so lvs drops the dummy
                rect metal1 [expr {$xc - $half + 0.03}] $floor [expr {$xc + $half - 0.03}] [expr {$pad + 0.115}]
                terminal $name.lower [lindex $item 4] [expr {$xc - $half + 0.145}] $floor [expr {$floor + 0.3}]
            } else {
                lassign [lrange $item 4 6] drain gate source
                for {set k 0} {$k <= $fingers} {incr k} {
                    set net [expr {$k % 2 ? $drain : $source}]
                    terminal $name.lower $net [expr {$xc + ($k - $fingers / 2.0) * $pitch}] $floor [expr {$floor + 0.3}]
                }
                for {set k 0} {$k < $fingers} {incr k} {
                    terminal $name.upper $gate [expr {$xc + ($k - ($fingers - 1) / 2.0) * $pitch}] $pad $pad 0.13
                }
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
        } elseif {$kind eq "stack"} {
            # pieces end to end, each head joined to the next one's foot on metal1
            lassign $item kind w lengths foot head
            set xc [expr {$x + 1.5 + $w / 2.0}]
            set y $floor
            set joint {}
            foreach l $lengths {
                set yc [expr {$y + $l / 2.0 + 2.08}]
                device res $w $l $xc $yc
                if {$joint ne ""} {
                    rect metal1 [expr {$xc - 0.4}] $joint [expr {$xc + 0.4}] [expr {$yc - $l / 2.0 - 1.0}]
                }
                set joint [expr {$yc + $l / 2.0 + 1.0}]
                set y [expr {$y + $l + 4.16 + $::segment_gap}]
            }
            set height [stack_height $lengths]
            terminal $name.lower $foot $xc $floor [expr {$floor + 1.0}]
            terminal $name.upper $head $xc [expr {$floor + $height - 1.0}] [expr {$floor + $height - 1.0}]
            set x [expr {$xc + $w / 2.0 + 1.5}]
        } else {
            lassign $item kind w l left right
            set length [expr {$l + 4.16}]
            set xc [expr {$x + 1.5 + $length / 2.0}]
            set yc [expr {$floor + 0.5}]
            device res $w $l $xc $yc 90
            terminal $name.lower $left [expr {$xc - $l / 2.0 - 1.04}] $yc $yc
            terminal $name.lower $right [expr {$xc + $l / 2.0 + 1.04}] $yc $yc
            set x [expr {$xc + $length / 2.0 + 1.5}]
        }
    }
    lappend strips $x
    foreach strip_x $strips {
        # contacts stop short of the crossing strips, whose own contacts would crowd them
        tap $type $strip_x $base [expr {$strip_x + $::strip}] $ceiling 0 0.8
    }
    return [list $ceiling [expr {$x + $::strip}]]
}

load ptat -silent
set drawn {}
set tracks {}
set reach {}

set bus_left 1.4
set x0 [expr {$bus_left + [llength $bus_nets] * $bus_pitch + 1.2}]
foreach net $bus_nets {
    dict set bus_x $net [expr {$bus_left + 0.25 + [lsearch $bus_nets $net] * $bus_pitch}]
}

# rows, bottom up: the pair and Rs, then the small nfets on the substrate, then the two
# rows of stacks and the pfets in one well
set base_a 0.3
lassign [row a $pair_row {vss vr n2 n1 j2 j4 j6} {nb j1 j3 j5 vss} $base_a $x0 p] base_b right_a
lassign [row b $small {nb n1 pcg n2 ncas vss sns snk inj ao pb} {sns ncas enb vss vdd snk} \
    $base_b $x0 p] top_b right_b
set base_c [expr {$top_b + 3.0}]
lassign [row c0 $lower_row {vdd o1 o2 p2 o3 p1 o4 o5 ao a1 a2 sns inj vinj nb ncas pb} {pb enb sns en} \
    $base_c $x0 n] base_c1 right_c0
lassign [row c1 $upper_row {vdd o1 o2 p1 o3 p2 o4 o5 nb a1 pb a2 ncas iptat ao} {pb pcg} \
    $base_c1 $x0 n] top_c right_c1
set right_c [tcl::mathfunc::max $right_c0 $right_c1]
set top [expr {$top_c + 3.0}]
set right [expr {[tcl::mathfunc::max $right_a $right_b $right_c] + 1.0}]

# sense node capacitor over the small nfets. Its bottom plate drops a via2 onto the vss track
# beneath it, and its top plate comes down on metal4 to an island on the sns track below.
set sns_y [dict get $tracks b.upper sns]
set cap_x [expr {$x0 + 8.0}]
set cap_y [expr {$sns_y + 7.0}]
device cap_mim_m3_1 10 10 $cap_x $cap_y
set bottom_x [expr {$cap_x + 5.6}]
via2 $bottom_x [dict get $tracks b.upper vss]
dict lappend reach {b.upper vss} $bottom_x
set tab_x [expr {$cap_x - 3.0}]
rect metal4 [expr {$tab_x - 0.3}] [expr {$sns_y - 0.3}] [expr {$tab_x + 0.3}] [expr {$cap_y - 3.0}]
via3 $tab_x $sns_y
via2 $tab_x $sns_y
dict lappend reach {b.upper sns} $tab_x

# substrate ring and strips between the rows, vss
ring p 0 $base_a $right $top
foreach y [list $base_b $top_b] {
    tap p 0 [expr {$y - 0.3}] [expr {$right + $strip}] [expr {$y + 0.3}]
}

# the well's ring and the strip between its rows, vdd
foreach y [list $base_c $base_c1 $top_c] {
    tap n $x0 [expr {$y - 0.3}] $right_c [expr {$y + 0.3}]
}
tap n $x0 [expr {$base_c - 0.3}] [expr {$x0 + $strip}] [expr {$top_c + 0.3}] 1 0.215
rect nwell [expr {$x0 - 0.4}] [expr {$base_c - 0.7}] [expr {$right_c + 0.4}] [expr {$top_c + 0.7}]

# each track spans its own vias and reaches the bus or the ring on the left, and vdd also
# meets the well's ring on its way to the bus
set bus_ys {}
dict for {key xs} $reach {
    lassign $key bank net
    set y [dict get $tracks $bank $net]
    if {[dict exists $bus_x $net]} {
        set left [dict get $bus_x $net]
        dict lappend bus_ys $net $y
        wide_via $left $y
        if {$net eq "vdd" && $y > $base_c} {
            wide_via [expr {$x0 + $strip / 2.0}] $y
        }
    } elseif {$net eq "vss"} {
        set left [expr {$strip / 2.0}]
        wide_via $left $y
    } else {
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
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
dict set pins vdd [list [expr {$x0 + $strip / 2.0}] [expr {($base_c + $base_c1) / 2.0}]]
dict set pins vss [list [expr {$strip / 2.0}] [expr {($base_a + $base_b) / 2.0}]]

# ports in the schematic's order
set index 0
foreach name {vdd vss en enb iptat vinj} {
    lassign [dict get $pins $name] x y
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c metal1
    port make [incr index]
}

file mkdir build/layout
cd build/layout
writeall force
gds write ptat.gds
quit -noprompt
