set leaf startup
set ports {vdd vss pb nb ncas enb}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1

# the weak sink, the enable pull-down and the sense capacitor on the substrate; the sense copy
# and the enable switch in the vdd well; the injectors in a well of their own on inj
set bands [list \
    [list "" [list [list MK1 $nfet 0.5 20 sns vdd snk] [list MEA $nfet 1 1 sns enb vss]]] \
    [list "" [list [list MK2 $nfet 0.5 20 snk snk vss]]] \
    [list vdd [list [list MS $plvt 6.4 12.8 sns pb vdd] [list MEN $pfet 4 0.5 inj enb vdd]]] \
    [list inj [list [list MI1 $pfet 2.5 1 nb sns inj] [list MI2 $pfet 1 1 ncas sns inj]]] \
    [list "" [list [list CS $mim 10 10 sns vss]]]]

set track_pitch 1.0
set spine_pitch 1.2
set ring_width 0.6

proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# each size is drawn once by the kit's generator, which always draws at the origin
proc device {model x y w l} {
    set name ${::leaf}_[string map {sky130_fd_pr__ "" . p} ${model}_${w}_$l]
    if {![dict exists $::drawn $name]} {
        load $name -silent
        set p [sky130::${model}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p guard 0
        if {[dict exists $p botc]} {
            dict set p nf 1
            dict set p botc 0
        }
        sky130::${model}_draw $p
        load $::leaf -silent
        dict set ::drawn $name 1
    }
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name child 0 0
}

# a contacted tap column beside each transistor: p+ on the substrate, n+ in the well
proc tap {x y1 y2 well} {
    set diff [expr {$well ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$well ? "nsc" : "psc"}]
    rect $diff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect locali [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect metal1 [expr {$x - 0.15}] [expr {$y1 + 0.2}] [expr {$x + 0.15}] [expr {$y2 - 0.2}]
}

proc ring {x1 y1 x2 y2 well} {
    set diff [expr {$well ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$well ? "nsc" : "psc"}]
    set w $::ring_width
    foreach side [list [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2] \
            [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect metal1 $a $b $c $d
        rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect $contact [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        rect mcon [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
    }
}

proc kind {model} {
    if {[string match *res_* $model]} {
        return res
    }
    expr {[string match *cap_* $model] ? "cap" : "mos"}
}

# a device's bulk: the well net of its row for a pfet, the substrate for the rest
proc bulk {model} {
    expr {[string match *pfet* $model] ? $::well : "vss"}
}

# nets a device takes to the tracks below its row and above it
proc below {item} {
    lassign $item name model w l
    switch [kind $model] {
        mos {expr {$name eq "dummy" ? [list [bulk $model]] : [list [lindex $item 6] [lindex $item 4] [bulk $model]]}}
        res {list [lindex $item 4]}
        cap {list [lindex $item 4] [lindex $item 5]}
    }
}
proc above {item} {
    lassign $item name model
    switch [kind $model] {
        mos {expr {$name eq "dummy" ? {} : [list [lindex $item 5]]}}
        res {list [lindex $item 5]}
        cap {list}
    }
}

load $leaf -silent
set drawn {}

# a net on exactly two heads of neighbouring resistors, on the same side, is joined there
set uses {}
foreach band $bands {
    lassign $band well items
    foreach item $items {
        foreach net [concat [below $item] [above $item]] {
            dict incr uses $net
        }
    }
}
set jumped {}
set index 0
foreach band $bands {
    lassign $band well items
    for {set i 0} {$i < [llength $items] - 1} {incr i} {
        if {[kind [lindex $items $i 1]] eq "res" && [kind [lindex $items [expr {$i + 1}] 1]] eq "res"} {
            foreach side {4 5} {
                set net [lindex $items $i $side]
                if {$net eq [lindex $items [expr {$i + 1}] $side] && [dict get $uses $net] == 2} {
                    dict set jumped $net [list $index $i $side]
                }
            }
        }
    }
    incr index
}


# columns: a transistor takes its tap column and its own width, a resistor or capacitor its body;
# every terminal is a stub to a track of the channel below its row (low) or above it (high)
set left 3.0
set right 0.0
set rows {}
set pins {}
set blocked {}
foreach band $bands {
    lassign $band well items
    set row [llength $rows]
    set x $left
    set height 0
    set places {}
    foreach item $items {
        lassign $item name model w l
        switch [kind $model] {
            mos {
                set center [expr {$x + 1.2 + $l / 2.0 + 0.29}]
                set side [expr {$l / 2.0 + 0.145}]
                lappend pins [list $row.low [bulk $model] [expr {$center - $side - 1.045}] via]
                if {$name eq "dummy"} {
                    lappend pins [list $row.low [bulk $model] [expr {$center - $side}] via]
                } else {
                    lassign [lrange $item 4 6] drain gate source
                    lappend pins [list $row.low $source [expr {$center - $side}] via] \
                        [list $row.low $drain [expr {$center + $side}] via] [list $row.high $gate $center via]
                }
                set x [expr {$center + $l / 2.0 + 0.89}]
                set height [expr {max($height, $w + 0.5)}]
            }
            res {
                set center [expr {$x + $w / 2.0 + 0.6}]
                foreach side {4 5} channel {low high} {
                    if {![dict exists $jumped [lindex $item $side]]} {
                        lappend pins [list $row.$channel [lindex $item $side] $center via]
                    }
                }
                set x [expr {$center + $w / 2.0 + 0.6}]
                set height [expr {max($height, $l + 4.2)}]
            }
            cap {
                set center [expr {$x + $w / 2.0 + 2.5}]
                lassign [lrange $item 4 5] plate bottom
                lappend pins [list $row.low $bottom [expr {$center - $w / 2.0 + 0.5}] stack] \
                    [list $row.low $plate [expr {$center + 1.0}] stack]
                # spines keep 1.5 um from the plates and their stubs (capm.11, capm.2b)
                lappend blocked [list $x [expr {$center + $w / 2.0 + 2.5}] [expr {2 * $row}] [expr {2 * $row + 1}]]
                set x [expr {$center + $w / 2.0 + 2.5}]
                set height [expr {max($height, $l + 1.2)}]
            }
        }
        lappend places $center
    }
    set right [expr {max($right, $x)}]
    lappend rows [list $well $items $places $height $x]
}

# each guard ring meets its net's track at the ring's left side: a well's at its first row,
# the substrate's at the lowest row that has vss below it
set ring_left 0.0
set well ""
set row 0
foreach band $rows {
    if {[lindex $band 0] ne $well && [lindex $band 0] ne ""} {
        lappend pins [list $row.low [lindex $band 0] [expr {$ring_left + 0.3}] via]
    }
    set well [lindex $band 0]
    incr row
}
foreach pin $pins {
    if {[lindex $pin 1] eq "vss" && [string match *.low [lindex $pin 0]]} {
        lappend pins [list [lindex $pin 0] vss [expr {$ring_left - 1.7}] via]
        break
    }
}

proc channel_index {channel} {
    lassign [split $channel .] row side
    expr {2 * $row + ($side eq "high")}
}

# a net in more than one channel gets a metal3 spine near its own terminals; spines that share
# a channel keep a pitch apart
set spans {}
set channels_of {}
foreach pin $pins {
    lassign $pin channel net x
    dict lappend spans "$channel $net" $x
    dict lappend xs_of $net $x
    set index [channel_index $channel]
    if {![dict exists $channels_of $net] || [lsearch [dict get $channels_of $net] $index] < 0} {
        dict lappend channels_of $net $index
    }
}
set order {}
dict for {net list} $channels_of {
    if {[llength $list] > 1} {
        lappend order [list $net [expr {[tcl::mathfunc::max {*}$list] - [tcl::mathfunc::min {*}$list]}]]
    }
}
set spines {}
set taken {}
foreach entry [lsort -integer -decreasing -index 1 $order] {
    set net [lindex $entry 0]
    set list [dict get $channels_of $net]
    set low [tcl::mathfunc::min {*}$list]
    set high [tcl::mathfunc::max {*}$list]
    set xs [lsort -real [dict get $xs_of $net]]
    set prefer [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.6) * 0.6}]
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$prefer + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.6}]
        if {$x < 1.5 || $x > $right + 20.0} {
            continue
        }
        set free 1
        foreach other $taken {
            lassign $other x2 low2 high2
            if {abs($x - $x2) < $spine_pitch - 0.01 && $low <= $high2 && $low2 <= $high} {
                set free 0
            }
        }
        foreach region $blocked {
            lassign $region x1 x2 low2 high2
            if {$x + 0.3 > $x1 && $x - 0.3 < $x2 && $low <= $high2 && $low2 <= $high} {
                set free 0
            }
        }
        if {$free} {
            break
        }
    }
    dict set spines $net $x
    lappend taken [list $x $low $high]
    set right [expr {max($right, $x + 1.0)}]
}

