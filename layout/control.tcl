set leaf control
source [file join [file dirname [info script]] primitives.tcl]

# a block a column, each with its own bus on its left: en's inverter and keeper with the mixer
# pins' gates, then one block a trim bit. Every block's nfets sit on the substrate and its
# pfets in the one vdd well; en, vdd and vss keep the same track in every block.
set mix_n {
    {nfet_01v8 0.5 4 enb en vss}
    {nfet_01v8 0.5 4 en enb vss}
    {nfet_01v8 1 0.5 mix0b mix0 vss}
    {nfet_01v8 1 0.5 mix0b enb vss}
    {nfet_01v8 1 0.5 mix0g mix0b vss}
    {nfet_01v8 1 0.5 mix1b mix1 vss}
    {nfet_01v8 1 0.5 mix1b enb vss}
    {nfet_01v8 1 0.5 mix1g mix1b vss}
}
set mix_p {
    {pfet_01v8 4 0.5 enb en vdd}
    {pfet_01v8 1 0.5 smix0 enb vdd}
    {pfet_01v8 1 0.5 mix0b mix0 smix0}
    {pfet_01v8 1 0.5 mix0g mix0b vdd}
    {pfet_01v8 1 0.5 smix1 enb vdd}
    {pfet_01v8 1 0.5 mix1b mix1 smix1}
    {pfet_01v8 1 0.5 mix1g mix1b vdd}
}
set blocks [list [list {en enb mix0 mix0b mix0g mix1 mix1b mix1g} \
    $mix_n {vss enb en mix0b mix0g mix1b mix1g} {en vdd enb mix0 mix0b mix1 mix1b} \
    $mix_p {vdd enb smix0 mix0b mix0g smix1 mix1b mix1g vss en} {en vss enb mix0 mix0b mix1 mix1b}]]

# each trim bit: the gated pin inverter, the pass pair and the plain inverter that balance the
# two phases, and both phases' output drivers; spare tracks keep the pfets level with the mixer's
foreach bit {0 1 2 3} {
    set map [list SPINT strim${bit}t SPINP strim${bit}p SPIN strim$bit \
        PINN trim${bit}n PING trim${bit}g PINB trim${bit}b PIN trim$bit]
    lappend blocks [string map $map {{PIN PINN SPINT SPINP PING PINB}
        {{nfet_01v8 4 0.15 PINN PIN SPIN}
         {nfet_01v8 4 0.15 SPIN en vss}
         {nfet_01v8 4 0.15 SPINT vdd PINN}
         {nfet_01v8 2 0.15 PING SPINT vss}
         {nfet_01v8 1 0.15 SPINP PINN vss}
         {nfet_01v8 2 0.15 PINB SPINP vss}}
        {vss PINN SPIN SPINT SPINP PING PINB} {en vdd PIN SPINT PINN SPINP}
        {{pfet_01v8 1 0.5 PINN en vdd}
         {pfet_01v8 8 0.35 PINN PIN vdd}
         {pfet_01v8 8 0.35 SPINT vss PINN}
         {pfet_01v8 12 0.35 SPINP PINN vdd}
         {pfet_01v8 24 0.35 PING SPINT vdd}
         {pfet_01v8 24 0.35 PINB SPINP vdd}}
        {vdd PINN SPINT SPINP PING PINB - - - -} {en vss PIN PINN SPINT SPINP}}]
}

# a terminal on metal1 straight to its track, with a via there
proc terminal {bank net x y1 y2 {half 0.115}} {
    set track [dict get $::tracks $bank $net]
    set low [expr {min($y1 - 0.1, $track - 0.16)}]
    set high [expr {max($y2 + 0.1, $track + 0.16)}]
    rect metal1 [expr {$x - $half}] $low [expr {$x + $half}] $high
    via $x $track
    dict lappend ::reach [list $bank $net] $x
}

# one row: drains and sources down to the lower tracks, gates up to the upper ones over a band
# of the given height; a tap strip on each side of every transistor
proc row {name items lower upper base x0 type band} {
    set y [expr {$base + 1.0}]
    foreach net $lower {
        dict set ::tracks $name.lower $net $y
        set y [expr {$y + 1.0}]
    }
    set floor [expr {$y + 0.2}]
    set y [expr {$floor + $band + 1.2}]
    foreach net $upper {
        dict set ::tracks $name.upper $net $y
        set y [expr {$y + 1.0}]
    }
    set ceiling [expr {$y + 0.3}]

    set x $x0
    foreach item $items {
        lassign $item model w l drain gate source
        tap $type $x $base [expr {$x + 0.6}] $ceiling 0 0.8
        set nfet [string match nfet* $model]
        set shift [expr {$nfet ? 0.155 : 0.18}]
        set pad [expr {$floor + $w + $shift + ($nfet ? 0.12 : 0.14)}]
        set half [expr {($l + 0.58) / 2.0}]
        set xc [expr {$x + 1.4 + $half}]
        set side [expr {$l / 2.0 + 0.145}]
        device $model $w $l $xc [expr {$floor + $w / 2.0 + $shift}]
        terminal $name.lower $source [expr {$xc - $side}] $floor [expr {$floor + 0.3}]
        terminal $name.lower $drain [expr {$xc + $side}] $floor [expr {$floor + 0.3}]
        terminal $name.upper $gate $xc $pad $pad 0.13
        set x [expr {$xc + $half + 0.8}]
        tap $type $x $base [expr {$x + 0.6}] $ceiling 0 0.8
    }
    return [list $ceiling [expr {$x + 0.6}] $floor]
}

