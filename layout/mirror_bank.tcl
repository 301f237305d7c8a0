set leaf mirror_bank
source [file join [file dirname [info script]] primitives.tcl]

# sizes as in xschem/mirror_bank.tcl
set main_w 27.2
set main_l 6.4
set cascode_w 20
set cascode_l 1
set diode_w 2
set diode_l 4
set cap_w 28
set cap_l 26.8

# common centroid: each branch and mixer group 1 have two units a row, mirrored about the
# centre; mixer groups a and 0 have one unit a row, at mirrored places in the two rows
set rows {
    {dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy}
    {dummy mixa mix1 1 2 3 4 ref ref 4 3 2 1 mix1 mix0 dummy}
    {dummy mix0 mix1 ref 4 3 2 1 1 2 3 4 ref mix1 mixa dummy}
    {dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy}
}
set cascodes {1 2 ref diode 3 4}

# metal2 tracks over each row, from the bottom; the cascode row's suit W = 20 and 8
set main_tracks {mix1 mix0 mixa vdd ref 1 2 3 4}
set cascode_tracks [dict create n1 -9 n2 -7 n3 -5 n4 -3 vdd -1 pcas 1 nref 3 iref 5]

set pitch [expr {$main_l + 2.0}]
# the tap strip sits midway between rows; a gap of 2.6 keeps the middle of a 27.2 um
# diffusion within 15 um of a tap contact
set row_gap 2.6
set row_pitch [expr {$main_w + $row_gap}]
set bus_pitch 1.2
set bus_nets {nmix1 nmix0 nmixa vdd iref pcas nref n1 n2 n3 n4}
set ring_width 0.6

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
set array_left [expr {$bus_left + [llength $bus_nets] * $bus_pitch + $pitch / 2.0 - 0.5}]
set columns [llength [lindex $rows 0]]
set array_right [expr {$array_left + ($columns - 1) * $pitch + $pitch / 2.0}]
set ring_left [expr {-$ring_width}]
set ring_right [expr {$array_right + 1.5}]
set offset [stripe $main_l]
set gate_y [expr {$main_w / 2.0 + 0.32}]
set track_step [expr {$main_w / [llength $main_tracks]}]
foreach branch $main_tracks {
    dict set main_track $branch [expr {([lsearch $main_tracks $branch] - ([llength $main_tracks] - 1) / 2.0) * $track_step}]
}

# main units and dummies
set y [expr {$main_w / 2.0 + 1.0}]
foreach row $rows {
    set vdd_y [expr {$y + [dict get $main_track vdd]}]
    strap vdd $ring_left $array_right $vdd_y
    if {[lsearch -exact $row ref] >= 0} {
        foreach branch [lsearch -all -inline -not -exact $main_tracks vdd] {
            strap [branch_net $branch] $bus_left $array_right [expr {$y + [dict get $main_track $branch]}]
        }
        strap iref $bus_left $array_right [expr {$y + $gate_y}]
    }
    set x $array_left
    foreach unit $row {
        device pfet_01v8 $main_w $main_l $x $y
        if {$unit eq "dummy"} {
            # gate, drain and source shorted to vdd, so lvs drops the dummy
            rect metal1 [expr {$x - $offset - 0.115}] [expr {$y - $main_w / 2.0}] \
                [expr {$x + $offset + 0.115}] [expr {$y + $main_w / 2.0 + 0.44}]
            wide_via [expr {$x - $offset}] $vdd_y
        } else {
            wide_via [expr {$x - $offset}] $vdd_y
            wide_via [expr {$x + $offset}] [expr {$y + [dict get $main_track $unit]}]
            wide_via $x [expr {$y + $gate_y}]
        }
        set x [expr {$x + $pitch}]
    }
    taps $ring_left $ring_right [expr {$y + $main_w / 2.0 + $row_gap / 2.0}]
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
        device pfet_01v8 $diode_w $diode_l $x $y
        set side [stripe $diode_l]
        wide_via [expr {$x - $side}] [expr {$y + [dict get $cascode_tracks vdd]}]
        wide_via [expr {$x + $side}] [expr {$y + [dict get $cascode_tracks pcas]}]
        rect metal1 [expr {$x + $side - 0.6}] [expr {$y + $diode_w / 2.0 - 0.6}] \
            [expr {$x + $side + 0.115}] [expr {$y + $diode_w / 2.0 + 0.44}]
    } else {
        device pfet_01v8_lvt $cascode_w $cascode_l $x $y
        set side [stripe $cascode_l]
        wide_via [expr {$x - $side}] [expr {$y + [dict get $cascode_tracks [branch_net $branch]]}]
        wide_via $x [expr {$y + $cascode_w / 2.0 + 0.32}]
        if {$branch eq "ref"} {
            wide_via [expr {$x + $side}] [expr {$y + [dict get $cascode_tracks iref]}]
        } else {
            rect metal1 [expr {$x + $side - 0.15}] [expr {$y - $cascode_w / 2.0 - 1.5}] \
                [expr {$x + $side + 0.15}] [expr {$y - $cascode_w / 2.0}]
            pin iout$branch [expr {$x + $side}] [expr {$y - $cascode_w / 2.0 - 1.2}]
        }
    }
    set x [expr {$x + $pitch}]
}