# tracks: each net's strap in a channel spans its terminals and its spine; straps that don't
# overlap share a track. A port's first strap runs on 1.2 um for its label.
set labelled {}
set straps {}
dict for {key xs} $spans {
    lassign $key channel net
    if {[dict exists $spines $net]} {
        lappend xs [dict get $spines $net]
    }
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[lsearch -exact $ports $net] >= 0 && ![dict exists $labelled $net]} {
        set b [expr {$b + 1.2}]
        dict set labelled $net $key
    }
    dict lappend straps $channel [list $net $a $b]
}
set track_of {}
set track_count {}
dict for {channel list} $straps {
    set ends {}
    foreach strap [lsort -real -index 1 $list] {
        lassign $strap net a b
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.5 > $a} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $b
        } else {
            lset ends $track $b
        }
        dict set track_of "$channel $net" [list $track $a $b]
    }
    dict set track_count $channel [llength $ends]
}

# rows bottom to top, each between its two channels; a well's guard ring sits in a wider gap
# at each end of its rows
set y 2.0
set track_y {}
set bases {}
set wells {}
set current ""
set row 0
foreach band [concat $rows [list [list "" {} {} 0 0]]] {
    lassign $band well items places height band_right
    if {$well ne $current} {
        if {$current ne ""} {
            set y [expr {$y + 2.0}]
            lappend wells [list $current $well_low $y $well_right]
            set y [expr {$y + $ring_width + 3.0}]
        }
        if {$well ne ""} {
            set y [expr {$y + 3.0}]
            set well_low $y
            set well_right 0
            set y [expr {$y + $ring_width + 2.0}]
        }
        set current $well
    }
    if {$items eq ""} {
        break
    }
    if {$well ne ""} {
        set well_right [expr {max($well_right, $band_right)}]
    }
    set count [expr {[dict exists $track_count $row.low] ? [dict get $track_count $row.low] : 0}]
    set low_y [expr {$y + 0.5}]
    set base [expr {$y + $count * $track_pitch + 1.2}]
    set count [expr {[dict exists $track_count $row.high] ? [dict get $track_count $row.high] : 0}]
    set high_y [expr {$base + $height + 1.7}]
    set y [expr {$high_y + $count * $track_pitch + 1.0}]
    dict set bases $row $base
    dict for {key track} $track_of {
        lassign $key channel net
        if {$channel eq "$row.low"} {
            dict set track_y $key [expr {$low_y + [lindex $track 0] * $track_pitch}]
        } elseif {$channel eq "$row.high"} {
            dict set track_y $key [expr {$high_y + [lindex $track 0] * $track_pitch}]
        }
    }
    incr row
}
set top [expr {$y + 1.0}]

