set leaf vtoi
source [file join [file dirname [info script]] primitives.tcl]

# sizes as in xschem/vtoi.sch, w being a finger's width
set string_w 2.85
set string_l 7.25
set string_units 16
set rz_w 1.41
set rz_l 9.5
set cap_w 30
set cap_l 30
set pass_w 10
set pass_l 0.25
set pass_nf 20
set switch_w 10
set switch_l 0.15
set gatecap_w 20
set gatecap_l 20

# nets of the string's pads from the left, a dummy at each end and the bits at the vss end
set top_nets {vss b1 b1 b3 b3 n3 n3 n2 n2 n0 n0 n0 n0 n0 n0 vss}
set bottom_nets {vss fb b2 b2 b4 b4 m3 m3 n1 n1 n1 vss vss vss vss vss}

# switch groups, each with its dummies beside its own nodes, in two rows so that every group
# sits over its own segment (bits 3 and 1 above the string, bits 2 and 0 below)
set rows {
    upper {
        {{MD2A 4 trim3b n3 n3} {M2 8 trim3 n3 n2} {MD2B 4 trim3b n2 n2}}
        {{MD4A 4 trim1b n1 n1} {M4 8 trim1 n1 n0} {MD4B 4 trim1b n0 n0}}
    }
    lower {
        {{MD3A 4 trim2b n2 n2} {M3 8 trim2 n2 n1} {MD3B 4 trim2b n1 n1}}
        {{M5 8 trim0 n0 vss} {MD5 4 trim0b n0 n0}}
    }
}
set segments {upper {{6 7} {9 10}} lower {{8} {11 12 13 14}}}
set gate_tracks {upper {trim3 trim3b trim1 trim1b} lower {trim2 trim2b trim0 trim0b}}
set node_offsets {n3 3.6 n2 1.8 n1 0 n0 -1.8 vss -3.6}

# string nodes rise or fall on metal3 from these pads to their tracks
set risers {
    upper {n3 top 5 n2 top 7 n1 bottom 9 n0 top 11}
    lower {n2 top 7 n1 bottom 9 n0 top 13}
}

# a vertical metal3 riser between two metal2 points
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    rect metal3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
}

proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# the generators' shapes, read back from the saved cell, in um about the cell's origin
proc shapes {name layer} {
    set file [open $name.mag]
    set scale 0.01
    set section ""
    set found {}
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> section]} {
        } elseif {$section eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $found
}

# each size is drawn once by the kit's generator, which always draws at the origin
proc generate {name model params} {
    if {![dict exists $::drawn $name]} {
        load $name -silent
        set p [sky130::${model}_defaults]
        dict for {key value} $params {
            dict set p $key $value
        }
        sky130::${model}_draw $p
        save $name
        load vtoi -silent
        dict set ::drawn $name 1
    }
}

proc place {name x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name child 0 0
}

