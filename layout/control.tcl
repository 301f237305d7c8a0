set leaf control
source [file join [file dirname [info script]] primitives.tcl]

# a block a column, each with its own bus on its left: en's inverter and keeper with the mixer
# pins' gates, then one block a trim bit. The nfets lie upside down on the substrate and the
# pfets upright in one vdd well, so drains and sources of both share the channel between them.
# en, vdd and vss keep the same track in every block.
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
set blocks [list [list {en enb mix0 mix0b mix1 mix1b} $mix_n $mix_p \
    {en vdd enb mix0 mix0b mix1 mix1b} \
    {vss en enb mix0b mix0g mix1b mix1g vdd smix0 smix1} \
    {en vss enb mix0 mix0b mix1 mix1b}]]

# each trim bit: the gated pin inverter, the pass pair and the plain inverter that balance the
# two phases, and both phases' output drivers
foreach bit {0 1 2 3} {
    set map [list SPINT strim${bit}t SPINP strim${bit}p SPIN strim$bit \
        PINN trim${bit}n PING trim${bit}g PINB trim${bit}b PIN trim$bit]
    lappend blocks [string map $map {{PIN PINN SPINT SPINP}
        {{nfet_01v8 4 0.15 PINN PIN SPIN}
         {nfet_01v8 4 0.15 SPIN en vss}
         {nfet_01v8 4 0.15 SPINT vdd PINN}
         {nfet_01v8 2 0.15 PING SPINT vss}
         {nfet_01v8 1 0.15 SPINP PINN vss}
         {nfet_01v8 2 0.15 PINB SPINP vss}}
        {{pfet_01v8 1 0.5 PINN en vdd}
         {pfet_01v8 8 0.35 PINN PIN vdd}
         {pfet_01v8 8 0.35 SPINT vss PINN}
         {pfet_01v8 12 0.35 SPINP PINN vdd}
         {pfet_01v8 24 0.35 PING SPINT vdd}
         {pfet_01v8 24 0.35 PINB SPINP vdd}}
        {en vdd PIN SPINT PINN SPINP}
        {vss PINN SPIN SPINT SPINP PING PINB vdd}
        {en vss PIN PINN SPINT SPINP}}]
}

