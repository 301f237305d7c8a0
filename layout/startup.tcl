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

# columns: a transistor takes its tap column and its own width, a resistor or capacitor its body
set left 3.0
set right 0.0
set layout {}
foreach band $bands {
    lassign $band well items
    set x $left
    set height 0
    set places {}
    foreach item $items {
        lassign $item name model w l
        switch [kind $model] {
            mos {
                set center [expr {$x + 1.2 + $l / 2.0 + 0.29}]
                set x [expr {$center + $l / 2.0 + 0.29 + 0.6}]
                set height [expr {max($height, $w + 0.5)}]
            }
            res {
                set center [expr {$x + $w / 2.0 + 0.6}]
                set x [expr {$center + $w / 2.0 + 0.6}]
                set height [expr {max($height, $l + 4.2)}]
            }
            cap {
                set center [expr {$x + $w / 2.0 + 2.0}]
                set x [expr {$center + $w / 2.0 + 2.0}]
                set height [expr {max($height, $l + 1.2)}]
            }
        }
        lappend places $center
    }
    set right [expr {max($right, $x)}]
    set low {}
    set high {}
    foreach item $items {
        foreach net [below $item] {
            if {[lsearch -exact $low $net] < 0 && ![dict exists $jumped $net]} {
                lappend low $net
            }
        }
        foreach net [above $item] {
            if {[lsearch -exact $high $net] < 0 && ![dict exists $jumped $net]} {
                lappend high $net
            }
        }
    }
    lappend layout [list $well $items $places $height $low $high $x]
}

# rows bottom to top, each between its two channels; a well's guard ring sits in a wider gap
# at each end of its rows
set y 2.0
set track_y {}
set rows {}
set wells {}
set current ""
foreach band [concat $layout [list [list "" {} {} 0 {} {} 0]]] {
    lassign $band well items places height low high band_right
    if {$well ne $current} {
        if {$current ne ""} {
            set y [expr {$y + 2.0}]
            lappend wells [list $current $well_low $y $well_right $well_row]
            set y [expr {$y + $ring_width + 3.0}]
        }
        if {$well ne ""} {
            set y [expr {$y + 3.0}]
            set well_low $y
            set well_right 0
            set well_row [llength $rows]
            set y [expr {$y + $ring_width + 2.0}]
        }
        set current $well
    }
    if {$well ne ""} {
        set well_right [expr {max($well_right, $band_right)}]
    }
    if {$items eq ""} {
        break
    }
    set row [llength $rows]
    foreach net $low {
        dict set track_y "$row.low $net" [expr {$y + 0.5}]
        set y [expr {$y + $track_pitch}]
    }
    set base [expr {$y + 1.2}]
    set y [expr {$base + $height + 1.2}]
    foreach net $high {
        dict set track_y "$row.high $net" [expr {$y + 0.5}]
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 1.5}]
    lappend rows [list $well $items $places $base]
}
set top [expr {$y + 1.0}]