# devices and their stubs
set row 0
foreach band $rows {
    lassign $band well items places
    set base [dict get $bases $row]
    set low $row.low
    set high $row.high
    foreach item $items center $places {
        lassign $item name model w l
        switch [kind $model] {
            mos {
                set pfet [string match *pfet* $model]
                set offset [expr {$pfet ? 0.18 : 0.155}]
                set gate_y [expr {$base + $w + $offset + ($pfet ? 0.14 : 0.12)}]
                set side [expr {$l / 2.0 + 0.145}]
                device $model $center [expr {$base + $w / 2.0 + $offset}] $w $l
                set tap_x [expr {$center - $side - 1.045}]
                tap $tap_x $base [expr {$base + max($w, 1.5)}] $pfet
                set ty [dict get $track_y "$low [bulk $model]"]
                rect metal1 [expr {$tap_x - 0.15}] [expr {$ty - 0.16}] [expr {$tap_x + 0.15}] [expr {$base + 0.5}]
                if {$name eq "dummy"} {
                    # gate, drain and source on the bulk, so lvs drops the dummy
                    rect metal1 [expr {$center - $side - 0.115}] $base [expr {$center + $side + 0.115}] [expr {$gate_y + 0.115}]
                    set stubs [list [list [bulk $model] [expr {$center - $side}]]]
                } else {
                    lassign [lrange $item 4 6] drain gate source
                    set stubs [list [list $source [expr {$center - $side}]] [list $drain [expr {$center + $side}]]]
                    set ty [dict get $track_y "$high $gate"]
                    rect metal1 [expr {$center - 0.13}] [expr {$gate_y - 0.1}] [expr {$center + 0.13}] [expr {$ty + 0.16}]
                }
                foreach stub $stubs {
                    lassign $stub net x
                    set ty [dict get $track_y "$low $net"]
                    rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] [expr {$base + 0.3}]
                }
            }
            res {
                set origin [expr {$base + $l / 2.0 + 2.1}]
                device $model $center $origin $w $l
                set width [expr {min($w - 0.1, 0.23)}]
                foreach side {4 5} sign {-1 1} channel [list $low $high] {
                    set net [lindex $item $side]
                    if {[dict exists $jumped $net]} {
                        continue
                    }
                    set head [expr {$origin + $sign * ($l / 2.0 + 1.0)}]
                    set ty [dict get $track_y "$channel $net"]
                    rect metal1 [expr {$center - $width / 2.0}] [expr {min($ty, $head) - 0.16}] \
                        [expr {$center + $width / 2.0}] [expr {max($ty, $head) + 0.16}]
                }
            }
            cap {
                # bottom plate down on metal3, top plate down on metal4 past the plate, then metal3 from
                # 1.8 um below it (capm.11); both stop at the capacitor's edge, because paint over it
                # would replace its layers
                set origin [expr {$base + $l / 2.0 + 0.5}]
                device $model $center $origin $w $l
                lassign [lrange $item 4 5] plate bottom
                set x [expr {$center - $w / 2.0 + 0.5}]
                set ty [dict get $track_y "$low $bottom"]
                rect metal3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$base + 0.5}]
                via2 $x $ty
                set x [expr {$center + 1.0}]
                set ty [dict get $track_y "$low $plate"]
                rect metal4 [expr {$x - 0.3}] [expr {$base - 2.1}] [expr {$x + 0.3}] [expr {$origin - $l / 2.0 + 0.2}]
                rect metal3 [expr {$x - 0.3}] [expr {min($ty, $base - 1.8) - 0.3}] [expr {$x + 0.3}] [expr {$base - 1.5}]
                rect via3 [expr {$x - 0.16}] [expr {$base - 1.96}] [expr {$x + 0.16}] [expr {$base - 1.64}]
                via2 $x $ty
            }
        }
    }

    # jumpers between neighbouring heads
    for {set i 0} {$i < [llength $items] - 1} {incr i} {
        foreach side {4 5} sign {-1 1} {
            set net [lindex $items $i $side]
            if {[dict exists $jumped $net] && [lindex $items [expr {$i + 1}] $side] eq $net} {
                lassign [lindex $items $i] name model w l
                set head [expr {$base + $l / 2.0 + 2.1 + $sign * ($l / 2.0 + 1.0)}]
                set half [expr {min($w / 2.0 - 0.05, 0.6)}]
                rect metal1 [expr {[lindex $places $i] - $half}] [expr {$head - 0.4}] \
                    [expr {[lindex $places [expr {$i + 1}]] + $half}] [expr {$head + 0.4}]
            }
        }
    }
    incr row
}