# a transistor's stripes and gate pads, about its origin
proc mos_geometry {name} {
    set stripes {}
    foreach layer {ndiffc pdiffc} {
        foreach shape [shapes $name $layer] {
            lassign $shape x1 y1 x2 y2
            lappend stripes [expr {($x1 + $x2) / 2.0}]
        }
    }
    set top {}
    set bottom {}
    foreach shape [shapes $name polycont] {
        lassign $shape x1 y1 x2 y2
        set pad [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
        if {$y1 > 0} {
            lappend top $pad
        } else {
            lappend bottom $pad
        }
    }
    dict create stripes [lsort -real $stripes] top $top bottom $bottom
}

# metal1 bar over a row of gate pads, from x_from to the last pad
proc gate_bar {pads dx dy x_from} {
    set x_to $x_from
    foreach pad $pads {
        lassign $pad x1 y1 x2 y2
        set x_to [expr {max($x_to, $x2 + $dx)}]
        set low [expr {$y1 + $dy}]
        set high [expr {$y2 + $dy}]
    }
    rect metal1 $x_from $low $x_to $high
    list $low $high
}

# tall via rows on a stripe, widening its metal1 where they land
proc stripe_via {x y1 y2} {
    rect metal1 [expr {$x - 0.18}] [expr {$y1 - 0.13}] [expr {$x + 0.18}] [expr {$y2 + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.18}] [expr {$x + 0.13}] [expr {$y2 + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 - 0.13}] [expr {$x + 0.13}] [expr {$y2 + 0.13}]
}

# substrate tap strip on vss, metal1 over its whole length
proc ptap {x y1 y2} {
    rect psubdiff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect locali [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc pin {name x y layer} {
    dict set ::pins $name [list $x $y $layer]
}

file mkdir build/layout
cd build/layout

# start from nothing: load would read back a cell left by an earlier run and draw over it
foreach file [glob -nocomplain vtoi.mag vtoi_*.mag] {
    file delete $file
}
load vtoi -silent
set drawn {}
set pins {}

# cells
set string_cell vtoi_res_high_po_[string map {. p} ${string_w}_$string_l]
generate $string_cell sky130_fd_pr__res_high_po_2p85 [dict create l $string_l nx $string_units guard 0]
set rz_cell vtoi_res_high_po_[string map {. p} ${rz_w}_$rz_l]
generate $rz_cell sky130_fd_pr__res_high_po_1p41 [dict create l $rz_l nx 1 guard 0]
set cap_cell vtoi_mim_${cap_w}_$cap_l
generate $cap_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $cap_w l $cap_l nx 4 ny 2]
set pass_cell vtoi_nfet_01v8_[string map {. p} ${pass_w}_${pass_l}]_$pass_nf
generate $pass_cell sky130_fd_pr__nfet_01v8 [dict create w $pass_w l $pass_l nf $pass_nf guard 0]
set pulldown_cell vtoi_nfet_01v8_1_1
generate $pulldown_cell sky130_fd_pr__nfet_01v8 [dict create w 1 l 1 nf 1 guard 0]
foreach nf {4 8} {
    set switch_cell($nf) vtoi_nfet_01v8_[string map {. p} ${switch_w}_${switch_l}]_$nf
    generate $switch_cell($nf) sky130_fd_pr__nfet_01v8 [dict create w $switch_w l $switch_l nf $nf guard 0]
}
set gatecap_cell vtoi_pfet_01v8_lvt_${gatecap_w}_$gatecap_l
generate $gatecap_cell sky130_fd_pr__pfet_01v8_lvt [dict create w $gatecap_w l $gatecap_l nf 1 guard 0]

# Cf and Rz at the bottom with the gate capacitors under Cf, the pass device and the string
# over them, and a switch row on each side of the string
set string_x 0.0
set string_y 41.0
set row_y [dict create upper [expr {$string_y + 12.5}] lower [expr {$string_y - 12.5}]]
set direction_of [dict create upper 1 lower -1]
set joiner_x -41.0
set riser_x -42.0
set ring_width 0.6

# string units side by side, joined in series on metal1 between neighbouring pads
place $string_cell $string_x $string_y
set pads {}
foreach shape [shapes $string_cell xpolycontact] {
    lassign $shape x1 y1 x2 y2
    lappend pads [list [expr {$string_x + $x1 + 0.02}] [expr {$string_y + $y1 + 0.06}] \
        [expr {$string_x + $x2 - 0.02}] [expr {$string_y + $y2 - 0.06}]]
}
set pads [lsort -real -index 0 $pads]
set top_pads {}
set bottom_pads {}
foreach pad $pads {
    if {[lindex $pad 1] > $string_y} {
        lappend top_pads $pad
    } else {
        lappend bottom_pads $pad
    }
}
set pad_centre {}
foreach side {top bottom} {
    set previous ""
    set index 0
    foreach pad [set ${side}_pads] net [set ${side}_nets] {
        lassign $pad x1 y1 x2 y2
        dict set pad_centre $side $index [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        if {$net eq $previous} {
            rect metal1 $previous_x2 $y1 $x1 $y2
        }
        set previous $net
        set previous_x2 $x2
        incr index
    }
}
set string_left [lindex $pads 0 0]
set string_right [lindex $pads end 2]

# tap strips beside the string, from the lower switch row up to the ring
set ring_top [expr {[dict get $row_y upper] + 6.2 + [llength [dict get $gate_tracks upper]] + 0.8}]
set tap_left [expr {$string_left - 1.2}]
set tap_right [expr {$string_right + 1.2}]
foreach x [list $tap_left $tap_right] {
    ptap $x [expr {[dict get $row_y lower] - $switch_w / 2.0}] $ring_top
}

# the dummies' pads on their tap strips
foreach pad_side {top bottom} {
    lassign [lindex [set ${pad_side}_pads] 0] x1 y1 x2 y2
    rect metal1 $tap_left $y1 $x1 $y2
    lassign [lindex [set ${pad_side}_pads] end] x1 y1 x2 y2
    rect metal1 $x2 $y1 $tap_right $y2
}

# switch rows, the string's node tracks running through every finger and the gate tracks
# outside the row, away from the string
set geometry(4) [mos_geometry $switch_cell(4)]
set geometry(8) [mos_geometry $switch_cell(8)]
set track {}
set reach {}
set tap_space 2.4
foreach {row groups} $rows {
    set y0 [dict get $row_y $row]
    set direction [dict get $direction_of $row]
    dict for {net offset} $node_offsets {
        dict set track "$row $net" [expr {$y0 + $offset}]
    }
    set gate_y [expr {$y0 + $direction * 6.2}]
    foreach net [dict get $gate_tracks $row] {
        dict set track "$row $net" $gate_y
        set gate_y [expr {$gate_y + $direction * 1.0}]
    }

    # each group centred on its segment, then pushed apart and recentred as a row
    set lefts {}
    set widths {}
    set shift 0.0
    set right -1e9
    foreach group $groups units [dict get $segments $row] {
        set width -0.6
        foreach device $group {
            set stripes [dict get $geometry([lindex $device 1]) stripes]
            set width [expr {$width + [lindex $stripes end] - [lindex $stripes 0] + 0.82 + 0.6}]
        }
        set centre 0.0
        foreach unit $units {
            set centre [expr {$centre + [lindex [dict get $pad_centre top $unit] 0] / [llength $units]}]
        }
        set left [expr {max($centre - $width / 2.0, $right + $tap_space)}]
        set shift [expr {$shift + ($left + $width / 2.0 - $centre) / [llength $groups]}]
        lappend lefts $left
        lappend widths $width
        set right [expr {$left + $width}]
    }
    set taps {}
    foreach group $groups left $lefts width $widths {
        set x [expr {$left - $shift}]
        lappend taps [expr {$x - $tap_space / 2.0}]
        foreach device $group {
            lassign $device name nf gate drain source
            set stripes [dict get $geometry($nf) stripes]
            set centre [expr {$x + 0.64 - [lindex $stripes 0]}]
            place $switch_cell($nf) $centre $y0

            # even stripes on the drain's track, odd on the source's
            set index 0
            foreach stripe $stripes {
                set net [expr {$index % 2 ? $source : $drain}]
                wide_via [expr {$centre + $stripe}] [dict get $track "$row $net"]
                dict lappend reach "$row $net" [expr {$centre + $stripe}]
                incr index
            }

            # a dummy's vias all land on one track, so its stripes join there to keep metal1 spacing
            if {$drain eq $source} {
                hline metal1 [expr {$centre + [lindex $stripes 0]}] [expr {$centre + [lindex $stripes end]}] \
                    [dict get $track "$row $drain"] 0.13
            }

            # gate pads joined on the left, on to the gate track
            set joiner [expr {$x + 0.15}]
            set gate_y [dict get $track "$row $gate"]
            lassign [gate_bar [dict get $geometry($nf) top] $centre $y0 $x] low high
            lassign [gate_bar [dict get $geometry($nf) bottom] $centre $y0 $x] low_bottom high_bottom
            if {$direction > 0} {
                vline metal1 $joiner $low_bottom [expr {$gate_y + 0.13}] 0.15
            } else {
                vline metal1 $joiner [expr {$gate_y - 0.13}] $high 0.15
            }
            wide_via $joiner $gate_y
            dict lappend reach "$row $gate" $joiner
            set x [expr {$centre + [lindex $stripes end] + 0.18 + 0.6}]
        }
    }
    lappend taps [expr {$x - 0.6 + $tap_space / 2.0}]
    foreach tap_x $taps {
        ptap $tap_x [expr {$y0 - $switch_w / 2.0}] [expr {$y0 + $switch_w / 2.0}]
    }
    foreach tap_x [concat $tap_left $taps $tap_right] {
        wide_via $tap_x [dict get $track "$row vss"]
        dict lappend reach "$row vss" $tap_x
    }

    foreach {net pad_side index} [dict get $risers $row] {
        lassign [dict get $pad_centre $pad_side $index] x y
        wide_via $x $y
        riser $x $y [dict get $track "$row $net"]
        dict lappend reach "$row $net" $x
    }
}

# pass device, source stripes (fb) on the lower strap and drain stripes (iref) on the upper one
set pass [mos_geometry $pass_cell]
set stripes [dict get $pass stripes]
set pass_x [expr {$joiner_x + 0.15 + 0.16 + 0.18 - [lindex $stripes 0]}]
place $pass_cell $pass_x $string_y
set half [expr {$pass_w / 2.0}]
set index 0
foreach stripe $stripes {
    set x [expr {$pass_x + $stripe}]
    if {$index % 2} {
        stripe_via $x [expr {$string_y + 0.7}] [expr {$string_y + $half - 0.4}]
    } else {
        stripe_via $x [expr {$string_y - $half + 0.4}] [expr {$string_y - 0.7}]
    }
    incr index
}
set pass_right [expr {$pass_x + [lindex $stripes end] + 0.2}]
set pin_x [expr {$joiner_x - 6.6}]
rect metal2 $pin_x [expr {$string_y + 0.5}] $pass_right [expr {$string_y + $half - 0.2}]
rect metal2 $pin_x [expr {$string_y - $half + 0.2}] $pass_right [expr {$string_y - 0.5}]
pin iref [expr {$pin_x + 0.5}] [expr {$string_y + 2.5}] metal2
pin fb [expr {$pin_x + 0.5}] [expr {$string_y - 2.5}] metal2

# fb on to the string's first unit
lassign [dict get $pad_centre bottom 1] x y
hline metal2 $pass_right $x $y 0.5
wide_via $x $y

# pass gate pads on both sides, joined on the left and run down to Rz's top pad
lassign [gate_bar [dict get $pass top] $pass_x $string_y [expr {$joiner_x - 0.15}]] low pass_gate_high
lassign [gate_bar [dict get $pass bottom] $pass_x $string_y [expr {$joiner_x - 0.15}]] low_bottom high_bottom

set rz_pads [lsort -real -index 1 [shapes $rz_cell xpolycontact]]
set gate_pin_y [expr {$low_bottom - 1.0}]
wide_via $joiner_x $gate_pin_y
hline metal2 $pin_x $joiner_x $gate_pin_y 0.25
pin gate [expr {$pin_x + 0.5}] $gate_pin_y metal2

# power-down pull-down, drain on the pass gate and source on the ring
set pulldown [mos_geometry $pulldown_cell]
set pulldown_x [expr {$joiner_x - 2.6}]
set pulldown_y [expr {$string_y - 2.0}]
place $pulldown_cell $pulldown_x $pulldown_y
lassign [dict get $pulldown stripes] source drain
set ring_left [expr {$pulldown_x + $source - 1.5}]
hline metal1 [expr {$pulldown_x + $drain}] $joiner_x $pulldown_y 0.2
hline metal1 $ring_left [expr {$pulldown_x + $source}] $pulldown_y 0.2
lassign [lindex [dict get $pulldown top] 0] x1 y1 x2 y2
set enb_y [expr {$string_y + $half + 1.6}]
vline metal1 $pulldown_x [expr {$pulldown_y + $y1}] [expr {$enb_y + 0.13}] 0.15
wide_via $pulldown_x $enb_y
hline metal2 $pin_x $pulldown_x $enb_y 0.25
pin enb [expr {$pin_x + 0.5}] $enb_y metal2

# Cf as eight units in one array right of Rz, the bottom plates joined on metal3 into one sheet
set cap_shapes [shapes $cap_cell mimcapcontact]
set columns {}
foreach shape $cap_shapes {
    lassign $shape x1 y1 x2 y2
    dict set columns [expr {($x1 + $x2) / 2.0}] 1
}
set columns [lsort -real [dict keys $columns]]
set cap_left 1e9
set cap_right -1e9
set cap_top -1e9
set cap_bottom 1e9
foreach layer {metal3 metal4} {
    foreach shape [shapes $cap_cell $layer] {
        lassign $shape x1 y1 x2 y2
        set cap_left [expr {min($cap_left, $x1)}]
        set cap_right [expr {max($cap_right, $x2)}]
        set cap_bottom [expr {min($cap_bottom, $y1)}]
        set cap_top [expr {max($cap_top, $y2)}]
    }
}

# the array and the gate capacitors' n-well centred on one floor right of Rz, as wide as the
# wider of the two, so that neither reaches past Rz or the ring whatever the size of a unit
set gatecap [mos_geometry $gatecap_cell]
set gatecap_pitch 21.0
set row_pitch 23.0
lassign [dict get $gatecap stripes] stripe_left stripe_right
set block_width [expr {3 * $gatecap_pitch + $stripe_right - $stripe_left + 2 * (0.18 + 0.6 + $ring_width) + 0.79}]
set floor_left [expr {$joiner_x + 3.0}]
set floor_centre [expr {$floor_left + max($cap_right - $cap_left, $block_width + 0.8) / 2.0}]
set cap_x [expr {$floor_centre - ($cap_left + $cap_right) / 2.0}]
set cap_y [expr {[dict get $row_y lower] - 6.2 - [llength [dict get $gate_tracks lower]] - 1.0 - $cap_top}]
place $cap_cell $cap_x $cap_y

# gate capacitor block on the same floor
set nring_left [expr {$floor_centre - $block_width / 2.0}]
set gatecap_joiner [expr {$nring_left + $ring_width + 0.6 + 0.15}]
set gatecap_x [expr {$gatecap_joiner + 0.15 + 0.16 + 0.18 - $stripe_left}]
set gatecap_right [expr {$gatecap_x + 3 * $gatecap_pitch + $stripe_right}]
set nring_right [expr {$gatecap_right + 0.18 + 0.6 + $ring_width}]
set gatecap_y [expr {$cap_y - $row_pitch / 2.0}]
set nring_bottom [expr {$gatecap_y - $gatecap_l / 2.0 - 0.49 - 0.5 - $ring_width}]
set nring_top [expr {$gatecap_y + $row_pitch + $gatecap_l / 2.0 + 0.49 + 0.5 + $ring_width}]

# Rz beside the array's top corner, its top pad on the pass gate's joiner
set rz_y [expr {$cap_y + $cap_top - 7.5}]
place $rz_cell $joiner_x $rz_y
lassign [lindex $rz_pads 1] x1 y1 x2 y2
vline metal1 $joiner_x [expr {$rz_y + ($y1 + $y2) / 2.0}] $pass_gate_high 0.15
set sheet {}
foreach shape [shapes $cap_cell metal3] {
    lassign $shape x1 y1 x2 y2
    lappend sheet [list [expr {$cap_x + $x1}] [expr {$cap_y + $y1}] [expr {$cap_x + $x2}] [expr {$cap_y + $y2}]]
}
set extents {}
foreach shape $sheet {
    lassign $shape x1 y1 x2 y2
    set nearest 0
    for {set k 1} {$k < [llength $columns]} {incr k} {
        if {abs(($x1 + $x2) / 2.0 - $cap_x - [lindex $columns $k]) < abs(($x1 + $x2) / 2.0 - $cap_x - [lindex $columns $nearest])} {
            set nearest $k
        }
    }
    dict lappend extents $nearest $x1 $x2
}
set sheet_low 1e9
set sheet_high -1e9
set row_low 1e9
set row_high 1e9
foreach shape $sheet {
    lassign $shape x1 y1 x2 y2
    set sheet_low [expr {min($sheet_low, $y1)}]
    set sheet_high [expr {max($sheet_high, $y2)}]
    if {$y2 <= $cap_y} {
        set row_low [expr {min($row_low, $cap_y - $y2)}]
    }
    if {$y1 >= $cap_y} {
        set row_high [expr {min($row_high, $y1 - $cap_y)}]
    }
}
set array_left [expr {$cap_x + $cap_left}]
set array_right [expr {$cap_x + $cap_right}]
set array_bottom [expr {$cap_y + $cap_bottom}]
set array_top [expr {$cap_y + $cap_top}]

# the gaps between units filled, clear of the generator's via3 columns
for {set k 0} {$k < [llength $columns] - 1} {incr k} {
    set right [tcl::mathfunc::max {*}[dict get $extents $k]]
    set left [tcl::mathfunc::min {*}[dict get $extents [expr {$k + 1}]]]
    rect metal3 $right $sheet_low $left $sheet_high
}
rect metal3 $array_left [expr {$cap_y - $row_low}] $array_right [expr {$cap_y + $row_high}]

# top plates: each column's tab lifted to one metal4 bar above the array, which Rz's lower
# pad reaches through a via stack
set bar_y [expr {$array_top + 1.1}]
foreach column $columns {
    set x [expr {$cap_x + $column}]
    rect metal4 [expr {$x - 0.26}] [expr {$array_top - 0.2}] [expr {$x + 0.26}] [expr {$bar_y + 0.5}]
}
lassign [lindex $rz_pads 0] x1 y1 x2 y2
set rz_low [expr {$rz_y + ($y1 + $y2) / 2.0}]
wide_via $joiner_x $rz_low
via2 $joiner_x $rz_low
via3 $joiner_x $rz_low
vline metal4 $joiner_x $rz_low [expr {$bar_y + 0.5}] 0.3
rect metal4 [expr {$joiner_x - 0.3}] [expr {$bar_y - 0.5}] [expr {$cap_x + [lindex $columns end] + 0.26}] [expr {$bar_y + 0.5}]

# substrate ring round Cf, the gate capacitors, the string, the switches and the pass device
set ring_right [expr {max($array_right, $nring_right + 0.4, $tap_right) + 2.5}]
set ring_bottom [expr {min($array_bottom, $nring_bottom - 0.4) - 2.0}]
set ring_top_edge [expr {$ring_top + $ring_width}]
strapped_ring p $ring_left $ring_bottom $ring_right $ring_top_edge $ring_width
set ring_inner_right [expr {$ring_right - $ring_width / 2.0}]
set ring_inner_left [expr {$ring_left + $ring_width / 2.0}]

# the sheet to the ring, the taps' track to the ring
rect metal3 $array_right [expr {$cap_y - 0.5}] $ring_inner_right [expr {$cap_y + 0.5}]
via2 $ring_inner_right $cap_y
wide_via $ring_inner_right $cap_y
foreach row {upper lower} {
    wide_via $ring_inner_right [dict get $track "$row vss"]
    dict lappend reach "$row vss" $ring_inner_right
}
pin vss $ring_inner_left [expr {$cap_y + 5.0}] metal1

# tracks span their own vias, and gate tracks run on to the pins
dict for {key xs} $reach {
    lassign $key row net
    set y [dict get $track $key]
    if {[string match trim* $net]} {
        hline metal2 $pin_x [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y 0.25
        pin $net [expr {$pin_x + 0.5}] $y metal2
    } else {
        hline metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y 0.25
    }
}

# gate capacitors in two rows of four, in one n-well under Cf whose vss sheet shields them,
# sources and drains on vdd and gates on iref
set bars {}
foreach row {0 1} {
    set y [expr {$gatecap_y + $row * $row_pitch}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$gatecap_x + $k * $gatecap_pitch}]
        place $gatecap_cell $x $y
        if {$k < 3} {
            rect metal1 [expr {$x + $stripe_right}] [expr {$y - $gatecap_l / 2.0}] \
                [expr {$x + $gatecap_pitch + $stripe_left}] [expr {$y + $gatecap_l / 2.0}]
            wide_via [expr {$x + $gatecap_pitch / 2.0}] $y
        }
    }
    wide_via [expr {$gatecap_x + $stripe_left}] $y
    wide_via [expr {$gatecap_x + 3 * $gatecap_pitch + $stripe_right}] $y
    hline metal2 [expr {$nring_left + $ring_width / 2.0}] [expr {$nring_right - $ring_width / 2.0}] $y 0.4
    wide_via [expr {$nring_left + $ring_width / 2.0}] $y
    wide_via [expr {$nring_right - $ring_width / 2.0}] $y
    foreach side {top bottom} {
        lassign [gate_bar [dict get $gatecap $side] [expr {$gatecap_x + 3 * $gatecap_pitch}] $y [expr {$gatecap_joiner - 0.15}]] low high
        lappend bars $low $high
    }

    # n-well taps between the rows
    if {$row == 0} {
        set tap_y [expr {$y + $row_pitch / 2.0}]
        rect nsubdiff $nring_left [expr {$tap_y - 0.3}] $nring_right [expr {$tap_y + 0.3}]
        rect locali $nring_left [expr {$tap_y - 0.2}] $nring_right [expr {$tap_y + 0.2}]
        rect nsc [expr {$nring_left + $ring_width + 0.215}] [expr {$tap_y - 0.085}] \
            [expr {$nring_right - $ring_width - 0.215}] [expr {$tap_y + 0.085}]
    }
}
vline metal1 $gatecap_joiner [tcl::mathfunc::min {*}$bars] [tcl::mathfunc::max {*}$bars] 0.15
strapped_ring n $nring_left $nring_bottom $nring_right $nring_top $ring_width
rect nwell [expr {$nring_left - 0.4}] [expr {$nring_bottom - 0.4}] [expr {$nring_right + 0.4}] [expr {$nring_top + 0.4}]

# vdd out to the left edge on the lower row's strap
hline metal2 $pin_x [expr {$nring_left + $ring_width / 2.0}] $gatecap_y 0.4
pin vdd [expr {$pin_x + 0.5}] $gatecap_y metal2

# iref down from the pass drain beside Cf, then under it to the gate capacitors' joiner
set iref_low [expr {$string_y + 2.5}]
riser $riser_x $iref_low $cap_y
hline metal2 $riser_x $gatecap_joiner $cap_y 0.3
wide_via $gatecap_joiner $cap_y

# ports in the schematic's order
set index 0
foreach name {vss gate fb iref trim0 trim1 trim2 trim3 enb trim0b trim1b trim2b trim3b vdd} {
    lassign [dict get $pins $name] x y layer
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make [incr index]
}

writeall force
gds write vtoi.gds
quit -noprompt