load $leaf -silent
set tracks {}
set reach {}

# blocks left to right, each bus line then its nfets' row and its pfets' row
set base_n 0.3
set x 1.4
set index 0
foreach block $blocks {
    lassign $block bus_nets items_n lower_n upper_n items_p lower_p upper_p
    foreach net $bus_nets {
        dict set bus_x $net [expr {$x + 0.25 + [lsearch $bus_nets $net] * 1.2}]
    }
    set x0 [expr {$x + [llength $bus_nets] * 1.2 + 1.2}]
    lappend starts $x0
    lassign [row n$index $items_n $lower_n $upper_n $base_n $x0 p 4.5] ceiling right_n
    if {$index == 0} {
        set base_p [expr {$ceiling + 3.0}]
    }
    lassign [row p$index $items_p $lower_p $upper_p $base_p $x0 n 24.5] top_p right_p floor_p
    if {$index == 0} {
        set top $top_p
        set cap_floor [expr {$floor_p + 3.5}]
    }
    set x [expr {max($right_n, $right_p) + 1.0}]
    incr index
}
set edge [expr {$x - 1.0}]
set right [expr {$edge + 2.5}]
set x_well [lindex $starts 0]
dict set anchor vss 0.3
dict set anchor vdd [expr {$x_well + 0.3}]

# C1 over the mixer's pfets, its vss plate below; both plates come down to that row's lower
# tracks and stop at the capacitor's edge, because paint over it would replace its layers.
# The top plate's via3 sits 1.8 um below the bottom plate (capm.11).
set xc [expr {$x_well + 12.0}]
device cap_mim_m3_1 20 20 $xc [expr {$cap_floor + 10.5}]
set stub [expr {$xc - 9.5}]
set track [dict get $tracks p0.lower vss]
rect metal3 [expr {$stub - 0.3}] [expr {$track - 0.3}] [expr {$stub + 0.3}] [expr {$cap_floor + 0.5}]
via2 $stub $track
dict lappend reach {p0.lower vss} $stub
set stub [expr {$xc + 1.0}]
set track [dict get $tracks p0.lower en]
rect metal4 [expr {$stub - 0.3}] [expr {$cap_floor - 2.1}] [expr {$stub + 0.3}] [expr {$cap_floor + 0.7}]
via3 $stub [expr {$cap_floor - 1.8}]
rect metal3 [expr {$stub - 0.3}] [expr {$track - 0.3}] [expr {$stub + 0.3}] [expr {$cap_floor - 1.5}]
via2 $stub $track
dict lappend reach {p0.lower en} $stub

# substrate ring on vss; the well's ring on vdd, its left side running down as the nfets' vdd
ring p 0 $base_n $right [expr {$top + 3.0}]
tap p 0 [expr {$base_p - 3.3}] [expr {$right + 0.6}] [expr {$base_p - 2.7}]
ring n $x_well $base_p $edge $top
rect nwell [expr {$x_well - 0.4}] [expr {$base_p - 0.7}] [expr {$edge + 1.0}] [expr {$top + 0.7}]
rect metal1 $x_well [expr {[dict get $tracks n1.upper vdd] - 0.3}] [expr {$x_well + 0.6}] $base_p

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

# bus: one metal1 line a net, joining its tracks in both rows; the port label sits below
dict for {net ys} $bus_ys {
    set x [dict get $bus_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 1.5}]
    rect metal1 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    dict set pins $net [list $x $low]
}
dict set pins vdd [list [expr {$x_well + 0.3}] [expr {($base_p + $top) / 2.0}]]
dict set pins vss [list 0.3 [expr {$base_p / 2.0}]]

# ports in the schematic's order
set index 0
foreach name {vdd vss en mix0 mix1 enb mix0b mix1b trim0 trim1 trim2 trim3 mix0g mix1g trim0g trim1g
        trim2g trim3g trim0b trim1b trim2b trim3b} {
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
