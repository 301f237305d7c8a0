set leaf ota
set ports {vdd vss inp inn out pb nb}

set nlvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set hipo sky130_fd_pr__res_high_po_1p41
set hipo_narrow sky130_fd_pr__res_high_po_0p35

# input pair as 25/3 units, A = M1 and B = M2, ABBA in one row and BAAB in the next,
# so both centroids sit at the array centre
set pair_a [list M1 $plvt 25 3 f1 inp tail]
set pair_b [list M2 $plvt 25 3 f2 inn tail]
set pair_dummy [list dummy $plvt 25 3]
foreach row {{a b b a a b b a a b b a} {b a a b b a a b b a a b}} {
    set units [list $pair_dummy]
    foreach unit $row {
        lappend units [set pair_$unit]
    }
    lappend units $pair_dummy
    lappend pair_rows $units
}

# R1, R2 and R3 from one 1.41/55 unit (R3 = 4 R1), R4 from 0.35/46.25 units; the chains of
# R3 and R4 alternate their joins between the top and bottom heads
proc chain {name model w l count from to} {
    set units {}
    set low $from
    for {set i 1} {$i <= $count} {incr i} {
        set high [expr {$i == $count ? $to : "${name}_$i"}]
        if {$i % 2} {
            lappend units [list $name $model $w $l $low $high]
        } else {
            lappend units [list $name $model $w $l $high $low]
        }
        set low $high
    }
    return $units
}
set resistors [concat \
    [list [list dummy $hipo 1.41 55 vss vss]] \
    [list [list R1 $hipo 1.41 55 vss r1m] [list R2 $hipo 1.41 55 vss r2m] \
         [list R2 $hipo 1.41 55 s2 r2m] [list R1 $hipo 1.41 55 s1 r1m]] \
    [chain R3 $hipo 1.41 55 8 vss s3] \
    [list [list dummy $hipo 1.41 55 vss vss] [list dummy $hipo_narrow 0.35 46.25 vss vss]] \
    [chain R4 $hipo_narrow 0.35 46.25 8 vss s4] \
    [list [list dummy $hipo_narrow 0.35 46.25 vss vss]]]

# folding sinks as 20/5 units in ABBA, load mirror as 1.25/5 units in ABBA, dummies at the ends
set bands [list \
    [list mos [list \
        [list dummy $nlvt 20 5] \
        [list M4 $nlvt 20 5 f1 vbn s1] [list M5 $nlvt 20 5 f2 vbn s2] \
        [list M5 $nlvt 20 5 f2 vbn s2] [list M4 $nlvt 20 5 f1 vbn s1] \
        [list dummy $nlvt 20 5] \
        [list M6 $nlvt 20 3 mg vcn f1] [list M7 $nlvt 20 3 out vcn f2] \
        [list M13 $nlvt 10 5 vbn vbn s3] [list M15 $nlvt 0.7 4.5 vcn vcn s4] \
        [list M16 $nfet 1.4 8 vcp nb vss]]] \
    [list res $resistors] \
    [list mos [lindex $pair_rows 0]] \
    [list mos [lindex $pair_rows 1]] \
    [list mos [list \
        [list M3 $plvt 26.667 8 tail pb vdd] \
        [list M8 $plvt 20 2 mg vcp ml] [list M9 $plvt 20 2 out vcp mr] \
        [list dummy $plvt 1.25 5] \
        [list M10 $plvt 1.25 5 ml mg vdd] [list M11 $plvt 1.25 5 mr mg vdd] \
        [list M11 $plvt 1.25 5 mr mg vdd] [list M10 $plvt 1.25 5 ml mg vdd] \
        [list dummy $plvt 1.25 5] \
        [list M12 $plvt 4.333 8 vbn pb vdd] [list M14 $plvt 1.333 8 vcn pb vdd] \
        [list M17 $plvt 0.42 8 vcp vcp vdd]]]]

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

proc bulk {model} {
    expr {[string match *pfet* $model] ? "vdd" : "vss"}
}