# vias, straps and spines
foreach pin $pins {
    lassign $pin channel net x type
    if {$type eq "via"} {
        via $x [dict get $track_y "$channel $net"]
    }
}
set label_at {}
set spine_ys {}
dict for {key track} $track_of {
    lassign $key channel net
    lassign $track index a b
    set ty [dict get $track_y $key]
    rect metal2 $a [expr {$ty - 0.25}] $b [expr {$ty + 0.25}]
    if {[dict exists $spines $net]} {
        via2 [dict get $spines $net] $ty
        dict lappend spine_ys $net $ty
    }
    if {[dict exists $labelled $net] && [dict get $labelled $net] eq $key} {
        dict set label_at $net [list [expr {$b - 0.5}] $ty]
    }
}
dict for {net x} $spines {
    set ys [dict get $spine_ys $net]
    rect metal3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
foreach key [dict keys $track_of] {
    set right [expr {max($right, [lindex [dict get $track_of $key] 2])}]
}

# guard rings: n+ round each well on its net, p+ round the leaf on vss
foreach well $wells {
    lassign $well net low high edge
    set edge [expr {$edge + 0.5 + $ring_width}]
    ring $ring_left $low $edge [expr {$high + $ring_width}] 1
    rect nwell [expr {$ring_left - 0.4}] [expr {$low - 0.4}] [expr {$edge + 0.4}] [expr {$high + $ring_width + 0.4}]
}
ring [expr {$ring_left - 2.0}] 0.0 [expr {$right + 3.0}] $top 0

# ports in the schematic's order, each at the end of its first strap
set index 0
foreach name $ports {
    lassign [dict get $label_at $name] x y
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c metal2
    port make [incr index]
}

file mkdir build/layout
cd build/layout
writeall force
gds write $leaf.gds
quit -noprompt