# mixer row above the cascodes: the mixer's cascodes, its pcas diode, the gate-line diodes,
# switches and pull-ups, and the power-down pull-up; its nfets sit right of the well
# the switched lines run farthest from the cascode row and its pcas strap, and vdd tracks
# shield the quiet ones (pcasm, iref, the mixer's drains) from them; 1 fF from a sink line
# to pcas moved iout1..4 by 0.5% at a code step
set lower_nets {vss vdd iref vdd nmix1 nmix0 nmixa imix vdd pcasm vdd gmix1 gmix0 pull1 pull0 sink1 sink0}
set upper_nets {pcasm vdd gmix0 gmix1 vdd mix0 mix1 mix0b mix1b vdd en vdd nb vdd}
set mixer_p {
    {MCmixa pfet_01v8_lvt 10 1 imix pcasm nmixa}
    {MCmix1 pfet_01v8_lvt 20 1 imix gmix1 nmix1}
    {MCmix0 pfet_01v8_lvt 10 1 imix gmix0 nmix0}
    {MBM pfet_01v8 2 8 pcasm pcasm vdd}
    {MD0 pfet_01v8 2 8 gmix0 gmix0 vdd}
    {MPC0 pfet_01v8 2 8 gmix0 pcasm pull0}
    {MPS0 pfet_01v8 1 0.5 pull0 mix0 vdd}
    {MTP0 pfet_01v8 1 0.5 sink0 mix0b gmix0}
    {MD1 pfet_01v8 2 8 gmix1 gmix1 vdd}
    {MPC1 pfet_01v8 2 8 gmix1 pcasm pull1}
    {MPS1 pfet_01v8 1 0.5 pull1 mix1 vdd}
    {MTP1 pfet_01v8 1 0.5 sink1 mix1b gmix1}
    {MPD pfet_01v8 1 1 iref en vdd}
}
set mixer_n {
    {MIS nfet_01v8 1.4 16 pcasm nb vss}
    {MSK0 nfet_01v8 1.4 16 sink0 nb vss}
    {MTN0 nfet_01v8 1 0.5 gmix0 mix0 sink0}
    {MSK1 nfet_01v8 1.4 16 sink1 nb vss}
    {MTN1 nfet_01v8 1 0.5 gmix1 mix1 sink1}
}
set track_pitch 1.0
taps $ring_left $ring_right [expr {$y + $cascode_w / 2.0 + 1.0}]
set lower_y [expr {$y + $cascode_w / 2.0 + 2.0}]
set upper_y 0
set lower_track {}
set upper_track {}
set mixer_y [expr {$lower_y + [llength $lower_nets] * $track_pitch + 1.5 + 10.5}]
set upper_y [expr {$mixer_y + 12.0}]
set mixer_right [expr {$ring_right + 3.0}]
foreach device $mixer_n {
    set mixer_right [expr {$mixer_right + [lindex $device 3] + 5.0}]
}
set track_right [expr {$mixer_right + 3.0}]
set shields {}
foreach bank {lower upper} {
    set track_y [set ${bank}_y]
    foreach net [set ${bank}_nets] {
        if {$net eq "vdd"} {
            lappend shields $track_y
        }
        if {![dict exists [set ${bank}_track] $net] || $net eq "vdd"} {
            dict set ${bank}_track $net $track_y
        }
        set track_y [expr {$track_y + $track_pitch}]
    }
}
set reach {}