# a channel's tracks at 1 um from y up
proc channel {name nets y} {
    foreach net $nets {
        dict set ::tracks $name $net $y
        set y [expr {$y + 1.0}]
    }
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

# one row on a band from floor, in slots of 3.4 um from x0 with a tap strip from low to high
# at each slot edge. An nfet's gate goes down to the channel below and its drain and source up,
# a pfet's the other way round. The pfets start half a slot to the right, so that no stub
# of one row meets one of the other in the channel they share.
proc row {items below above floor x0 low high} {
    set x $x0
    foreach item $items {
        lassign $item model w l drain gate source
        set type [expr {[string match nfet* $model] ? "p" : "n"}]
        set slots [expr {int(ceil(($l + 2.78) / 3.4))}]
        set xc [expr {$x + 0.3 + $slots * 1.7}]
        set side [expr {$l / 2.0 + 0.145}]
        tap $type $x $low [expr {$x + 0.6}] $high 0 0.8
        if {$type eq "p"} {
            set bottom [expr {$floor + 0.4}]
            device $model $w $l $xc [expr {$bottom + $w / 2.0}] v
            set pad [expr {$bottom - 0.12}]
            set end [expr {$bottom + $w - 0.145}]
            terminal $below $gate $xc $pad $pad 0.13
            terminal $above $source [expr {$xc - $side}] $end $end
            terminal $above $drain [expr {$xc + $side}] $end $end
        } else {
            set bottom [expr {$floor + 0.18}]
            device $model $w $l $xc [expr {$bottom + $w / 2.0}]
            set pad [expr {$bottom + $w + 0.14}]
            terminal $above $gate $xc $pad $pad 0.13
            terminal $below $source [expr {$xc - $side}] $floor [expr {$floor + 0.3}]
            terminal $below $drain [expr {$xc + $side}] $floor [expr {$floor + 0.3}]
        }
        set x [expr {$x + $slots * 3.4}]
        tap $type $x $low [expr {$x + 0.6}] $high 0 0.8
    }
    return [expr {$x + 0.6}]
}

load $leaf -silent
set tracks {}
set reach {}

# heights from the mixer block's channels, the tallest nfet (W = 4) and pfet (W = 24)
lassign [lindex $blocks 0] bus items_n items_p gates_n shared gates_p
set base 0.3
set y_gates_n [expr {$base + 1.0}]
set floor_n [expr {$y_gates_n + [llength $gates_n] + 0.2}]
set y_shared [expr {$floor_n + 0.4 + 4.0 + 1.2}]
set floor_p [expr {$y_shared + [llength $shared] + 0.2}]
set y_gates_p [expr {$floor_p + 24.5 + 1.2}]
set top [expr {$y_gates_p + [llength $gates_p] - 0.7}]
set y_well [expr {$floor_p - 0.9}]

# blocks left to right, each its bus lines, then its nfets and its pfets
set x 1.4
set index 0
foreach block $blocks {
    lassign $block bus items_n items_p gates_n shared gates_p
    foreach net $bus {
        dict set bus_x $net [expr {$x + 0.25 + [lsearch $bus $net] * 1.2}]
    }
    set x0 [expr {$x + [llength $bus] * 1.2 + 1.2}]
    lappend starts $x0
    channel $index.n $gates_n $y_gates_n
    channel $index.shared $shared $y_shared
    channel $index.p $gates_p $y_gates_p
    set right_n [row $items_n $index.n $index.shared $floor_n $x0 $base [expr {$floor_n + 4.8}]]
    set right_p [row $items_p $index.shared $index.p $floor_p [expr {$x0 + 1.7}] $y_well $top]
    set x [expr {max($right_n, $right_p) + 1.0}]
    incr index
}
set edge [expr {$x - 1.0}]
set right [expr {$edge + 2.5}]
set x_well [lindex $starts 0]
dict set anchor vss 0.3
dict set anchor vdd [expr {$x_well + 0.3}]

# C1 over the mixer's pfets, its vss plate below; both plates come down to the shared channel
# and stop at the capacitor's edge, because paint over it would replace its layers. The top
# plate's via3 sits 1.8 um below the bottom plate (capm.11).
set cap_floor [expr {$floor_p + 3.5}]
set xc [expr {$x_well + 12.0}]
device cap_mim_m3_1 20 20 $xc [expr {$cap_floor + 10.5}]
set stub [expr {$xc - 9.5}]
set track [dict get $tracks 0.shared vss]
rect metal3 [expr {$stub - 0.3}] [expr {$track - 0.3}] [expr {$stub + 0.3}] [expr {$cap_floor + 0.5}]
via2 $stub $track
dict lappend reach {0.shared vss} $stub
set stub [expr {$xc + 1.0}]
set track [dict get $tracks 0.shared en]
rect metal4 [expr {$stub - 0.3}] [expr {$cap_floor - 2.1}] [expr {$stub + 0.3}] [expr {$cap_floor + 0.7}]
via3 $stub [expr {$cap_floor - 1.8}]
rect metal3 [expr {$stub - 0.3}] [expr {$track - 0.3}] [expr {$stub + 0.3}] [expr {$cap_floor - 1.5}]
via2 $stub $track
dict lappend reach {0.shared en} $stub

# substrate ring on vss; the well's ring on vdd, its left side running down as the nfets' vdd
ring p 0 $base $right [expr {$top + 3.0}]
ring n $x_well $y_well $edge $top
rect nwell [expr {$x_well - 0.4}] [expr {$y_well - 0.7}] [expr {$edge + 1.0}] [expr {$top + 0.7}]
rect metal1 $x_well [expr {[dict get $tracks 0.n vdd] - 0.3}] [expr {$x_well + 0.6}] $y_well

# each track spans its own vias, from the bus or the rail where the net comes in; a net
# that stays in one channel takes its port label on its strap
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
    } else {
        dict set pins $net [list $left $y metal2]
    }
    rect metal2 [expr {$left - 0.25}] [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + 0.25}]
}

# bus: one metal1 line a net, joining its channels; the port label sits below
dict for {net ys} $bus_ys {
    set x [dict get $bus_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 1.5}]
    rect metal1 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    dict set pins $net [list $x $low metal1]
}
dict set pins vdd [list [expr {$x_well + 0.3}] [expr {($y_well + $top) / 2.0}] metal1]
dict set pins vss [list 0.3 [expr {$top / 2.0}] metal1]

# ports in the schematic's order
set index 0
foreach name {vdd vss en mix0 mix1 enb mix0b mix1b trim0 trim1 trim2 trim3 mix0g mix1g trim0g trim1g
        trim2g trim3g trim0b trim1b trim2b trim3b} {
    lassign [dict get $pins $name] x y layer
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make [incr index]
}

file mkdir build/layout
cd build/layout
writeall force
gds write $leaf.gds
quit -noprompt
