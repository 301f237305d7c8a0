# sizes as in xschem/mirror_bank.tcl
set main_w 18
set main_l 4
set cascode_w 20
set cascode_l 1
set diode_w 2
set diode_l 4

# common centroid: each branch has two units a row, mirrored about the centre
set rows {
    {dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy}
    {dummy 1 2 3 4 ref ref 4 3 2 1 dummy}
    {dummy ref 4 3 2 1 1 2 3 4 ref dummy}
    {dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy}
}
set cascodes {1 2 ref diode 3 4}

# metal2 tracks over each row, from the bottom; the cascode row's suit W = 20 and 8
set main_tracks {vdd ref 1 2 3 4}
set cascode_tracks [dict create n1 -9 n2 -7 n3 -5 n4 -3 vdd -1 pcas 1 nref 3 iref 5]

set pitch 6.0
set row_pitch [expr {$main_w + 3.0}]
set bus_pitch 1.2
set bus_nets {iref pcas nref n1 n2 n3 n4}
set ring_width 0.6

proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# each size is drawn once by the kit's generator, which always draws at the origin
proc device {model x y w l} {
    set name ${model}_[string map {. p} ${w}_$l]
    if {![dict exists $::drawn $name]} {
        load $name -silent
        set p [sky130::${model}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf 1
        dict set p guard 0
        dict set p botc 0
        sky130::${model}_draw $p
        load mirror_bank -silent
        dict set ::drawn $name 1
    }
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name child 0 0
}

proc strap {net x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    dict lappend ::straps $net [list $x1 $x2 $y]
}

# source and drain stripes, 0.145 um outside the gate
proc stripe {l} {
    expr {$l / 2.0 + 0.145}
}

proc branch_net {branch} {
    expr {$branch eq "ref" ? "nref" : "n$branch"}
}

# n-well taps between rows keep every p-diffusion within 15 um of one
proc taps {x1 x2 y} {
    rect nsubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect nsc [expr {$x1 + 0.215}] [expr {$y - 0.085}] [expr {$x2 - 0.215}] [expr {$y + 0.085}]
}

proc pin {name x y} {
    dict set ::pins $name [list $x $y]
}

load mirror_bank -silent
set straps {}
set pins {}
set drawn {}
set bus_left 0.0
set array_left [expr {$bus_left + [llength $bus_nets] * $bus_pitch + 2.5}]
set columns [llength [lindex $rows 0]]
set array_right [expr {$array_left + ($columns - 1) * $pitch + 3.0}]
set ring_left [expr {-$ring_width}]
set ring_right [expr {$array_right + 1.5}]
set offset [stripe $main_l]
set gate_y [expr {$main_w / 2.0 + 0.32}]
set track_step [expr {$main_w / [llength $main_tracks]}]
foreach branch $main_tracks {
    dict set main_track $branch [expr {([lsearch $main_tracks $branch] - ([llength $main_tracks] - 1) / 2.0) * $track_step}]
}

# main units and dummies
set y [expr {$main_w / 2.0 + 2.0}]
foreach row $rows {
    set vdd_y [expr {$y + [dict get $main_track vdd]}]
    strap vdd $ring_left $array_right $vdd_y
    if {[lsearch -exact $row ref] >= 0} {
        foreach branch [lrange $main_tracks 1 end] {
            strap [branch_net $branch] $bus_left $array_right [expr {$y + [dict get $main_track $branch]}]
        }
        strap iref $bus_left $array_right [expr {$y + $gate_y}]
    }
    set x $array_left
    foreach unit $row {
        device sky130_fd_pr__pfet_01v8 $x $y $main_w $main_l
        if {$unit eq "dummy"} {
            # gate, drain and source shorted to vdd, so lvs drops the dummy
            rect metal1 [expr {$x - $offset - 0.115}] [expr {$y - $main_w / 2.0}] \
                [expr {$x + $offset + 0.115}] [expr {$y + $main_w / 2.0 + 0.44}]
            via [expr {$x - $offset}] $vdd_y
        } else {
            via [expr {$x - $offset}] $vdd_y
            via [expr {$x + $offset}] [expr {$y + [dict get $main_track $unit]}]
            via $x [expr {$y + $gate_y}]
        }
        set x [expr {$x + $pitch}]
    }
    taps $ring_left $ring_right [expr {$y + $main_w / 2.0 + 1.65}]
    set y [expr {$y + $row_pitch}]
}

# cascodes and the pcas diode, centred over the array
set y [expr {$y - $row_pitch + $main_w / 2.0 + 2.5 + $cascode_w / 2.0}]
dict for {net offset_y} $cascode_tracks {
    set left [expr {$net eq "vdd" ? $ring_left : $bus_left}]
    strap $net $left $array_right [expr {$y + $offset_y}]
}
strap pcas $bus_left $array_right [expr {$y + $cascode_w / 2.0 + 0.32}]
set x [expr {$array_left + ($columns - [llength $cascodes]) / 2.0 * $pitch}]
foreach branch $cascodes {
    if {$branch eq "diode"} {
        device sky130_fd_pr__pfet_01v8 $x $y $diode_w $diode_l
        set side [stripe $diode_l]
        via [expr {$x - $side}] [expr {$y + [dict get $cascode_tracks vdd]}]
        via [expr {$x + $side}] [expr {$y + [dict get $cascode_tracks pcas]}]
        rect metal1 [expr {$x + $side - 0.6}] [expr {$y + $diode_w / 2.0 - 0.6}] \
            [expr {$x + $side + 0.115}] [expr {$y + $diode_w / 2.0 + 0.44}]
    } else {
        device sky130_fd_pr__pfet_01v8_lvt $x $y $cascode_w $cascode_l
        set side [stripe $cascode_l]
        via [expr {$x - $side}] [expr {$y + [dict get $cascode_tracks [branch_net $branch]]}]
        via $x [expr {$y + $cascode_w / 2.0 + 0.32}]
        if {$branch eq "ref"} {
            via [expr {$x + $side}] [expr {$y + [dict get $cascode_tracks iref]}]
        } else {
            rect metal1 [expr {$x + $side - 0.15}] [expr {$y - $cascode_w / 2.0 - 1.5}] \
                [expr {$x + $side + 0.15}] [expr {$y - $cascode_w / 2.0}]
            pin iout$branch [expr {$x + $side}] [expr {$y - $cascode_w / 2.0 - 1.2}]
        }
    }
    set x [expr {$x + $pitch}]
}
set top [expr {$y + $cascode_w / 2.0 + 1.5}]

# bus: one metal1 line a net joins the rows; the drain lines share one span, so that
# every branch's drain wiring has the same length
set drain_ys {}
foreach net $bus_nets {
    foreach segment [dict get $straps $net] {
        dict lappend ys_of $net [lindex $segment 2]
        if {[string match n* $net]} {
            lappend drain_ys [lindex $segment 2]
        }
    }
}
set x [expr {$bus_left + 0.8}]
foreach net $bus_nets {
    set ys [dict get $ys_of $net]
    if {[string match n* $net]} {
        set low [tcl::mathfunc::min {*}$drain_ys]
        set high [tcl::mathfunc::max {*}$drain_ys]
    } else {
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
    }
    rect metal1 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    foreach y $ys {
        via $x $y
    }
    dict set bus $net [list $x [expr {$low + 0.8}]]
    set x [expr {$x + $bus_pitch}]
}

# guard ring, n-well taps on vdd
set left $ring_left
set right $ring_right
set low [expr {-$ring_width}]
set high [expr {$top + 1.0}]
foreach side [list \
        [list $left $low [expr {$left + $ring_width}] $high] \
        [list [expr {$right - $ring_width}] $low $right $high] \
        [list $left $low $right [expr {$low + $ring_width}]] \
        [list $left [expr {$high - $ring_width}] $right $high]] {
    lassign $side x1 y1 x2 y2
    rect nsubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect nsc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}
foreach segment [dict get $straps vdd] {
    via [expr {$left + $ring_width / 2.0}] [lindex $segment 2]
}
rect nwell [expr {$left - 0.4}] [expr {$low - 0.4}] [expr {$right + 0.4}] [expr {$high + 0.4}]

# ports in the schematic's order, each on bare metal1 clear of contacts
pin vdd [expr {$left + 0.1}] [expr {($low + $high) / 2.0}]
foreach net {iref pcas} {
    lassign [dict get $bus $net] x y
    pin $net $x $y
}
set index 0
foreach name {vdd iref pcas iout1 iout2 iout3 iout4} {
    lassign [dict get $pins $name] x y
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c metal1
    port make [incr index]
}

file mkdir build/layout
cd build/layout
writeall force
gds write mirror_bank.gds
quit -noprompt