# a via onto a track, whose strap is drawn later to span its vias
proc track_via {bank net x} {
    set y [dict get [set ::${bank}_track] $net]
    wide_via $x $y
    dict lappend ::reach "$bank $net" $x
}
taps $ring_left $ring_right [expr {$mixer_y - 11.0}]
taps $ring_left $ring_right [expr {$mixer_y + 11.0}]

# each terminal runs on metal1 straight to its track: drain and source down, gate up
proc terminals {x w l nfet drain gate source} {
    set side [stripe $l]
    set bottom [expr {-$w / 2.0 - ($nfet ? 0.155 : 0.18)}]
    set gate_y [expr {$::mixer_y + $w / 2.0 + 0.12}]
    foreach net [list $drain $source] dx [list $side -$side] {
        set track_y [dict get $::lower_track $net]
        rect metal1 [expr {$x + $dx - 0.115}] [expr {$track_y - 0.13}] [expr {$x + $dx + 0.115}] [expr {$::mixer_y + $bottom + 0.3}]
        track_via lower $net [expr {$x + $dx}]
    }
    set track_y [dict get $::upper_track $gate]
    rect metal1 [expr {$x - 0.13}] [expr {$gate_y - 0.1}] [expr {$x + 0.13}] [expr {$track_y + 0.13}]
    track_via upper $gate $x
}

set x [expr {$array_left + 2.0}]
foreach device $mixer_p {
    lassign $device name model w l drain gate source
    set x [expr {$x + $l / 2.0 + 1.5}]
    device $model $w $l $x $mixer_y
    terminals $x $w $l 0 $drain $gate $source
    set x [expr {$x + $l / 2.0 + 1.5}]
}

# nfets on the substrate, each with a tap strip on its left tied to the vss track
set x [expr {$ring_right + 3.0}]
foreach device $mixer_n {
    lassign $device name model w l drain gate source
    set tap_x [expr {$x + 0.4}]
    rect psubdiff [expr {$tap_x - 0.3}] [expr {$mixer_y - 1.5}] [expr {$tap_x + 0.3}] [expr {$mixer_y + 1.5}]
    rect locali [expr {$tap_x - 0.2}] [expr {$mixer_y - 1.4}] [expr {$tap_x + 0.2}] [expr {$mixer_y + 1.4}]
    rect psc [expr {$tap_x - 0.085}] [expr {$mixer_y - 1.2}] [expr {$tap_x + 0.085}] [expr {$mixer_y + 1.2}]
    rect mcon [expr {$tap_x - 0.085}] [expr {$mixer_y - 1.2}] [expr {$tap_x + 0.085}] [expr {$mixer_y + 1.2}]
    set vss_y [dict get $lower_track vss]
    rect metal1 [expr {$tap_x - 0.15}] [expr {$vss_y - 0.13}] [expr {$tap_x + 0.15}] [expr {$mixer_y + 1.3}]
    track_via lower vss $tap_x
    set x [expr {$x + 2.0 + $l / 2.0}]
    device $model $w $l $x $mixer_y
    terminals $x $w $l 1 $drain $gate $source
    set x [expr {$x + $l / 2.0 + 2.5}]
}