# each guard ring meets its net's track at the ring's left side: the well's at its first row,
# the substrate's at the first row on the substrate
set ring_left 0.0
set reach {}
foreach well $wells {
    lassign $well net low high edge first
    dict lappend reach "$first.low $net" [expr {$ring_left + 0.3}]
}
dict for {key value} $track_y {
    if {[lindex $key 1] eq "vss"} {
        dict lappend reach $key [expr {$ring_left - 1.7}]
        break
    }
}
set stacks {}
set row 0
foreach band $rows {
    lassign $band well items places base
    set low $row.low
    set high $row.high
    incr row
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
                set bulk_y [dict get $track_y "$low [bulk $model]"]
                rect metal1 [expr {$tap_x - 0.15}] [expr {$bulk_y - 0.16}] [expr {$tap_x + 0.15}] [expr {$base + 0.5}]
                dict lappend reach "$low [bulk $model]" $tap_x
                if {$name eq "dummy"} {
                    # gate, drain and source on the bulk, so lvs drops the dummy
                    rect metal1 [expr {$center - $side - 0.115}] $base [expr {$center + $side + 0.115}] [expr {$gate_y + 0.115}]
                    set terminals [list [list low [bulk $model] [expr {$center - $side}]]]
                } else {
                    lassign [lrange $item 4 6] drain gate source
                    set terminals [list [list low $source [expr {$center - $side}]] \
                        [list low $drain [expr {$center + $side}]] [list high $gate $center $gate_y]]
                }
                foreach terminal $terminals {
                    lassign $terminal channel net tx from
                    if {$channel eq "low"} {
                        set ty [dict get $track_y "$low $net"]
                        rect metal1 [expr {$tx - 0.115}] [expr {$ty - 0.16}] [expr {$tx + 0.115}] [expr {$base + 0.3}]
                        dict lappend reach "$low $net" $tx
                    } else {
                        set ty [dict get $track_y "$high $net"]
                        rect metal1 [expr {$tx - 0.13}] [expr {$from - 0.1}] [expr {$tx + 0.13}] [expr {$ty + 0.16}]
                        dict lappend reach "$high $net" $tx
                    }
                }
            }
            res {
                set origin [expr {$base + $l / 2.0 + 2.1}]
                device $model $center $origin $w $l
                set width [expr {min($w - 0.1, 0.23)}]
                foreach side {4 5} sign {-1 1} {
                    set net [lindex $item $side]
                    set head [expr {$origin + $sign * ($l / 2.0 + 1.0)}]
                    if {[dict exists $jumped $net]} {
                        continue
                    }
                    set channel [expr {$side == 4 ? $low : $high}]
                    set ty [dict get $track_y "$channel $net"]
                    rect metal1 [expr {$center - $width / 2.0}] [expr {min($ty, $head) - 0.16}] \
                        [expr {$center + $width / 2.0}] [expr {max($ty, $head) + 0.16}]
                    dict lappend reach "$channel $net" $center
                }
            }
            cap {
                # bottom plate down on metal3, top plate down on metal4 past the plate, then metal3 from
                # 1.8 um below it (capm.11); both stop at the capacitor's edge, because paint over it
                # would replace its layers
                set origin [expr {$base + $l / 2.0 + 0.5}]
                device $model $center $origin $w $l
                lassign [lrange $item 4 5] plate bottom
                set bottom_x [expr {$center - $w / 2.0 + 0.5}]
                set plate_x [expr {$center + 1.0}]
                set ty [dict get $track_y "$low $bottom"]
                rect metal3 [expr {$bottom_x - 0.3}] [expr {$ty - 0.3}] [expr {$bottom_x + 0.3}] [expr {$base + 0.5}]
                via2 $bottom_x $ty
                dict lappend stacks "$low $bottom" $bottom_x
                set ty [dict get $track_y "$low $plate"]
                rect metal4 [expr {$plate_x - 0.3}] [expr {$base - 2.1}] [expr {$plate_x + 0.3}] [expr {$origin - $l / 2.0 + 0.2}]
                rect metal3 [expr {$plate_x - 0.3}] [expr {min($ty, $base - 1.8) - 0.3}] [expr {$plate_x + 0.3}] [expr {$base - 1.5}]
                rect via3 [expr {$plate_x - 0.16}] [expr {$base - 1.96}] [expr {$plate_x + 0.16}] [expr {$base - 1.64}]
                via2 $plate_x $ty
                dict lappend stacks "$low $plate" $plate_x
            }
        }
    }
    # jumpers between neighbouring heads
    for {set i 0} {$i < [llength $items] - 1} {incr i} {
        foreach side {4 5} sign {-1 1} {
            set net [lindex $items $i $side]
            if {[dict exists $jumped $net] && [lindex $items [expr {$i + 1}] $side] eq $net} {
                lassign [lindex $items $i] name model w l
                set origin [expr {$base + $l / 2.0 + 2.1}]
                set head [expr {$origin + $sign * ($l / 2.0 + 1.0)}]
                set half [expr {min($w / 2.0 - 0.05, 0.6)}]
                rect metal1 [expr {[lindex $places $i] - $half}] [expr {$head - 0.4}] \
                    [expr {[lindex $places [expr {$i + 1}]] + $half}] [expr {$head + 0.4}]
            }
        }
    }
}

# a net that reaches more than one channel, or a port, gets a metal3 spine right of the rows
set spans $reach
dict for {key xs} $stacks {
    dict lappend spans $key {*}$xs
}
set channels_of {}
dict for {key xs} $spans {
    lassign $key channel net
    dict lappend channels_of $net $channel
}
set label_at {}
set spine_ys {}
set spine_x [expr {$right + 2.0}]
set spines {}
dict for {net list} $channels_of {
    if {[llength $list] > 1 || [lsearch -exact $ports $net] >= 0} {
        dict set spines $net $spine_x
        set spine_x [expr {$spine_x + $spine_pitch}]
    }
}
set ring_right [expr {$spine_x + 1.5}]

dict for {key xs} $spans {
    lassign $key channel net
    set ty [dict get $track_y $key]
    if {[dict exists $reach $key]} {
        foreach x [dict get $reach $key] {
            via $x $ty
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[dict exists $spines $net]} {
        set sx [dict get $spines $net]
        set x2 [expr {$sx + 0.3}]
        via2 $sx $ty
        dict lappend spine_ys $net $ty
    }
    rect metal2 $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
    if {![dict exists $label_at $net]} {
        dict set label_at $net [list [expr {$x2 - 0.9}] $ty]
    }
}

# guard rings: n+ round each well on its net, p+ round the leaf on vss
foreach well $wells {
    lassign $well net low high edge
    set edge [expr {$edge + 0.5 + $ring_width}]
    ring $ring_left $low $edge [expr {$high + $ring_width}] 1
    rect nwell [expr {$ring_left - 0.4}] [expr {$low - 0.4}] [expr {$edge + 0.4}] [expr {$high + $ring_width + 0.4}]
}
ring [expr {$ring_left - 2.0}] 0.0 [expr {$ring_right + 2.0}] $top 0

dict for {net sx} $spines {
    set ys [dict get $spine_ys $net]
    rect metal3 [expr {$sx - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$sx + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ports in the schematic's order, on the metal2 tracks clear of vias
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