# nets a device takes to the tracks below its row and above it
proc below {kind item} {
    lassign $item name model w l
    switch $kind {
        mos {expr {$name eq "dummy" ? [list [bulk $model]] : [list [lindex $item 6] [lindex $item 4] [bulk $model]]}}
        res {list [lindex $item 4]}
        cap {lrange $item 4 5}
    }
}
proc above {kind item} {
    lassign $item name model
    switch $kind {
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
    lassign $band kind items
    foreach item $items {
        foreach net [concat [below $kind $item] [above $kind $item]] {
            dict incr uses $net
        }
    }
}
set jumped {}
set index 0
foreach band $bands {
    lassign $band kind items
    if {$kind eq "res"} {
        for {set i 0} {$i < [llength $items] - 1} {incr i} {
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
    lassign $band kind items
    set x $left
    set height 0
    set places {}
    foreach item $items {
        lassign $item name model w l
        switch $kind {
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
                set center [expr {$x + $w / 2.0 + 1.0}]
                set x [expr {$center + $w / 2.0 + 2.0}]
                set height [expr {max($height, $l + 2.4)}]
            }
        }
        lappend places $center
    }
    set right [expr {max($right, $x)}]
    set low {}
    set high {}
    foreach item $items {
        foreach net [below $kind $item] {
            if {[lsearch -exact $low $net] < 0 && ![dict exists $jumped $net]} {
                lappend low $net
            }
        }
        foreach net [above $kind $item] {
            if {[lsearch -exact $high $net] < 0 && ![dict exists $jumped $net]} {
                lappend high $net
            }
        }
    }
    lappend layout [list $kind $items $places $height $low $high]
}

# rows bottom to top, each between its two channels; the well's guard ring sits in a wider gap
# before the first p row
set y 2.0
set track_y {}
set rows {}
set well_low {}
set well_high {}
foreach band $layout {
    lassign $band kind items places height low high
    set pfet [expr {$kind eq "mos" && [string match *pfet* [lindex $items 0 1]]}]
    if {$pfet && $well_low eq ""} {
        set y [expr {$y + 3.0}]
        set well_low $y
        set y [expr {$y + $ring_width + 2.0}]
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
    if {$pfet} {
        set well_high $y
    }
    lappend rows [list $kind $items $places $base]
}
set well_high [expr {$well_high + 2.0}]
set top [expr {$well_high + $ring_width + 3.0}]

set reach {}
set row 0
foreach band $rows {
    lassign $band kind items places base
    set low $row.low
    set high $row.high
    incr row
    foreach item $items center $places {
        lassign $item name model w l
        switch $kind {
            mos {
                set well [string match *pfet* $model]
                set offset [expr {$well ? 0.18 : 0.155}]
                set gate_y [expr {$base + $w + $offset + ($well ? 0.14 : 0.12)}]
                set side [expr {$l / 2.0 + 0.145}]
                device $model $center [expr {$base + $w / 2.0 + $offset}] $w $l
                set tap_x [expr {$center - $side - 1.045}]
                tap $tap_x $base [expr {$base + max($w, 1.5)}] $well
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
        }
    }
    # jumpers between neighbouring heads
    if {$kind eq "res"} {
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
}

# a net that reaches more than one channel, or a port, gets a metal3 spine right of the rows
set channels_of {}
dict for {key xs} $reach {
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

dict for {key xs} $reach {
    lassign $key channel net
    set ty [dict get $track_y $key]
    foreach x $xs {
        via $x $ty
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

# guard rings: n+ round the well on vdd, p+ round the leaf on vss, each met by its spine
set ring_left 0.0
ring $ring_left $well_low $ring_right [expr {$well_high + $ring_width}] 1
rect nwell [expr {$ring_left - 0.4}] [expr {$well_low - 0.4}] [expr {$ring_right + 0.4}] [expr {$well_high + $ring_width + 0.4}]
ring [expr {$ring_left - 2.0}] 0.0 [expr {$ring_right + 2.0}] $top 0
foreach {net ring_ys} [list vdd [list [expr {$well_low + $ring_width / 2.0}] [expr {$well_high + $ring_width / 2.0}]] \
        vss [list [expr {$ring_width / 2.0}] [expr {$top - $ring_width / 2.0}]]] {
    set sx [dict get $spines $net]
    foreach ry $ring_ys {
        via $sx $ry
        via2 $sx $ry
        dict lappend spine_ys $net $ry
    }
}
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