# gate lines that also reach a drain or source join their two tracks right of the nfets
set x [expr {$mixer_right + 0.5}]
foreach net {pcasm gmix0 gmix1} {
    set y1 [dict get $lower_track $net]
    set y2 [dict get $upper_track $net]
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.13}] [expr {$x + 0.15}] [expr {$y2 + 0.13}]
    track_via lower $net $x
    track_via upper $net $x
    set x [expr {$x + 0.8}]
}

# ramp capacitors: bottom plate on vdd through a via2 beside the mim layer onto the vdd track
# under it, top plate
# brought down on metal4 to an island on its gate line
set vdd_y [dict get $upper_track vdd]
set cap_y [expr {$vdd_y - 0.3 + $cap_l / 2.0}]
set x [expr {$array_left + 2.0 + $cap_w / 2.0}]
foreach net {gmix0 gmix0 gmix1 gmix1} {
    device cap_mim_m3_1 $cap_w $cap_l $x $cap_y
    via2 [expr {$x + $cap_w / 2.0 + 0.1}] $vdd_y
    set tab_x [expr {$x - $cap_w / 2.0 + 2.0}]
    set net_y [dict get $upper_track $net]
    rect metal4 [expr {$tab_x - 0.3}] [expr {$net_y - 0.3}] [expr {$tab_x + 0.3}] [expr {$cap_y - $cap_l / 2.0 + 1.0}]
    via3 $tab_x $net_y
    via2 $tab_x $net_y
    dict lappend reach "upper $net" $tab_x
    set x [expr {$x + $cap_w + 5.0}]
}
set top [expr {$cap_y + $cap_l / 2.0 + 1.7}]

# ports of the mixer and power-down on metal1 stubs at the right ends of their tracks
foreach {net bank} {vss lower nb upper imix lower en upper mix0 upper mix0b upper mix1 upper mix1b upper} {
    set track_y [dict get [set ${bank}_track] $net]
    track_via $bank $net [expr {$track_right - 0.3}]
    rect metal1 [expr {$track_right - 0.48}] [expr {$track_y - 0.13}] [expr {$track_right + 1.5}] [expr {$track_y + 0.13}]
    pin $net [expr {$track_right + 1.2}] $track_y
}

# each track spans its own vias, from the bus where the net comes up it; the shields run
# the whole width from the ring
dict for {key xs} $reach {
    lassign $key bank net
    if {$net eq "vdd"} {
        continue
    }
    set left [expr {[lsearch -exact $bus_nets $net] >= 0 ? $bus_left : [tcl::mathfunc::min {*}$xs] - 0.5}]
    strap $net $left [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [dict get [set ${bank}_track] $net]
}
foreach track_y $shields {
    strap vdd $ring_left $track_right $track_y
}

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
        wide_via $x $y
    }
    dict set bus $net [list $x [expr {$low + 0.8}]]
    set x [expr {$x + $bus_pitch}]
}

# guard ring, n-well taps on vdd
set left $ring_left
set right $ring_right
set low [expr {-$ring_width}]
set high [expr {$top + 1.0}]
strapped_ring n $left $low $right $high $ring_width
foreach segment [dict get $straps vdd] {
    wide_via [expr {$left + $ring_width / 2.0}] [lindex $segment 2]
}
rect nwell [expr {$left - 0.4}] [expr {$low - 0.4}] [expr {$right + 0.4}] [expr {$high + 0.4}]

# ports in the schematic's order, each on bare metal1 clear of contacts
pin vdd [expr {$left + 0.1}] [expr {($low + $high) / 2.0}]
foreach net {iref pcas} {
    lassign [dict get $bus $net] x y
    pin $net $x $y
}
set index 0
foreach name {vdd vss iref pcas nb iout1 iout2 iout3 iout4 imix en mix0 mix0b mix1 mix1b} {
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
